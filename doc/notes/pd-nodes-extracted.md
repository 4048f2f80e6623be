# Power-down node count on the extracted integrator

The first whole-circuit run on the extracted integrator counted 13 to 14 floating nodes in power-down at every corner (pd bench, own row pd_floating, extracted layout). Every one was the inner node of a series stack in the integrator's logic (for example ine_b_m between the two NMOS of a NAND, or bon_s0 between the PMOS of a NOR), sitting between -0.12 V and 1.38 V with both transistors off.

Those nodes were there on the schematic too, but the script that counts them (scripts/pd_nodes.py) took every node on a capacitor as state-holding, and the extraction puts a wiring capacitor on every net. The script now marks a node by MOSFET gates and capacitor devices only, and treats plain capacitors as the wire loads they are. On the same run the count is 0 at ss_cold, and the 286 nodes that reach a gate or a MIM are all within 20 mV of a rail or a driven pin.
