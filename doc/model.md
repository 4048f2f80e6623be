# Real-number model of the loop

The model (model/volcas_model.sv) is the whole converter with the macro's pins, for the chip's simulations and for records too long for a transistor run. The controller inside it is rtl/volcas_ctrl.sv itself, unchanged. Around it the analog part is a set of real-valued states that move on the controller's own control edges, so the frame, the wake-up sequence, the element rotation and the chop phase are those of the silicon. Every quantity is a differential voltage at the top plates (tp - tn) unless it says otherwise.

## Loop equations

The frame starts at the rising clock edge of half cycle 0. The model takes each step on the edge of the control that starts it.

| Edge | Step |
|---|---|
| smp_top falling (half 3) | Sample: `s = (sum R_p - sum R_n) - (k_p * vinp - k_n * vinn) + n_ktc`, with n_ktc drawn from N(0, sigma_ktc) |
| clkc falling (halves 5 to 19) | Decide: `cmp = (r + s1 + s2 - v_os + n_cmp > 0)`, n_cmp from N(0, sigma_cmp) |
| int_en falling (half 0 of the next frame) | Write the idle capacitors: `w1 = g1_r r + g1_s1 s1 + c1[ph] + n_bf1`, `w2 = g2_r r + g2_s1 s1 + g2_s2 s2 + c2[ph] + n_bf2` |
| int_ph toggle (half 2) | Swap the pairs and mirror: `v1 = t1 w1 + q1[ph']`, `v2 = t2 w2 + q2[ph']`, where ph' is the new phase; a pair that was reset and not written since gives `v1 = q1_reset`, `v2 = q2_reset` |
| int_rst or pd_a high | `v1 = v2 = w1 = w2 = 0` (all plates at vtcm), and no write or swap while either is high |

The states that the followers and the comparator see are `s1 = v1 + beta1 r` and `s2 = v2 + beta2 r`. Each far plate floats on its top plate and shares charge with its own parasitics, so it follows the residue by a little less than one, and beta (about -0.03) is that shortfall. The followers load the floating plates when they connect, so the written state weighs the residue and the stacked states apart (g1_r and g1_s1 differ by about 0.04), and BF2's write also sees the first state.

The residue is a function of the sample and the controller's bits at every instant, `r = s + sum_i (up_p[i] * S_p[i] - dn_p[i] * R_p[i]) - sum_i (up_n[i] * S_n[i] - dn_n[i] * R_n[i])`, scaled by vref / 1.5 V, so a decision always sees the present sample. Here S_p[i] and R_p[i] are the top-plate steps of capacitor i on the p side when its vss half is raised (up) and when its vref half is lowered (dn), and S_n, R_n the same on the n side, all positive. The controller raises tp with up_p when cmp is low and lowers it with dn_p when cmp is high, and it moves the n side the other way (up_n = dn_p, dn_n = up_p except the dummy, which is on the p side only), so the four halves of a capacitor are the "as raised" weight S_p + R_n and the "as lowered" weight R_p + S_n. The seven 16-unit elements are addressed through the controller's rotated up and dn bits, so element mismatch is shaped by the rotation exactly as in the circuit.

Each side's bottom plates all follow its input while they track and return to their reset levels at half 4, so that side's top plate moves by `k_p * vinp` (with `k_p = (sum S_p + sum R_p) / 1.5 V`, the top-plate gain of the side) and by the vref halves' share of the reference. With matched sides and a common mode of vref / 2 the two terms cancel.

