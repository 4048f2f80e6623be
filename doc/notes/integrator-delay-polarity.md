# Integrator delay stages inverted the enable

The first delay stage in volcas_integrator was a slow inverter, a squaring inverter and a third inverter that was meant to restore the polarity. That is three inversions, so d1 and d2 came out as the complement of int_en and the write, input and park enables were all wrong from the first frame (seen in the operating point of the buffer bench, where d1 sat at vdda with int_en low).

We now use two inversions per stage: a long-channel inverter (L = 1 um) into a 5 um x 5 um MIM, then a minimum inverter. At tt the schematic gives d1 about 2.0 ns after int_en rises and 2.9 ns after it falls, and d2 about 3.5 ns and 5.8 ns (buffer bench debug run, tt).
