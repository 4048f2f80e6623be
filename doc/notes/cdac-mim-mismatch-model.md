# MIM mismatch in the benches is not the reference model's

The first dac_weights runs (tt, 8 samples, schematic) gave capacitor halves that varied by about 0.22 % of their value whatever their size: the one-unit halves varied by 0.18 of the 1.4 % that the kit's reference model for cap_mim_m3_1 gives them, and the 16-unit elements by 0.61 of its 0.35 %.

The cause is the model set. The benches run the kit's combined models, whose cap_mim_m3_1 draws 0.47 % / sqrt(wc lc mult) with wc = lc = 2.15 um for our unit, while the reference model draws 2.8 % / sqrt(W L MF). The schematics pass MF and m, and the combined subcircuit reads neither: mult stays 1, and m copies the capacitor with its one draw. So every instance gets the single-unit spread of the combined model, 0.22 %, which is pessimistic for every instance of more than one unit under that model, and the reference model's 1.4 % per unit is not simulated at all.

We did not change the model or the instance parameters. The DAC arrangement was chosen with the numpy estimate under both models (see the design note on CDAC matching), and the bench reports what the combined model gives. Passing mult as well as MF from the schematic generator would make the combined model scale with the copies, and it would lower the simulated spread of every element.
