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
| numerics | trtol 1 and reltol 1e-4 | still running when this note was written | | |
| decap | about 450 pF of vdda decoupling on the macro (volcas_decap), the circuit as it is now | 68.0 | 73.1 | -73 to -80 |
| model | the model at tt, noise off, on the same record | 74.5 | 79.3 | -79 to -85 |

The base record's in-band bins lie flat at -72 to -76 dBc, 5 to 9 dB above the model's on the same record and above every one of the 24 records of the ideal loop (67.5 dB at the least), so this time one record does show a floor. With ideal supplies the floor is gone and the record lands inside the model's spread. So the cause is the supply. The macro had no decoupling of its own on vdda, and the bench feeds it through 10 Ohm of pad, bond wire and rail, so the current pulses of the plate drivers, the comparator and the bootstrap circuits (near 1 mA for a few ns) moved the rail by several mV inside each conversion, by an amount that follows the codes. The extracted integrator is more sensitive to it than the schematic, whose record sits between the two.

The rotation held still gave exactly the base record's codes. With nominal devices the seven elements are equal, so which of them is raised makes no difference, and the rotation cannot be the cause of a floor in a nominal run.

## Mending it

The first attempt is decoupling on the macro. volcas_decap is about 450 pF of thin gate oxide (900 NMOS units of 8 um x 8 um, gate on vdda), which with the 10 Ohm feed puts the rail's corner near 35 MHz and holds a 1 pC pulse to about 2 mV. Gate oxide was taken over MIM because MIM gives about 2 fF/um2 against about 8 fF/um2. With it the same record gave 68.0 dB and in-band bins of -73 to -80 dBc, against 65.4 dB without it and 77.1 dB with ideal supplies. The floor came down by a few dB but is still there, so this attempt does not mend it, and the decoupling stays in because it does no harm and is the first half of any mend.

The next attempts are more decoupling (the ideal-supply run is what a stiff rail gives, and the trend suggests nF rather than hundreds of pF) and, cheaper in area, finding the path by which the bounce reaches the writes: the extracted integrator is more sensitive than the schematic, which points at wiring that couples vdda or the follower sources unequally to the two sides of a write. Each attempt costs a 128-code record, about 1.4 hours of CPU, and none was left in this round.

The 256-code records at tt and ss_cold in doc/spectrum.md were run before the decoupling went in. They gave 70.5 and 75.3 dB, against 79.7 and 78.2 dB for the model on the same records, so the spectrum agreement of 2 dB is not met at either corner. The model does not carry the supply's floor. Its SNDR rows (about 77 to 79 dB) therefore hold for a stiff vdda, and with the bench's 10 Ohm feed the transistors may sit several dB lower. The decoupled 128-code record holds 8.1e-4 LSB2 more in-band power than the model on the same record (68.0 against 74.5 dB), which as white noise at the input is 0.080 LSB rms, or 0.47 mV at the top plates. We put it into the model's sampling noise (sigma_ktc raised from 0.052 to 0.474 mV in the tt parameter file of the model bench) and ran `python3 scripts/record_spread.py FILE --noise --codes 4096 --bin 31 --records 4`: 68.0 to 68.4 dB, against 77.6 to 78.5 dB with the parameters as measured. So with the bench's supply feed the circuit is likely near 68 dB at tt, above the 66 dB row but not above the 72 dB stretch row. This stays an open item until a mend is shown. The kit's models give the oxide no gate current, so the power-down row cannot show it, and it must be checked against the kit's measured oxide leakage before the macro is taped out.

## Where the model differs from the ideal loop

The model's own loss against the ideal loop is real and is in the model. Over 4096 points at tt with noise off it gives 80.7 dB against 82.2 dB for the ideal loop (model bench, sndr_noise_off_db). Most of that came from writes that weigh the residue and the stacked states differently (the followers load the floating far plates when they connect) and from the residue share beta of the stacked states, which move the noise transfer's zeros apart. The estimated noise sources take it to 78.9 dB (sndr_db).

An earlier form of the model read the write gain of each phase from two frames of the buffer deck and gave 0.90 and 0.95 for BF1 and 0.88 and 0.98 for BF2. Those were not phase effects. The four-frame deck could not tell the residue's share of the stacked states from the swap charge, and its 16-code mean at 0.3 V came out 0.29 LSB low against the transistors' 0.025 LSB high. The eight-frame deck with zero-residue frames in each phase and a least-squares fit gives phase-independent slopes, and the same mean as the transistors (0.025 LSB at tt and ss_cold).
