# VOLCAS

VOLCAS is a power-gated, second-order noise-shaping SAR ADC hard macro on SKY130 for the diagnostics-monitor channel of an optical-transceiver chip. It converts a differential input of ±1.5 V into an 8-bit code at 2 MS/s, aims at 66 dB SNDR over 125 kHz (oversampling ratio 8), runs from 1.71 to 1.89 V over -40 to 85 °C, and sleeps between bursts with its power-down pin.

The loop filter is a capacitor-stacking-and-buffering integrator with no amplifier. Two integration capacitors sit in series with the CDAC top plates, so the comparator sees the residue plus both integrator states, and two chopped PMOS source-follower buffers copy the stacked sums onto idle capacitors once per conversion. Every frame the capacitor pairs swap roles and the whole network is mirrored between the two top plates, so fixed charge errors change sign and land at fs/2.

```
 vinp ─[bootstrap]─┐                   ┌─ Co1/Ce1 (int 1) ─┐ fp
                   ├─ CDAC p ── tp ────┤                   ├───┬─[StrongARM]── cmp ──┐
 vinn ─[bootstrap]─┤                   │  BF1: r + v1      │   │                     │
                   ├─ CDAC n ── tn ────┤  BF2: r + v1 + v2 ├───┘ fn                  │
 vref ─────────────┘                   └─ Co2/Ce2 (int 2) ─┘                         │
 ibias ─[bias]─ vbp, vtcm         bias_en int_en int_ph int_rst                      │
 clk pd rst_n ─[volcas_ctrl]─ smp_top smp_in up/dn clkc ◄────────────────────────────┘
                     └─ code[7:0] valid
```

## Results

The integrator is drawn in Magic and every row that holds it simulates its extracted netlist (capacitance only). The other analog cells are still schematics with estimated wire loads. The model rows come from the real-number model, whose parameters the model bench measures at each corner from short runs of those same netlists. Every figure below is from one `signoff run` of each configuration in signoff/ by `.ci/run` on a clean clone of commit eb2fd3a, at the typical corner unless a corner is named.

| Row (limit) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Integrator buffer gain, drawn core alone (0.93 to 0.99) | 0.969 | 0.972 | 0.969 | extracted, buffer_core bench |
| Integrator buffer gain (0.93 to 0.99) | 0.969 | 0.969 | 0.969 | extracted integrator, buffer bench |
| Buffer gain under mismatch, 20 samples a corner (0.93 to 0.99) | 0.953 to 0.975 over all 60 samples | | | extracted integrator, buffer bench |
| Buffer settling 40 ns after a one-LSB step (at most 100 uV) | 67.9 uV | 41.0 uV | 84.4 uV | extracted integrator, settle bench |
| Mean of 16 codes after wake-up minus the input, vdiff 0.3 V (within 0.5 LSB) | 0.025 LSB | 0.025 LSB | 0.025 LSB | transistors, wake bench |
| Wake-up, pd falling to the first valid code (at most 2000 ns) | 1818 ns | 1818 ns | 1818 ns | transistors, wake bench |
| 16-code mean error at vdiff -1.35 and +1.35 V (within 1 LSB) | 0.013, -0.013 LSB | -0.050, -0.013 LSB | 0.075, -0.013 LSB | transistors, wake bench |
| -1 dBFS sine, rms error of the 8-code average (at most 0.5 LSB) | 0.189 LSB | | | transistors, sine bench |
| Power-down current, vdda, ibias and vref (at most 1 uA) | 0.0021 uA | 0.0007 uA | 0.2276 uA | transistors, pd bench |
| Active power at 2 MS/s, reference included (at most 300 uW, stretch 250 uW) | 157.2 uW | | | transistors, power bench |
| Unknown controller outputs after reset (none) | 0 | | | RTL, logic bench |
| Untrimmed offset, 4-code mean at vdiff 0 V, 5 mismatch samples (own row, within 1 LSB) | -0.250 to 0 LSB | | | transistors, offset bench |
| Stack error after each swap, 16-frame mean (own row, within 1.4 mV) | 0.377 mV | 0.551 mV | 0.148 mV | extracted integrator, stack bench |
| Stack error change with int_en and int_ph skewed by 200 ps (own row, at most 0.5 mV) | | 0.022 mV | 0.0023 mV | extracted integrator, stack_skew bench |
| Macro nodes off every rail in power-down (own row, none) | 0 | 0 | 0 | transistors, pd bench |
| Integrator area (reported) | 80261 um2 | | | layout bounding box |
| SNDR at OSR 8, -1 dBFS, 4096 points (at least 66 dB, stretch 72 dB) | 78.99 dB | 78.90 dB | 77.18 dB | model, model bench |
| SNDR under mismatch, 8 samples (own row, at least 66 dB) | | | 76.42 to 77.35 dB | model, model bench |
| Model against transistors, 16-code mean at 0.3 V (within 0.25 LSB) | 0.000 LSB | 0.000 LSB | 0.000 LSB | model and transistors, agree bench |
| Codes of those 16 that differ by more than 1 LSB (own stretch row, none) | 0 | 0 | 5 | model and transistors, agree bench |
| Controller bench around the model, routed slack and violations | not built | | | logic, flow |

