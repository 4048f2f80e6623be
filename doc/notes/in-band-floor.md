# The in-band floor of a 256-code record

A 256-code transistor record of a -1 dBFS tone (bin 5, coherent, rectangular window, bins 1 to 16 as the band) had given 70.5 dB in band at tt, against 82.8 dB quoted for an ideal second-order loop over the same record, with 72.1 to 77.3 dB at other corners, circuits and mismatch samples. It looked like an unshaped error floor 7 to 12 dB above the ideal loop.

## What one record can tell

The real-number model runs the same record in a fraction of a second, so we ran it over 24 wake-up instants one clock cycle apart (pd falling at 30 ns plus k times 41.67 ns), which moves the tone's phase against the frames and nothing else. The ideal loop (exact weights, unit gains, no offsets, no noise) gave these in-band SNDRs for that one kind of record:

| Loop, record | Least | Median | Greatest | Records under 77 dB |
|---|---|---|---|---|
| ideal, 256 codes, bin 5 | 70.3 | 80.0 | 84.4 | 7 of 24 |
| model at tt, noise off, 256 codes, bin 5 | 69.9 | 76.7 | 81.6 | |
| ideal, 128 codes, bin 3 | 67.5 | 79.5 | 82.1 | |
| model at tt, noise off, 128 codes, bin 3 | 69.9 | 74.7 | 81.9 | |

Commands: `python3 scripts/record_spread.py ideal --codes 256 --bin 5` and the same with the model bench's tt parameter file (model, noise off), on the parameters of `signoff sim signoff/volcas.toml model --corner tt`. The seven low records of the ideal loop all lie between 70.3 and 72.0 dB, so the low figures are one recurring pattern of the deterministic loop, not noise. With 15 noise bins in the band and an error that is far from white, one record places the loop's SNDR only to within about 14 dB.

So 70.5 dB from one transistor record is what the ideal loop itself gives for some wake-up instants, and it does not show a floor. A 4096-code record is steadier: over 8 wake-up instants the ideal loop gave 79.1 to 82.2 dB and the model at tt with noise off 79.1 to 80.5 dB (`python3 scripts/record_spread.py ideal --codes 4096 --bin 31 --records 8`, coherent). The model bench takes such a record with a windowed FFT, and that is the figure the specification judges.

## Controlled runs

Each run is the same 128-code record at tt (tone in bin 3, band bins 1 to 8) with one change, started together by `make floor` (scripts/floor_runs.sh), one ngspice thread each. doc/spectrum.md has the table that the report generator writes from these runs, with the CPU time of each. The figures below are `python3 scripts/fft.py --coherent --bins` on each run's codes, and the model row is `python3 scripts/model_run.py` on the tt parameters of the model bench over the same record.

| Run | Change | SNDR (dB) | SFDR (dB) | In-band noise bins (dBc) |
|---|---|---|---|---|
| base | none: the extracted integrator, 10 Ohm supply feed, no vdda decoupling on the macro, xtrtol 2 | 65.4 | 72.4 | -72 to -76 |
| supply | 1 mOhm in place of the 10 Ohm feed | 77.1 | 82.7 | -83 to -107 |
| schematic | schematic integrator with estimated wire loads | 70.5 | 75.6 | -76 to -85 |
| held | element rotation held at zero | 65.4 | 72.4 | the same codes as base |
| numerics | trtol 1 and reltol 1e-4 in place of xtrtol 2 and reltol 1e-3 | 77.2 | 81.2 | -81 to -100 |
| decap | about 450 pF of vdda decoupling on the macro (volcas_decap), the circuit as it is now | 68.0 | 73.1 | -73 to -80 |
| model | the model at tt, noise off, on the same record | 74.5 | 79.3 | -79 to -85 |

