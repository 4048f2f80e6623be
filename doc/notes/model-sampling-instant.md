# The model bench sampled half a clock late

The controller drops smp_top on the falling clock edge that ends half 3 of the frame (smp_top_n in rtl/volcas_ctrl.sv), and in the transistor circuit that edge opens the top-plate switches, which fixes the sample. smp_in opens on the next rising edge, after the charge is already held. In the whole-circuit decks (benches/wake.sp, benches/spectrum.sp) the input is a continuous source behind 1 kOhm, and smp_top reaches the CDAC about 0.15 ns after the clock crosses half swing (the bridges' delay and edge).

The model samples its input on the fall of smp_top too. The model bench, however, set its input at every clock toggle to the value for the next edge, in the same time step as the toggle. The controller updates smp_top with a nonblocking assignment in that time step, so the model's `always @(negedge smp_top)` ran after the bench had already moved the input on, and it took the value for the following edge, half a clock (20.8 ns) after the circuit's sample. A constant delay of the whole record changes nothing on average, but one record of 128 or 256 codes is deterministic and sensitive to the exact samples, so every model figure over a transistor record was made with other inputs than the transistors saw.

## Fix

The bench now changes its input a quarter clock after each edge (SETTLE in model/volcas_model_tb.sv) to its value at the next edge, with the edges at fixed times (0.6 ns plus whole half cycles), so the input is settled at the sampling edge and never changes in the time step of an edge. The model itself is unchanged. The bench can log every sample with the time of its edge (`+samples=FILE`), and tests/scripts/test_model_sampling.py checks that each logged sample equals the input at its edge, for a tone that moves the sample by about 10 mV in half a clock. The same test fails for the bench with SETTLE at zero (the old race, read half a clock late) and for a model that samples on the fall of smp_in (half a clock late) or the rise of smp_top (a clock early).

## Effect

The model with noise off over the spectrum records (scripts/model_run.py) moved as below. The middle column is the corrected bench on the parameters of the model bench before the change, the last one the corrected bench on the parameters of the same commit, whose integrator deck also takes q_reset in the controller's order (design note on the reset swap order). ss_cold at 256 codes gave 72.1 dB in the middle column, not the 80.3 dB quoted by the design review for a scratch copy with the same correction.

| Record | Before | Bench corrected | Bench and q_reset corrected |
|---|---|---|---|
| tt, 256 codes, bin 5 | 79.7 dB | 73.7 dB | 79.4 dB |
| ss_cold, 256 codes, bin 5 | 78.2 dB | 72.1 dB | 83.2 dB |
| tt, 128 codes, bin 3 | 74.5 dB | 72.6 dB | 72.4 dB |
| ss_cold, 128 codes, bin 3 | 77.8 dB | 78.1 dB | 73.9 dB |

Between the last two columns only the parameters changed, q_reset by about 6 mV and the fitted coefficients by a few parts in a thousand, and the records moved by up to 11 dB both ways, so these figures show how little one record says, not a trend. The model bench's 4096-point SNDR moved from 78.99 to 78.66 dB at tt, from 78.90 to 79.67 dB at ss_cold and from 77.18 to 77.89 dB at ff_hot (`signoff sim signoff/volcas.toml model --corner CORNER -j 1`, before and after), and the agreement bench at tt still gives 0.000 LSB and no code more than 1 LSB apart.

## What the model still leaves out

The circuit's sample is not the input at the edge exactly. The bottom plates track the source through the benches' 1 kOhm and the input switches, so the sample equals the source 4.30 ns before smp_top falls at tt, 5.09 ns at ss_cold and 3.56 ns at ff_hot (sample_offset_ns of `signoff sim benches/sampling.toml sampling_instant --corner CORNER --samples 0 -j 1`, schematic CDAC and bootstrap). On the records' tones that is at most 1 mV at the top plate, 0.17 of its LSB. The model takes the input at the edge.