Each buffer figure is the one of its four gains (two buffers, two chop phases) that lies farthest from 0.96, the middle of the window; over the 60 mismatch samples the four gains ranged from 0.951 to 0.975. "Transistors" means the whole circuit with the extracted integrator, the other cells as schematics and the RTL controller. The active power splits into 82.0 uW from vdda, 18.0 uW from the ibias pin, 11.8 uW from vref and 45.4 uW from vddd for the controller; the controller is simulated as kit cells with estimated pin loads but without its clock tree or routing. The drawn core's own configuration (signoff/integrator.toml) passes DRC in Magic and in the kit's KLayout deck, LVS, extraction and its LEF check, with its planted layout fault caught.

The code stream alternates from frame to frame. The fixed charge that each swap leaves on the stacked plates changes sign with the chop phase and lands at fs/2, as intended, but it takes code range: the wake bench prints half the difference between the means of odd and even codes as half_rate_lsb, which was -5.94 to -4.63 LSB over the nine wake runs (codes such as 147, 159, 148, 158 at vdiff 0.3 V, tt). At vdiff -1.35 and +1.35 V, which is 0.9 of full scale and slightly more than a -1 dBFS tone, the codes stayed between 5 and 249 at every corner, so that tone with the shaped quantisation noise still fits the 0 to 255 range, with 5 codes to spare at the low end and 6 at the high end. The 16-code mean is unaffected, because an even count cancels the alternation.

The untrimmed offset over the five mismatch samples had a mean of -0.050 LSB and a spread of 0.250 LSB (largest minus smallest), which is one step of the 4-code mean's quarter-LSB resolution. The comparator offset sits inside the loop and is shaped, so what remains comes from the sampling and the DAC.

The DAC's top three bits are seven equal 16-unit elements that the controller picks by data-weighted averaging, so their MIM mismatch is shaped out of band. The kit's combined models, which the benches simulate, draw 0.22 % for each MIM instance whatever its size. The model card gives 1.4 % for a 2 um x 2 um unit, and [doc/spectrum.md](doc/spectrum.md) gives the model's SNDR over 128 draws of that spread.

### Model and spectrum

The real-number model ([doc/model.md](doc/model.md)) runs the controller RTL around the loop's equations, with the CDAC steps, the integrators' write and stacking coefficients, the comparator's trip point and the .noise estimates of the comparator, follower and sampling noise taken from block runs at the corner. With noise off it reproduces the transistors' codes after wake-up: at tt and 0.3 V both give 147 to 159 with the same fs/2 alternation and a 16-code mean 0.025 LSB above the input. The SNDR rows are the model's 4096-point windowed figure. The model bench also prints the SNDR with each noise source alone and with none: without noise the model gives 80.5 to 81.7 dB over the three corners, and the sampling, comparator and first-buffer noise estimates each take about 1 to 3 dB of that alone.

