# VOLCAS datasheet

VOLCAS is a hard macro for SKY130 that converts a differential voltage of ±1.5 V into an 8-bit code at 2 MS/s with a second-order noise-shaped error, for 66 dB SNDR over a 125 kHz band (oversampling ratio 8). It is meant for the diagnostics-monitor channel of an optical transceiver, where it digitises photodiode-current, laser-bias and temperature sense voltages in bursts and sleeps in between. It runs from 1.71 to 1.89 V over -40 to 85 °C.

The converter is a SAR ADC whose loop filter is a capacitor-stacking-and-buffering integrator. Two 1 pF integration capacitors sit in series with the CDAC top plates, so the comparator sees the residue plus both integrator states, and two chopped PMOS source-follower buffers copy the stacked sums onto idle capacitors once per conversion. The buffers are off during sampling and conversion. The design has no feedback amplifier and no self-biased block, so there is no loop stability or start-up to show. The followers run open-loop and take their bias from the ibias pin through a plain mirror. The loop's zeros are set by the follower gain (about 0.97) and the parasitics of the stacked nodes.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, 0 to 1.5 V each, common mode 0.75 V ± 50 mV, full scale ±1.5 V |
| vref | input | 1.5 V reference, decoupled with 100 nF at the pin |
| ibias | input | 10 µA bias current sunk by the macro; pulled to vdda in power-down |
| clk | input | 24 MHz conversion clock, 12 cycles a conversion |
| pd | input | power-down, active high; valid drops at once |
| rst_n | input | asynchronous reset, active low; forces power-down |
| code[7:0] | output | offset-binary code, loaded on the rising edge that starts half cycle 22 |
| valid | output | high while code holds a good conversion |
| vdda | supply | 1.71 to 1.89 V, analog |
| vddd | supply | controller supply, the same level as vdda |
| vss | supply | ground |

A code c stands for a differential input of (c - 127.5) LSB, with an LSB of 11.72 mV (3 V / 256). The code stream is noise-shaped, so it must be decimated before use (see Integration).

## Operating conditions

| Quantity | Range | Note |
|---|---|---|
| vdda, vddd | 1.71 to 1.89 V | every figure below is given at 1.8, 1.71 or 1.89 V as the corner says |
| Temperature | -40 to 85 °C | |
| vref | 1.5 V | the model warns outside 1.45 to 1.55 V |
| ibias | 10 µA, with compliance to within 0.1 V of vdda | the macro pulls the pin to vdda in power-down |
| clk | 24 MHz, 50 % duty cycle | the frame timing below scales with the clock period |
| Input source impedance | 1 kΩ per pin | the benches drive each input through 1 kΩ |
| Input common mode | 0.75 V ± 50 mV | |

The three sign-off corners are tt (typical devices, 1.8 V, 27 °C), ss_cold (slow devices, high resistors and capacitors, 1.71 V, -40 °C) and ff_hot (fast devices, low resistors and capacitors, 1.89 V, 85 °C).

## Timing

A conversion takes 24 half cycles of the clock (500 ns). Half cycle 0 starts on a rising edge.

| Half cycles | Action |
|---|---|
| 0 | The integrator write ends: write switches open, then the follower inputs, then the follower bias, each at least 1 ns apart. |
| 1 to 3 | The top plates are held at vtcm and the bottom plates track the input. The capacitor pairs swap and mirror in half 2. |
| 3 | The top plates are released (the sampling instant). |
| 4 | The bottom plates go to their reset levels. |
| 5 to 20 | Eight comparator decisions, each evaluated in a low half and applied in the next high half. The eighth also moves a half-unit dummy. |
| 19 to 23 | The follower bias is on, and the followers write the idle capacitors in halves 21 to 23. |
| 22 | code and valid are loaded. |

After pd falls, the controller synchronises it in two cycles, holds the integrators in reset for six cycles while the bias settles, and runs two frames that refill both capacitor pairs. The third frame's code is the first one marked valid, 1.79 to 1.83 µs after pd falls. The spread is the synchroniser's wait, which depends on where pd falls against the clock. A pd pulse drops valid at once. If a clock edge saw the pulse, the macro goes through a full power-down and wake-up, and valid returns with the third frame's code after it; if no edge saw it, valid returns when pd falls. rst_n low forces the power-down state.

