# Controller outputs stuck at zero under d_cosim

The first whole-circuit run crawled at about 40 ns of simulated time a minute once the first comparator evaluation began. Every controller output was still at 0 V: pd_a never rose, clkc stayed low, and the top plates had drifted to about 50 mV with the comparator evaluating continuously on them.

The cause was the cosimulation wrapper, whose 49 outputs formed one vector. Icarus through ngspice's d_cosim passes no value for a port wider than 32 bits, so the whole port read as zero. A three-bit and a 32-bit test module worked, and a 49-bit one did not.

The wrapper now splits the outputs into two ports of 25 and 24 bits. The order on the SPICE side is unchanged, because d_cosim takes the ports in declaration order, most significant bit first.