A transistor record is too long for CI, so `make spectrum` runs 256 codes of a -1 dBFS tone at tt and ss_cold (about 3 hours of CPU each), the model over the same records, controlled 128-code records that look for an in-band floor, and the card-spread draws, and writes [doc/spectrum.md](doc/spectrum.md). One short record places the loop's SNDR only to within about 14 dB, because its 15 in-band bins hold an error that is far from white (the ideal loop gives 70.3 to 84.4 dB over 24 wake-up instants of the same record). The controlled records did find a floor in the first records, and it is the simulator's: a 128-code record at tt gave 65.4 dB with the macro's usual numerics (xtrtol 2, reltol 1e-3) and the 10 Ohm supply feed, and 77.2 dB with trtol 1 and reltol 1e-4 and nothing else changed (77.1 dB with ideal supplies instead). The 256-code records in doc/spectrum.md, 70.5 dB at tt and 75.3 dB at ss_cold against 79.7 and 78.2 dB for the model on the same records, were run with the usual numerics, so the spectrum agreement is not shown yet; the rerun at reltol 1e-4 (about 6 hours of CPU each) stands on the pending list. The about 450 pF of vdda decoupling that went into the macro (volcas_decap) while the supply was the suspect lowered that record's floor to 68.0 dB and is not needed for it. The design note on the in-band floor has every run.

Only `SIGNOFF PASS` from the `signoff` command is a sign-off. Today `signoff run signoff/volcas.toml` ends `SIGNOFF OPEN`: every row that is not met yet, and every part not built yet, is listed with its reason in [signoff/pending](signoff/pending), which CI prints. The crossing runs of the ranges are outside CI; `make crossings` runs them and writes [doc/crossings.md](doc/crossings.md).