An input beyond full scale gives code 255 (positive) or 0 (negative) with valid high. A frame whose code is at the same rail as the last one (255 after 255, or 0 after 0) skips its integrator write and the next frame skips its swap, so the integrators hold their states through an overload and the loop tracks the input again as soon as it returns (design note on the overload hold). A single full-scale code is written as usual, because near full scale the fs/2 alternation reaches a rail every other frame.

![Wake-up on transistors](img/volcas_wake.png)

The wake-up plot is a transistor run of the whole circuit at tt with 0.3 V at the input (`make plots`, wake bench). The first valid code follows pd by 1.82 µs, and the codes alternate by 11 to 12 LSB from peak to peak, frame to frame, because of the chopping (see Results).

## Results

<!-- results table: generated by scripts/results_table.py from the values.csv of `signoff run` -->
| Row (limit) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| SNDR at OSR 8, -1 dBFS, 4096 points (at least 66 dB, stretch 72 dB) | 77.99 dB | 79.07 dB | 78.33 dB | model, model bench |
| SNDR under mismatch (own row, at least 66 dB) |  |  | 76.70 dB to 77.96 dB over 8 samples | model, model bench |
| Model minus transistors, 16-code mean at 0.3 V, noise off (within 0.25 LSB) | 0.062 LSB | 0.000 LSB | 0.000 LSB | model and transistors, agree bench |
| Codes of those 16 more than 1 LSB apart (own stretch row, none) | 0 | 1 | 1 | model and transistors, agree bench |
| Integrator buffer gain, drawn core alone (0.93 to 0.99) | 0.968 | 0.973 | 0.968 | extracted, buffer_core bench |
| Integrator buffer gain (0.93 to 0.99) | 0.968 | 0.972 | 0.968 | extracted integrator, buffer bench |
| Buffer gain under mismatch (0.93 to 0.99) | 0.967 to 0.970 over 20 samples | 0.971 to 0.976 over 20 samples | 0.966 to 0.969 over 20 samples | extracted integrator, buffer bench |
| Buffer settling 40 ns after a one-LSB step (at most 100 uV) | 30.9 uV | 14.0 uV | 42.2 uV | extracted integrator, settle bench |
| Mean of 16 codes after wake-up minus the input, 0.3 V (within 0.5 LSB) | 0.025 LSB | 0.025 LSB | 0.025 LSB | transistors, agree bench |
| Wake-up, pd falling to the first valid code (at most 2000 ns) | 1818 ns | 1818 ns | 1818 ns | transistors, agree bench |
| 16-code mean error at -1.35 and +1.35 V (within 1 LSB) | 0.013 LSB, -0.013 LSB | -0.050 LSB, -0.013 LSB | 0.013 LSB, -0.013 LSB | transistors, wake bench |
| -1 dBFS sine, rms error of the 8-code average (at most 0.5 LSB) | 0.207 LSB |  |  | transistors, sine bench |
| Power-down current, vdda, ibias and vref (at most 1 uA) | 0.0021 uA | 0.0007 uA | 0.2276 uA | transistors, pd bench |
| Active power at 2 MS/s, reference included (at most 300 uW, stretch 250 uW) | 205.0 uW |  |  | transistors, power bench |
| Untrimmed offset, 4-code mean at 0 V (own row, within 1 LSB) | -0.250 LSB to 0.250 LSB over 5 samples |  |  | transistors, offset bench |
| Stack error after each swap, 16-frame mean (own row, within 1.4 mV) | 0.393 mV | 0.568 mV | 0.159 mV | extracted integrator, stack bench |
| Stack error change with int_en and int_ph skewed by 200 ps (own row, at most 0.5 mV) |  | 0.0200 mV | 0.0027 mV | extracted integrator, stack_skew bench |
| Macro nodes off every rail in power-down (own row, none) | 0 | 0 | 0 | transistors, pd bench |
| Failures of the controller bench around the model (none) | 0 |  |  | RTL and model, logic bench |
| Unknown controller outputs after reset (none) | 0 |  |  | RTL, logic bench |
| Worst setup slack, routed controller, slow and fast with 5 % derate (at least 0) | 6.58 ns |  |  | routed controller, flow bench |
| Worst hold slack, routed controller, slow and fast with 5 % derate (at least 0) | 0.170 ns |  |  | routed controller, flow bench |
| Routing and antenna violations of the routed controller (none) | 0 |  |  | routed controller, flow bench |
| Integrator area (reported) | 80261 um2 |  |  | layout bounding box |
<!-- end of results table -->

