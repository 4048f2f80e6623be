# CDAC matching

Each CDAC side has 128 half-units of 2 um x 2 um cap_mim_m3_1 in every half, as before, but the top three bits (64 + 32 + 16 units a half) are now seven equal elements of 16 units, and the controller chooses them by data-weighted averaging. The element mismatch is then shaped by (1 - z^-1) and leaves the band, so only the four binary capacitors and the dummy stay unshaped. The total capacitance, the switch and driver widths per unit, the frame timing and the dummy step are unchanged.

| Capacitor | Units a half | Moved by | Input switch | Driver pfet / nfet |
|---|---|---|---|---|
| 11 to 5 | 16 each | decisions 1 to 3, by element | 0.84 um | 1.0 / 0.42 um |
| 4 | 8 | decision 4 | 0.42 um | 0.42 / 0.42 um |
| 3, 2, 1 | 4, 2, 1 | decisions 5 to 7 | 0.42 um | 0.42 / 0.42 um |
| 0 | 1 | decision 8, p side only | 0.42 um | 0.42 / 0.42 um |

The widths per 16 units are those that the old bit 5 had, and the old bits 7 and 6 were 4 and 2 times that, so the input time constant and the h4 reset through the shared header are what they were.

## Element selection

Every capacitor starts a conversion at mid (vref half high, vss half low) and moves once, so after three decisions the top segment is at 16 (2u - 7) units, where u (0 to 7) is the number of elements raised and also the top three code bits. With the pointer p, counted modulo 7, the elements are taken at offsets from p:

| Decision | cmp = 0 (raise) | cmp = 1 (lower) |
|---|---|---|
| 1 | offsets 0 to 3 | offsets 3 to 6 |
| 2 | first two left | last two left |
| 3 | the one left | the one left |

For example, with p = 5 and decisions 1, 0, 1 (u = 5), decision 1 raises elements 5, 6, 0 and 1, decision 2 lowers 3 and 4, decision 3 raises 2, and the next frame starts at p = 3. The raised elements are always offsets 0 to u - 1, so each element is used in turn and the pointer advances by u after the conversion. The pointer returns to 0 in power-down and in the integrator reset. The n side mirrors the p side element by element, and the n dummy stays at mid, as before.

In rtl/volcas_ctrl.sv the three decisions set up_p[11:5] and dn_p[11:5] through a rotation of the offset masks by the pointer, and the register of decisions (code) is kept apart from the plate outputs. The cosimulation wrapper now has 65 output bits, split into ports of 27, 24 and 14 bits.

## Estimate

scripts/dac_estimate.py runs an ideal second-order error-feedback loop (NTF (1 - z^-1)^2) around the SAR quantiser with the given weights and, for the elements, the controller's selection. The loop takes a -1 dBFS tone in bin 31 of 4096 points after 256 settling points, and the SNDR is taken with a Hann window over bins 3 to 256 (OSR 8). The analog residue goes back into the loop and the code leaves with ideal weights, so the weight errors are not shaped by the loop. With ideal weights it gives 80.1 dB. This is an estimate from an ideal loop, and it leaves out thermal noise, the integrator and the comparator.

The options were drawn with `python3 scripts/dac_estimate.py --study 20 --seed S --model M`, 20 draws each (seeds S to S + 19), worst and median in dB:

| Arrangement | reference, seeds 1 | reference, seeds 101 | combined, seeds 1 | combined, seeds 101 |
|---|---|---|---|---|
| binary, 2 um units (before) | 59.7 / 64.9 | 58.2 / 70.7 | 59.6 / 65.2 | 59.2 / 71.8 |
| binary, 3 um units | 63.4 / 68.3 | 61.7 / 73.6 | 62.8 / 68.3 | 62.6 / 74.3 |
| binary, 4 um units | 65.7 / 70.5 | 64.2 / 75.7 | 65.2 / 70.5 | 65.0 / 76.2 |
| seven elements, fixed order | 63.0 / 67.0 | 61.9 / 68.0 | 67.1 / 70.9 | 65.9 / 71.8 |
| seven elements, rotated by one | 73.6 / 77.6 | 74.1 / 77.9 | 77.6 / 79.8 | 78.4 / 80.1 |
| seven elements, data-weighted | 73.2 / 78.5 | 73.5 / 79.0 | 77.6 / 80.6 | 79.1 / 80.4 |