That CI job took 46 min 17 s of wall time and 19,607 s of user CPU (327 CPU-minutes), exit 0, on an 8-core machine (`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a clean clone with the shared lock beside it); for its first 25 minutes one more ngspice run of the floor work shared the machine. The macro's spec check took 2607 s and its faults 138 s, and the drawn core's sign-off ran beside it. The job is over the 30 minutes it aims at. Against the last run (27 min 29 s, 196 CPU-minutes) it adds the agreement bench's three whole-circuit runs (16 to 17 minutes each here) and fourteen model bench runs (about 3.5 minutes each: three corners, eight mismatch samples and the planted CDAC fault at three corners), and because signoff starts the model and agreement rows first, the 63 buffer runs took 14 minutes instead of 4. The design note on whole-circuit run time gives the cost of each bench.

## Using it

The project needs the machine image's open EDA tools (ngspice 45 with d_cosim and Icarus Verilog's libvvp, xschem, Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout with its Python module), the SKY130 PDK under `$PDK_ROOT` (`/opt/pdk` by default), Python 3 with pytest and numpy for the script tests and the model benches, and `signoff`, the sign-off command of this design flow. `signoff` judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Main job, the whole circuit on transistors converting a -1 dBFS sine at tt and printing its codes and the rms error figure:

    make sine

Tests, which CI runs through `.ci/run`:

    make test

`make test` builds the netlists, the controller and its kit-cell netlist and the integrator layout, runs the controller testbench in Icarus, the script tests and the schematic check, and then `signoff run` on both configurations in signoff/ over every corner: signoff/integrator.toml for the drawn core alone and signoff/volcas.toml for the macro.

Other targets: `make layout-png` renders doc/img/volcas_integrator_layout.png from the built layout, `make crossings` runs the crossing corners outside CI, and `make spectrum` runs the spectrum records (`make spectrum-runs`, `make floor` and `make card-spread` run its parts) and writes doc/spectrum.md.

The model for a chip simulation is model/volcas_model.sv with rtl/volcas_ctrl.sv, compiled with `iverilog -g2012` (`make model` builds it with its bench). Its analog pins are real-valued ports in volts (ibias in amperes), and it reads its parameters from a file of `name value` lines, which the model bench writes to model_params.txt in its run folder for the corner it was given (`signoff sim signoff/volcas.toml model --corner tt`). Plusargs: `+model_params=FILE`, `+model_noise=0` to turn every noise source off, and `+model_seed=N`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, 0 to 1.5 V each, common mode 0.75 V ± 50 mV, full scale ±1.5 V |
| vref | input | 1.5 V reference, decoupled with 100 nF at the pin |
| ibias | input | 10 µA bias current sunk by the macro; pulled to vdda in power-down |
| clk | input | 24 MHz conversion clock, 12 cycles a conversion |
| pd | input | power-down, active high; valid drops at once |
| rst_n | input | asynchronous reset, active low; forces power-down |
| code[7:0] | output | offset-binary code, loaded on the rising edge of half cycle 22 |
| valid | output | high while code holds a good conversion |
| vdda | supply | 1.71 to 1.89 V, analog |
| vddd | supply | controller supply, the same level as vdda |
| vss | supply | ground |

A code c stands for a differential input of (c - 127.5) LSB, with an LSB of 11.72 mV. The code stream is noise-shaped, so it must be decimated (an 8-code average is the shortest useful one).

## Timing

A conversion takes 24 half cycles of the clock (500 ns). Half cycle 0 starts on a rising edge.

| Half cycles | Action |
|---|---|
| 0 | The integrator write ends: write switches open, then the follower inputs, then the follower bias, each at least 1 ns apart. |
| 1 to 3 | The top plates are held at vtcm and the bottom plates track the input. The capacitor pairs swap and mirror in half 2. |
| 3 | The top plates are released (the sampling instant). |
| 4 | The bottom plates go to their reset levels. |
| 5 to 20 | Eight comparator decisions, each evaluated in a low half and applied in the next high half. The eighth also moves a half-unit dummy. |
| 19 to 23 | The follower bias is on; the followers write the idle capacitors in halves 21 to 23. |
| 22 | code and valid are loaded. |

After pd falls, the controller synchronises it in two cycles, holds the integrators in reset for six cycles while the bias settles, and runs two frames that refill both capacitor pairs. The third frame's code is the first one marked valid, about 1.82 µs after pd falls.

## Layout

The integrator is drawn by layout/volcas_integrator.tcl with the kit's Magic device generators, 206 um wide and 390 um tall (80,261 um2 bounding box). From top to bottom it holds the capacitor row, the plate row, one row for each buffer, four rows of logic and the vtcm reservoir.

- Each 1 pF capacitor is two 15.65 um MIM units, placed co1 ce1 co2 ce2 | ce2 co2 ce1 co1 so the row is mirrored about its centre. The capm plate is the far plate.
- The plate row holds the stack switches, the input choppers and the clamps. Each capacitor's far-plate devices (far write switch, far stack switch, reset and power-down clamps) sit together, the p side (co1, ce2) left of the fp and fn clamps and the n side (ce1, co2) mirrored right of them, and each far plate comes down on its own spine, all four drawn to one length.
- Each buffer row holds the near write switches, the followers as a dummy, a b b a and a dummy, each unit in its own guard ring with its well on its source, and the current-source units interleaved between the bias switches.
- The logic, with its long-channel delay inverters and their 5 um MIM loads, is drawn as rows of transistors.

Each row drops its pins into a channel of metal3 tracks, one for each net, and metal4 spines join a net's tracks across channels. Two things in the wiring matter for accuracy. Every femtofarad on a far plate turns the common-mode step of a swap into an error, so the far plates of a stacked pair must carry the same load (18.1 fF to vss on all four, extracted). And each follower gate must couple equally to the two chopper enables, or the chopping leaves an offset; each gate track runs between one ino and one ine track. The design note on the integrator layout has the figures before and after.

![volcas_integrator layout](doc/img/volcas_integrator_layout.png)

## Repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics, written by the generators in cells/gen (bias, bootstrap, CDAC, comparator, vdda decoupling, integrator) |
| layout | volcas_integrator.tcl, the Magic script that draws the integrator |
| spice | volcas_core and volcas, the levels above the leaf cells, and the controller's cosimulation wrapper |
| rtl | volcas_ctrl.sv, the controller |
| model | volcas_model.sv, the real-number model of the whole converter, and its bench |
| flow | Yosys script that maps the controller to sky130_fd_sc_hd cells |
| benches | ngspice testbenches, with shared sources in benches/include |
| scripts | code readers, the power and power-down measurements used by the benches, the model's parameter extraction, model and agreement benches, the FFT, the spectrum, floor and card-spread runs with their report, the crossing report and the layout picture |
| signoff | the sign-off configuration, its locked limits and the pending list |
| tests | controller testbench, script tests with their cases, the planted faults and the schematic check |
| doc | design review table, model description, spectrum and crossing reports, design notes and the layout picture |
