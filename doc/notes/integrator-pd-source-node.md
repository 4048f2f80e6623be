# Follower source node left up in power-down

After the follower bias moved into the drain path, the node between each current source and its bias switch (cs_a1, cs_b1, cs_a2, cs_b2) was held in power-down only through the lvt PMOS bias switch, with the follower output clamped to vss. A PMOS cannot pass a low level all the way, so the node settled near its threshold. The pd bench found all four at 0.20 V at ss_cold (whole circuit, schematic, the node check of the pd bench), while tt and ff_hot happened to leak them down to the rail.

Each of these nodes now has its own NMOS clamp to vss on the power-down enable, like the follower outputs and gates.