The reference model is the kit's cap_mim_m3_1 model file (2.8 % / sqrt(W L MF) for each instance). The combined model is what the benches run, 0.47 % / 2.15 um for each instance whatever its copies (see the note on the MIM mismatch model). Larger units fall short of 69 dB even at 4 um, where an array of 8.2 pF a side would not settle from the 1 kOhm source in the tracking window. Rotation by one is about as good in the worst draw but a dB lower in the median, and its selection is no simpler once the three decisions must pick contiguous elements anyway, so we built data-weighted averaging.

## Bench

The dac_weights bench (benches/dac_weights.sp) holds both CDAC sides with their input switches off, releases the top plates at vtcm, and then raises the vss half and lowers the vref half of each capacitor in turn, 20 ns apart, from capacitor 11 down to the dummy. The deck writes each top-plate step to dac_steps.txt, and scripts/dac_estimate.py turns them into differential weights in LSB (p vss half plus n vref half for raising, and the reverse for lowering), scaled so that all halves add up to their nominal 512 units. It prints the largest weight error (worst_error_lsb, with its sign and capacitor) and the loop estimate (sndr_estimate_db).

Without mismatch the largest error is 0.0002 LSB at tt and 0.0007 LSB at ss_cold (schematic), the latter on capacitor 4, whose minimum-size pfet still moves its plate by 40 uV in the last 5 ns of its 20 ns step at ss_cold.

Results, 8 samples each, schematic:

| Sample | tt error (LSB) | tt estimate (dB) | ss_cold error (LSB) | ss_cold estimate (dB) |
|---|---|---|---|---|
| 1 | 0.047 (capacitor 9) | 80.68 | 0.045 (9) | 80.26 |
| 2 | -0.073 (9) | 80.77 | -0.070 (9) | 79.63 |
| 3 | -0.034 (10) | 79.41 | -0.033 (4) | 80.30 |
| 4 | 0.040 (6) | 78.63 | 0.039 (6) | 78.53 |
| 5 | 0.041 (10) | 79.57 | 0.039 (10) | 80.27 |
| 6 | 0.037 (9) | 81.02 | 0.035 (9) | 79.59 |
| 7 | 0.052 (5) | 79.90 | 0.050 (5) | 79.88 |
| 8 | 0.025 (4) | 79.90 | 0.023 (4) | 81.01 |

The worst estimate is 78.63 dB at tt (median 79.90) and 78.53 dB at ss_cold (median 80.07). The estimate can exceed the 80.1 dB of ideal weights, because the rotation breaks up the idle tones of the ideal loop.

The limit of 0.1 LSB on the weight error comes from the estimate with one weight off and the rest ideal. One binary weight 0.1 LSB off leaves at least 71.8 dB (the dummy is the most sensitive), and 0.15 LSB takes it to 69.2 dB, while an element needs 0.5 LSB to reach 74.4 dB.

## Whole circuit after the change

These runs are at tt on the schematic, with the final controller and the integrator netlist of the time, whose follower was being changed in parallel.

| Bench | Figure | Result |
|---|---|---|
| wake | 16-code mean error at vdiff 0.3 V | -0.038 LSB |
| wake | wake-up, pd falling to the first valid code | 1818 ns |
| wake | 16-code mean error at vdiff -1.35 and 1.35 V | -0.050 and -0.013 LSB |
| sine | rms error of the 8-code average | 0.193 LSB |
| power | vdda, ibias, vref, vddd | 65.87, 18.00, 11.80, 45.43 uW |
| pd | power-down current as printed, nodes off every rail | -0.0021 uA, 0 |
| cdac | k, tracking error, settling seen by the comparator | 0.49999, 0.164 mV, 0.016 mV |

The power bench prints a total of 9.36 uW because it reads the vdda ammeter with the wrong sign (see the note on the negative vdda power), so the active power is 141.1 uW. The controller's vddd share rose from 33.57 uW (power bench at tt before the change) to 45.43 uW, because the synthesised controller has 52 flip-flops instead of 38 (the element up and dn registers, the three top decisions and the pointer) and 16 more loaded outputs. The vdda share moved with the integrator netlist, not with the CDAC: an earlier run of the new CDAC on the previous integrator gave 57.33 uW, against 57.08 uW before the change. The reference share stays at 11.8 uW, because the charge that each decision moves is unchanged.

`make test-rtl` prints check_failures = 0 and reset_unknown = 0. The testbench now also checks that the raised elements run on from a modelled pointer, that the others are lowered, that the n side mirrors every element and that the top three code bits count the raised elements. A controller whose pointer forgot the modulo gave 14 failures, and one that raised the wrong pair at the second decision gave 20.