The table comes from one `signoff run` of each configuration in signoff/ by `.ci/run` on a clean clone (see the README for the commit and its run time). "Transistors" means the whole circuit with the extracted integrator, the other analog cells as schematics with estimated wire loads, and the controller's RTL through ngspice's d_cosim. "Extracted" means the integrator's Magic extraction (capacitance only). The model rows use parameters that the model bench measures at each corner from short runs of those same netlists. The routed controller rows come from the kit's OpenROAD flow. Each buffer figure is the one of its four gains (two buffers, two chop phases) that lies farthest from 0.96, the middle of the window. The settling row steps the top plates by one LSB referred to them (5.86 mV differential), with the follower inputs on the floating stacked plates.

The code stream alternates from frame to frame. The fixed charge that each swap leaves on the stacked plates changes sign with the chop phase and lands at fs/2, as intended, but it takes code range. Over the six wake runs and the three agreement runs of that CI run the odd and even codes differed by 10.8 to 12.0 LSB (twice the half_rate_lsb that the wake bench prints). At ±0.9 of full scale the codes stayed between 5 and 250, so a -1 dBFS tone still fits the 0 to 255 range with 5 codes to spare at each end. An even number of codes cancels the alternation, so every decimation filter of even length removes it.

### Offset

The offset is reported untrimmed, since there is no trim. Over five mismatch samples at tt the 4-code mean at 0 V was 0, 0.25, 0, 0 and -0.25 LSB, a mean of 0 LSB and a spread of 0.5 LSB, which is two steps of the 4-code mean's quarter-LSB resolution (offset bench, transistors, same CI run). The comparator offset sits inside the loop and is shaped, so what remains comes from the sampling and the DAC.

### Power

The power bench runs the whole circuit at tt for the analog pins and the routed controller alone for vddd, and averages each supply over running frames.

| Supply or block | Power at tt (µW) |
|---|---|
| vdda, all analog blocks | 92.5 |
| of which the followers (volcas_integrator) | 73.8 |
| of which the bias mirror (volcas_bias) | 12.8 |
| of which the comparator | 2.6 |
| of which the CDAC drivers (both sides) | 1.8 |
| of which the bootstrapped switches (both sides) | 1.5 |
| ibias pin (10 µA at vdda) | 18.0 |
| vref (DAC reference charge) | 11.8 |
| vddd, routed controller with its clock tree | 82.8 |
| Total | 205.0 |

These figures are from `signoff sim signoff/volcas.toml power --corner tt` (schematic analog cells with the extracted integrator, routed controller from `make flow`). The followers take most of vdda, 73.8 µW against the 30 µW that the plan's budget gave them. The controller's power is almost all clock power (design note on clock gating of the controller).

### Area

The drawn integrator is 206 µm by 390 µm (80,261 µm² bounding box). The routed controller is 94 µm by 94 µm (8,829 µm², 3,696 µm² of cells at 45 % utilisation). The other analog cells are schematics and are not drawn yet, so the macro's own area is not known.

## Controller

The controller (rtl/volcas_ctrl.sv) is one SystemVerilog module that runs the frame, the SAR register with the element rotation, the integrator phases, power-down and wake-up, and the overload hold. It is checked by two testbenches in Icarus. One drives the controller alone and checks its outputs against the frame table. The other drives the real-number model through the macro's pins with DC and sine inputs, pd pulses shorter than a frame, pd rising in each of the 24 half cycles, rst_n in the middle of a conversion and inputs beyond full scale, and checks the frame sequence, the clkc and valid rules, the rotation, the codes against the input and the saturation (`make test-rtl`).