The base record's in-band bins lie flat at -72 to -76 dBc, 5 to 9 dB above the model's on the same record and above every one of the 24 records of the ideal loop (67.5 dB at the least), so this time one record does show a floor. Two single changes remove it: ideal supplies (77.1 dB) and tighter numerics (77.2 dB, with the 10 Ohm feed and no decoupling on the macro). We first read this as a floor of the simulator's, because a physical supply bounce should survive the tighter numerics. The records at ss_cold below show that reading to be wrong: there the floor stays with tight numerics and with gear integration, and goes only with a stiff vdda feed. With reltol 1e-3 and xtrtol 2, ngspice may leave an error of the order of a millivolt on a node near 1.8 V at each step, and the 10 Ohm feed lets vdda float enough to carry it into the circuit. Every stacked node is floating while it holds a state, so what such an error leaves there is never corrected and reaches the writes unshaped. With the supply pinned, or with reltol 1e-4, the error is too small to show. The extracted integrator, with about 960 wiring capacitors, many of them between nets, is more sensitive than the schematic, whose record sits between the two.

The rotation held still gave exactly the base record's codes. With nominal devices the seven elements are equal, so which of them is raised makes no difference, and the rotation cannot be the cause of a floor in a nominal run.

## What was done about it

The supply was suspected first, because its run ended before the numerics run (which took 3.3 hours of CPU at reltol 1e-4), and volcas_decap went into the macro: about 450 pF of thin gate oxide (900 NMOS units of 8 um x 8 um, gate on vdda), which with the 10 Ohm feed puts the rail's corner near 35 MHz. With it, at the macro's usual numerics, the same record gave 68.0 dB and in-band bins of -73 to -80 dBc, a stiffer rail and so a smaller numerical error, but not the 77 dB of the other two runs. The numerics run then showed that the circuit without the decoupling has no floor. The decoupling is therefore not needed for the in-band floor. It has since been taken out of the macro again (0.06 mm2 of gate oxide, whose gate current the kit's models do not give, so the power-down row could not have shown it), and the datasheet asks for decoupling beside the vdda pin instead. The decap row of the table above is the record of that run; `make floor` no longer makes it.

So the transistor spectrum at tt gave 77.2 dB over a 128-code record at tight numerics, and the 77 dB that the floor had been measured against was met in that one record. The sign-off benches keep xtrtol 2 and reltol 1e-3: their rows are 16-code means, on which an unshaped error of 0.07 LSB rms moves the mean by about 0.02 LSB (0.07 over the square root of 16).

The 256-code records at tt and ss_cold in doc/spectrum.md were run with the macro's numerics (xtrtol 2, reltol 1e-3) and without the decoupling. They gave 70.5 and 75.3 dB against 79.7 and 78.2 dB for the model on the same records, so the spectrum agreement of 2 dB is not shown at either corner. The 128-code record at tt shows what accurate numerics give: 77.2 dB for the transistors against 74.5 dB for the model on the same record, which is inside the 24-record spread of either. A 256-code record at reltol 1e-4 takes about 6 hours of CPU. A third record, 128 codes at ss_cold with the tone in bin 3, trtol 1 and reltol 1e-4, was run instead (below).

## The record at ss_cold with tight numerics

The third record was a 128-code record at ss_cold (tone in bin 3) with trtol 1 and reltol 1e-4, as the tt record that met 77 dB. It gave 67.3 dB in band (SFDR 73.6 dB), with the in-band bins flat at -73.6 to -81.1 dBc, and the model with noise off over the same record gave 77.8 dB with bins of -80 to -99 dBc (`make spectrum-accurate`, whose script holds the steps of this run; 7891 s of CPU, the longest run of this round). So at ss_cold the tight numerics do not remove the floor, and the conclusion above holds at tt only. The floor at ss_cold is either in the circuit (something at the slow corner that the model does not carry, such as incomplete settling or a decision that the comparator resolves late) or an error of the simulator that reltol 1e-4 does not cure there. A fourth record told the supply's part from the rest. The same 128-code record at ss_cold with the usual numerics (xtrtol 2, reltol 1e-3) and 1 mOhm in place of the two 10 Ohm supply feeds (only the vdda feed acts, because in the whole-circuit decks the bridges take their high level from the vddd parameter and the vddd feed drives no device), as the supply run of scripts/floor_runs.sh does at tt, gave 77.0 dB (SFDR 82.8 dB, in-band bins -83 to -98 dBc), against 77.8 dB for the model over the same record, 0.8 dB apart (3483 s of CPU; the one-code deck of `make spectrum-accurate` at ss_cold, copied with 128 codes and the two feeds changed). So at ss_cold the floor comes in through the supply. With the 10 Ohm feed and no decoupling on the macro, the current spikes at the clock edges move vdda, and at the slow corner that movement reaches the stacked nodes, where tight numerics do not remove it. At tt the same floor went away with tight numerics alone, so there the supply's share was too small to see once the numerical error was gone. The floor is therefore the circuit's sensitivity to its own supply, and it depends on the supply's impedance, which the chip sets. The datasheet asks for decoupling next to the vdda pin. How much decoupling is enough is not measured yet. The 450 pF of volcas_decap at tt and the usual numerics gave 68.0 dB, which says little, because the numerical floor was still there in that run. The record ran on the controller as it was before the overload hold, which does not act on this record (its codes stay between 7 and 248).

## Where the model differs from the ideal loop

The model's own loss against the ideal loop is real and is in the model. Over 4096 points at tt with noise off it gives 80.7 dB against 82.2 dB for the ideal loop (model bench, sndr_noise_off_db). Most of that came from writes that weigh the residue and the stacked states differently (the followers load the floating far plates when they connect) and from the residue share beta of the stacked states, which move the noise transfer's zeros apart. The estimated noise sources take it to 78.9 dB (sndr_db).

An earlier form of the model read the write gain of each phase from two frames of the buffer deck and gave 0.90 and 0.95 for BF1 and 0.88 and 0.98 for BF2. Those were not phase effects. The four-frame deck could not tell the residue's share of the stacked states from the swap charge, and its 16-code mean at 0.3 V came out 0.29 LSB low against the transistors' 0.025 LSB high. The eight-frame deck with zero-residue frames in each phase and a least-squares fit gives phase-independent slopes, and the same mean as the transistors (0.025 LSB at tt and ss_cold).

## The model figures since the sampling fix

Every model figure above was made with a model bench that sampled its input half a clock after the circuit, and with q_reset taken for the wrong swap direction (design notes on the model bench's sampling instant and on the reset swap order). Rerun with both corrected (`make spectrum-model`, noise off, the same records), the model gives 79.4 dB on the 256-code record at tt and 83.2 dB at ss_cold (70.5 and 75.3 dB on transistors), 72.4 dB on the 128-code record at tt (77.2 dB on transistors at tight numerics) and 73.9 dB on the 128-code record at ss_cold (67.3 dB at tight numerics and 77.0 dB with the 1 mOhm feeds). Over 24 wake-up instants the model at tt now gives 70.8 / 79.3 / 83.8 dB and the ideal loop 70.1 / 80.4 / 84.1 dB on the 256-code record (least / median / greatest). So the supply run at ss_cold no longer lands within 1 dB of the model. It lies 3.1 dB above it, inside the spread that one record has, and the conclusion that the floor at ss_cold comes in through the supply rests on the transistor runs alone (67.3 dB with the 10 Ohm feeds at tight numerics, 77.0 dB with 1 mOhm feeds).

## The floor at ss_cold is the circuit's

The design review of the converter signed off (Review of the converter signed off, row 21) ran the 128-code ss_cold record (tone in bin 3, nominal devices, integrator extracted) once more with one change each. With the 10 Ohm feeds it gave 67.7 dB at the usual numerics (xtrtol 2, reltol 1e-3), 67.3 dB at trtol 1 with reltol 1e-4 and 67.4 dB with `.option method=gear`, and 77.0 dB with 1 mOhm in place of the vdda feed (the model over the same record gives 73.9 dB, noise off). The floor therefore does not come from the integration method or the tolerances. It is the circuit's response to the current it draws through a soft vdda feed, and the model, which has ideal supplies, does not carry it.

The same runs narrowed the path. With one block's vdda at a time on an ideal source inside volcas_core and the rest on the 10 Ohm feed, the floor stayed for the integrator (66.1 dB), the CDACs with the bootstraps (68.6 dB) and the bias cell (66.4 dB), and largely went for the comparator (74.4 dB). With every block on an ideal source but the comparator, which alone stayed on the feed, the record gave 78.1 dB. So the floor needs the comparator and the other blocks on one feed. The likeliest reading is that the comparator's code-dependent current moves the shared vdda and more than one other block turns that movement into an unshaped error. The other reading, several blocks' currents moving the comparator, fits these runs as well. The path is not yet traced to a device, and the circuit is not yet mended.