With ideal parameters (every g and t 1, beta, c and q 0, exact weights) the states give the architecture's noise transfer `(1 - z^-1)^2` and the code is the SAR's code. The write offset c (the followers' chopped offset and the charge of the write switches) and the fixed charge q that the swap leaves on a stacked plate both change sign with the phase, and together they give the fs/2 alternation of the codes. At tt and 0.3 V the model with noise off gives 148, 158, 148, 159 and a 16-code mean 0.025 LSB above the input, where the transistors give 147, 159, 148, 158 and 0.025 LSB (agreement bench, tt).

## Where the model samples

The circuit samples at the fall of smp_top. The controller drops it on the falling clock edge that ends half 3 (smp_top_n in rtl/volcas_ctrl.sv), the top-plate switches open there and fix the charge, and smp_in opens one half later without changing it. The model takes `s` on the same edge from the values of vinp and vinn at that instant. A testbench must therefore never change the inputs in the time step of a clock edge, because the controller moves smp_top with a nonblocking assignment in that time step and the model would read the new value. The model bench (model/volcas_model_tb.sv) changes its input a quarter clock after each edge (SETTLE) to the value of the tone at the next edge, with the edges at 0.6 ns plus whole half cycles, where the transistor benches' clock crosses half swing. With `+samples=FILE` it writes every sample with the time of its edge, and tests/scripts/test_model_sampling.py reads that log against the input at each edge (design note on the model bench's sampling instant).

The circuit's sample is of a slightly earlier input, because the bottom plates track the source through the benches' 1 kOhm and the input switches: the sample equals the source 4.3 ns before smp_top falls at tt, 5.1 ns at ss_cold and 3.6 ns at ff_hot (`signoff sim benches/sampling.toml sampling_instant --corner CORNER --samples 0 -j 1`, schematic CDAC and bootstrap). The model leaves that lag out. On the records' tones it is at most 1 mV at the top plate.

## Parameters and where they come from

Every parameter comes from a short block run at the corner (and mismatch sample) that the model bench is given. None is cached between benches.

| Parameter | Block run | Method |
|---|---|---|
| S_p[i], R_p[i], S_n[i], R_n[i] (i = 11 to 0) | both CDAC sides, the dac_weights deck | top-plate step of each half, 20 ns apart |
| t1, t2, beta1, beta2, q1[ph], q2[ph], q1_reset, q2_reset | integrator, an eight-frame deck (benches/model/integrator_frames.sp) with residues from -40 to +50 mV and one zero-residue frame in each phase, its controls in the controller's order after the reset | least-squares fit of the seen state against the state written in the last frame, the residue and one intercept a phase, the phase read from the deck's int_ph column; frame 0, which follows the reset with int_ph rising as the controller's first swap does, gives q_reset |
| g1_r, g1_s1, g2_r, g2_s1, g2_s2, c1[ph], c2[ph] | the same run | least-squares fit of each written state against the residue and the seen states, with one intercept a phase |
| v_os | comparator, a slow differential ramp with the comparator clocked | input at which the decision turns |
| sigma_cmp | comparator, .noise | estimate: input-referred noise of the input pair over the integration window before regeneration |
| sigma_bf1, sigma_bf2 | integrator, .noise with the write path closed | estimate: thermal noise on the written capacitor, integrated above the frame rate, because the chopping moves the followers' flicker noise and offset to fs/2 (the offset is in c) |
| sigma_ktc | one CDAC side tracking behind the 1 kOhm source, .noise (benches/model/sampling_noise.sp) | estimate: noise of the charge that the top plate keeps when smp_top opens, `v(top) - sum_i a_i v(b_i)` with a_i the DAC step of bottom plate b_i over vref, times the square root of 2 for the two sides |

q_reset is the charge of the first swap after a reset, into int_ph high. It is not the swap charge q[1] of a running loop, because the reset pair has all four plates at vtcm. At tt it is -4.04 mV for the first integrator and +4.04 mV for the second (model bench, tt). The sampling noise counts what the sample keeps. Once smp_top is open the top plate holds its charge, and when the bottom plates return to their fixed levels that charge sets the top plate at `v(top) - sum_i a_i v(b_i)`, so noise that moves the top plate and the bottom plates together is not kept, and noise of the source and the input switches on the bottom plates is. The deck also prints the tracking top plate's own noise, which the model used before (ktc_tracking_top_uv). At tt the kept noise is 39.4 uV differential and the top plate's 52.3 uV, so the old figure was an upper bound. ngspice has no periodic noise analysis, so both are estimates from .noise of the tracking state.

