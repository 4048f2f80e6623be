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

Every figure below comes from the schematic (transistor level, with estimated wire loads), at the typical corner unless a corner is named. No layout has been drawn and the real-number model is not built yet, so there is no extracted or model figure. The run that made each figure is named with it.

| Row (limit) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Integrator buffer gain (0.93 to 0.99) | 0.978 | 0.984 | 0.948 | schematic, buffer bench |
| Buffer gain under mismatch, 20 samples a corner (0.93 to 0.99) | 0.946 to 0.992 over all 60 samples, missed by one ss_cold sample (0.9918) | | | schematic, buffer bench |
| Buffer settling 40 ns after a one-LSB step (at most 100 uV) | 70.8 uV | 53.0 uV | 76.4 uV | schematic, settle bench |
| Mean of 16 codes after wake-up minus the input, vdiff 0.3 V (within 0.5 LSB) | -0.038 LSB | 0.025 LSB | 0.025 LSB | schematic, wake bench |
| Wake-up, pd falling to the first valid code (at most 2000 ns) | 1818 ns | 1818 ns | 1818 ns | schematic, wake bench |
| 16-code mean error at vdiff -1.35 and +1.35 V (within 1 LSB) | 0.013, 0.050 LSB | 0.013, 0.050 LSB | -0.050, 0.050 LSB | schematic, wake bench |
| -1 dBFS sine, rms error of the 8-code average (at most 0.5 LSB) | 0.193 LSB | | | schematic, sine bench |
| Power-down current, vdda, ibias and vref (at most 1 uA) | 0.0019 uA | 0.0006 uA | 0.227 uA | schematic, pd bench |
| Active power at 2 MS/s, reference included (at most 300 uW, stretch 250 uW) | 120.4 uW | | | schematic, power bench |
| Unknown controller outputs after reset (none) | 0 | | | RTL, logic bench |
| Stack error after each swap, 16-frame mean (own row, within 1.4 mV) | 0.277 mV | 0.290 mV | 0.237 mV | schematic, stack bench |
| Stack error change with int_en and int_ph skewed by 200 ps (own row, at most 0.5 mV) | | 0.008 mV | 0.004 mV | schematic, stack_skew bench |
| Macro nodes off every rail in power-down (own row, none) | 0 | 0 | 0 | schematic, pd bench |
| SNDR at OSR 8, -1 dBFS (at least 66 dB, stretch 72 dB) | not built | | | model |
| Model against transistors, 16-code mean (within 0.25 LSB) | not built | | | model |
| Controller bench around the model, routed slack and violations | not built | | | logic, flow |

The active power splits into 57.1 uW from vdda, 18.0 uW from the ibias pin, 11.8 uW from vref and 33.6 uW from vddd for the controller, which is simulated as kit cells with estimated pin loads but without its clock tree or routing. Every figure is from one `signoff run signoff/volcas.toml` on schematic netlists with estimated wire loads, run by `.ci/run` on a clean clone of commit 4cbbb93. That CI job took 23 minutes of wall time and 155 CPU-minutes on an otherwise idle 8-core machine. Its longest single run, the wake bench at ss_cold, takes under 9 minutes of CPU (the design note on whole-circuit run time gives the cost of each bench).

The code stream alternates from frame to frame, and consecutive codes differ by 4 to 9 LSB: for example 149, 157, 150, 156 at vdiff 0.3 V and 241, 245, 239, 247 at 1.35 V (wake bench, tt, schematic), with the same spread at ss_cold and ff_hot. That is the chopped follower offset and the fixed charge of each swap, which the mirrored network moves to fs/2 as intended. It is out of band and leaves the 16-code mean within 0.05 LSB, but it takes up to about 4.5 LSB of range at each end of the code.

Only `SIGNOFF PASS` from the `signoff` command is a sign-off. Today `signoff run signoff/volcas.toml` ends `SIGNOFF OPEN`: every row that is not met yet, and every part not built yet, is listed with its reason in [signoff/pending](signoff/pending), which CI prints.

## Using it

The project needs the machine image's open EDA tools (ngspice 45 with d_cosim and Icarus Verilog's libvvp, xschem, Icarus Verilog, Yosys with read_slang), the SKY130 PDK under `$PDK_ROOT` (`/opt/pdk` by default), Python 3 with pytest for the script tests, and `signoff`, the sign-off command of this design flow. `signoff` judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Main job, the whole circuit on transistors converting a -1 dBFS sine at tt and printing its codes and the rms error figure:

    make sine

Tests, which CI runs through `.ci/run`:

    make test

`make test` builds the netlists, the controller and its kit-cell netlist, runs the controller testbench in Icarus, the script tests and the schematic check, and then `signoff run signoff/volcas.toml` over every corner.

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

## Repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics, written by the generators in cells/gen |
| spice | volcas_core and volcas, the levels above the leaf cells, and the controller's cosimulation wrapper |
| rtl | volcas_ctrl.sv, the controller |
| flow | Yosys script that maps the controller to sky130_fd_sc_hd cells |
| benches | ngspice testbenches, with shared sources in benches/include |
| scripts | code readers and the power and power-down measurements used by the benches |
| signoff | the sign-off configuration, its locked limits and the pending list |
| tests | controller testbench, script tests and the schematic check |
| doc | design review table and the design notes |