`make flow` takes it through the kit's stock OpenROAD flow on sky130hd (flow/flow.sh) and times the routed result at the slow (ss, 100 °C, 1.60 V, max RC) and fast (ff, -40 °C, 1.95 V, min RC) Liberty corners with a 5 % derate, one corner per session. The routed controller has 540 cells, 63 of them registers, with a clock tree of nine clkbuf_4. In the run of the flow described in the README, the worst setup slack was 6.58 ns (slow, cmp to the SAR register) and the worst hold slack 0.170 ns (fast), with no routing, antenna, slew, capacitance or fanout violations. The SDC takes cmp as arriving 1 to 12 ns after the falling clock edge and gives every output 10 ns to settle after its edge. The flow places the controller's pins freely on all four sides, so the pin placement has to be fixed before the controller goes into the macro's floorplan.

## Spectrum

The SNDR rows come from the model, because a transistor record long enough for a 4096-point spectrum would take days. The model runs the product RTL around the loop's equations with the CDAC steps, integrator coefficients, comparator trip point and the .noise estimates of the comparator, follower and sampling noise, each taken from block runs at the corner (Real-number model of the loop, section Parameters and where they come from). The noise figures are estimates from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

![Model spectra](img/volcas_spectrum_model.png)

The model curves of this section's plots (model spectra, SNDR against level, card spread) and the level-sweep figures under the SNDR plot were made by `make plots` before the model bench was made to sample its input where the circuit does and before the model drew its noise from its own generators, so they are the earlier model's. The other figures in the text and tables name their own runs. `make plots` redraws the plots once the transistor records of `make spectrum-runs` are in build/.

Transistor records are made outside CI by `make spectrum-runs`, 256 valid codes of a -1 dBFS tone at tt and ss_cold, with the model over the same record beside them. One record of 256 codes holds only 15 noise bins in the band, so its figure depends on where the tone meets the frames. The ideal loop gives 70.1 to 84.1 dB over 24 wake-up instants of the same record. The spectrum report (Spectrum of the loop) has the records, their numerics and the controlled runs of an in-band floor. At tt the floor went away with tight numerics (trtol 1, reltol 1e-4, 77.2 dB over 128 codes against 72.4 dB for the model). At ss_cold a 128-code record at the same numerics gave 67.3 dB with a flat in-band floor, against 73.9 dB for the model over the same record (`make spectrum-accurate`, model figures from `make spectrum-model`). With 1 mOhm in place of the benches' 10 Ohm vdda feed the same record gave 77.0 dB, and with the 10 Ohm feed it gave 67.4 dB with gear integration, so at the slow corner the floor comes in through vdda and is the circuit's, not the simulator's. The vddd feed drives no device in these whole-circuit runs, because the controller's outputs take their high level from the vddd parameter. The SNDR of the specification therefore assumes a stiff vdda (see Integration). With the benches' 10 Ohm feed and no decoupling, the transistor spectrum at ss_cold is 67 dB, just above the 66 dB of the specification.

![Transistor records](img/volcas_spectrum_records.png)

### SNDR against input level

![SNDR against input level](img/volcas_sndr_level.png)

The model's SNDR rises by 1 dB for each dB of input up to about -0.5 dBFS at every corner and falls 3 dB below that trend at -0.30 dBFS (ss_cold), -0.27 dBFS (tt) and -0.26 dBFS (ff_hot), where the shaped noise and the fs/2 alternation on top of the tone reach the end of the code range. At 0 dBFS it gives 56 to 59 dB. The peaks are 79.9, 79.5 and 78.7 dB (`make plots`, model, noise on, seed 1, 4096 points, parameters from the model bench at each corner). The -1 dBFS tone of the SNDR row sits 0.7 dB below the break.

### DAC matching

The top three bits are seven equal 16-unit elements picked by data-weighted averaging, so their mismatch is shaped out of band. The kit's combined models, which the sign-off benches simulate, draw 0.22 % for each MIM instance. The model card gives 1.4 % for a 2 µm × 2 µm unit, and over 128 draws of that larger spread on every CDAC capacitor half the model at tt gave 73.7 dB at worst and 77.1 dB median, none under 66 dB (`make spectrum-model`, which runs the card spread).

![Card-spread SNDR](img/volcas_card_spread.png)

## Layout

The integrator is drawn by layout/volcas_integrator.tcl with the kit's Magic device generators, 206 µm wide and 390 µm tall. From top to bottom it holds the capacitor row, the plate row, one row for each buffer, four rows of logic and the vtcm reservoir.