The model bench prints these figures of the block runs beside the parameters:

| Figure | Meaning |
|---|---|
| fit_residual_stack1_mv, fit_residual_stack2_mv | rms left by the stacking fits (seen state of integrator 1 and 2) over the eight frames |
| fit_residual_write1_mv, fit_residual_write2_mv | rms left by the write fits of BF1 and BF2 over the eight frames |
| dac_settle_uv | largest move of a top plate in the dac_weights deck over the last 5 ns before each step, 20 ns after the previous one (settle_uv of the deck) |
| ktc_tracking_top_uv | the tracking top plate's noise, times the square root of 2, for comparison with sigma_ktc |

A residual of a few tenths of a millivolt is what the linear model leaves out (below). dac_settle_uv says whether the DAC steps were settled when the deck read them, which the model's weights assume. A missing or unreadable settle_uv line fails the bench.

## Noise sources

Each of the four noise sources (ktc, cmp, bf1 and bf2) has a generator of its own, a 64-bit xorshift64* state. Two successive outputs give two uniform numbers in (0, 1) from their top 53 bits, and the Box-Muller transform turns them into one draw, `n = sigma * sqrt(-2 ln u1) * cos(2 pi u2)`, so sigma is the standard deviation in volts and the mean is zero. The states are seeded at the first draw from the plusarg model_seed (1 by default and in every bench) and the source's index, through splitmix64, so that neighbouring seeds give unrelated streams. +model_noise=0 turns every source off, which the agreement bench does.

The model used to draw with $dist_normal. Verilator 5.046 treats the seed argument of that function as written but not read, so it kept the model's seed variables local to each process and restarted them at zero on every event, and the model gave the same codes for every seed (design note on the model's noise seed). Our generator is plain 64-bit logic and real arithmetic, which Icarus and Verilator evaluate alike. Each source draws in one process only, so the order in which the simulator runs the processes cannot change a stream.

`make test-model-portable` runs the model bench in Icarus and in Verilator over a 256-code record of the tt parameters (tests/cases/model/tt_params.txt), with noise off and at seeds 3 and 4, and fails on any code that differs. tests/scripts/test_model_noise.py checks the draws against the equations and checks their mean, rms and tails over 20000 draws a source.

## What is left out

The model has ideal supplies, so it leaves out the in-band floor that the transistor records show when vdda is fed through the benches' 10 Ohm. That floor is the circuit's, not the simulator's. At ss_cold the 128-code record with the 10 Ohm feed gave 67.7 dB at the usual numerics, 67.3 dB at trtol 1 with reltol 1e-4 and 67.4 dB with gear integration, and 77.0 dB with 1 mOhm in place of the vdda feed, against 73.9 dB for the model over the same record, noise off (77.8 dB before the model's sampling instant was corrected; design note on the in-band floor). A model of that floor needs its path through the supply, which is not known yet.

The agreement bench compares the 16-code mean, which the loop's noise transfer makes almost blind to the zeros and the comparator offset: the mean of 16 codes of `s - (u[n] - 2 u[n-1] + u[n-2])` telescopes, so a wrong gain or offset moves it by a few hundredths of an LSB. The bench therefore also prints how many of the 16 codes differ by more than 1 LSB, and the spectrum records compare the in-band SNDR of the model with that of the transistors.

The model is linear in its states. At tt the fits leave 0.28 mV rms in BF1's write, 0.05 mV in BF2's and 0.11 and 0.27 mV in the two stacking lines (fit_residual_*_mv of the model bench), over frames whose states reach 50 mV, and that part (switch and follower nonlinearity, the level-dependent part of the swap charge) is not in the model. In the running loop the states stay within a few mV of their offsets, so the part left out is smaller there. Timing is ideal, so a DAC step that has not settled at a decision is not modelled. The dac_weights deck reads its steps 20 ns apart, and dac_settle_uv shows them settled to 0.7 uV at tt and ff_hot and 39 uV at ss_cold, under 1 % of a top-plate LSB (5.9 mV).