- Each 1 pF capacitor is two 15.65 µm MIM units, placed co1 ce1 co2 ce2 | ce2 co2 ce1 co1 so the row is mirrored about its centre. The capm plate is the far plate.
- The plate row holds the stack switches, the input choppers and the clamps. Each capacitor's far-plate devices sit together, the p side left of the fp and fn clamps and the n side mirrored right of them, and each far plate comes down on its own spine, all four drawn to one length.
- Each buffer row holds the near write switches, the followers as a dummy, a b b a and a dummy, each unit in its own guard ring with its well on its source, and the current-source units interleaved between the bias switches.

Every femtofarad on a far plate turns the common-mode step of a swap into an error, so the far plates of a stacked pair carry the same load (18.1 fF to vss on all four, extracted). Each follower gate couples equally to the two chopper enables, or the chopping would leave an offset.

![volcas_integrator layout](img/volcas_integrator_layout.png)

## Integration

Decimation. The code is the input plus second-order shaped quantisation noise and an alternation at fs/2 of 11 to 12 LSB from peak to peak. An average of 8 codes (a sinc filter to 250 kS/s) already removes the alternation and leaves 0.207 LSB rms error on a -1 dBFS sine (function_tt row of the CI run in Results). For the full 66 dB over 125 kHz use a second- or third-order sinc or a half-band chain down to 250 kS/s. The first valid code after a wake-up is a good sample, so a burst can start with it.

Input drive. Each input pin charges the bottom plates of its CDAC side, 256 units of 9.5 fF or about 2.4 pF, through the bootstrapped switch in half cycles 1 and 2, which is 41.7 ns. The figures were made with 1 kΩ per pin; a stiffer driver only helps. Keep the input common mode at 0.75 V ± 50 mV, because the top-plate common mode follows it and the followers' headroom at 1.71 V and -40 °C depends on it.

Reference. vref supplies the DAC's bottom-plate charge, 7.9 µA on average at 1.5 V (11.8 µW). Decouple it with 100 nF at the pin, as the benches do, and keep its source impedance at 10 Ω or below at 2 MHz.

Supplies. The macro has no decoupling of its own. The benches feed vdda and vddd through 10 Ω each, and the current into vdda has spikes near 1 mA at the clock edges. In the whole-circuit runs only the vdda feed carries current, because the controller's outputs take their high level from the vddd parameter. At the slow corner and -40 °C that ripple puts a flat floor into the band (67.3 dB over a 128-code transistor record, against 77.0 dB with a stiff supply), so vdda must be decoupled on chip right at the pin. The amount that is enough has not been simulated yet. vddd carries only the controller and can share the chip's digital supply at the same level.

Power-down. Raise pd between bursts. In power-down every plate and bias node is tied to a rail, the comparator clock is held in reset and ibias is pulled to vdda, so the bias source must be one whose current stops when its output reaches vdda, such as a PMOS mirror on vdda. A source on a higher supply keeps driving its 10 µA into vdda in power-down. The current from vdda, ibias and vref is at most 0.23 µA at ff_hot (pd_current row), and the clock may keep running. A wake-up takes 1.83 µs at most to the first valid code.

Power-up. Hold pd high or rst_n low until vdda and vddd are within 1.71 to 1.89 V and vref has settled at its pin. valid watches neither, so conversions started earlier come out wrong with valid high.

Chip simulation. model/volcas_model.sv with rtl/volcas_ctrl.sv is the real-number model of the whole converter, with the macro's pins (analog pins as real ports in volts, ibias in amperes). It reads a parameter file written by the model bench at the corner (`signoff sim signoff/volcas.toml model --corner tt` leaves model_params.txt in its run folder). Plusargs: `+model_params=FILE`, `+model_noise=0` to turn every noise source off, and `+model_seed=N`. The model samples vinp and vinn on the falling clock edge that ends half 3, as the circuit does, so a testbench must change them between clock edges, never in the time step of an edge. It runs in Icarus (`iverilog -g2012`) and in Verilator 5.046 (`verilator --timing` with model/volcas_model.vlt), and both give the same codes for one seed. Its equations are in Real-number model of the loop, sections Loop equations and Where the model samples.
