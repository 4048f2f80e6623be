Design review
=============

Before any circuit was drawn, the plan was read against the specification by reviewers who had no part in it, each looking for one kind of failure (ordinary operation, limits and mode changes, budgets). They worked concrete cases by hand, without circuit simulation. A second reading of the plan added two more cases. The table keeps every case that held for the plan, what was changed, and the bench or run that covers it now. Severity is what the case would have cost the converter if left in.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - BF1 compared the floating far plate fp with the bare top plate tn. A stacked capacitor is written at the follower output level and drops by \|Vgs\| when it is stacked, so its far-plate parasitic (about 10 fF) pushes 8 to 22 mV onto fp and nothing onto tn. The follower enable kick adds to it. The 16-code mean moved by 1.2 to 3.5 LSB, so dc_mean, function and agreement failed at every corner.
     - serious
     - The chop phase mirrors the whole network between the two stacks, so integrator 1 sits on tp in odd frames and on tn in even ones. Every fixed charge on a stacked plate then changes sign from frame to frame and lands at fs/2. All four capacitors are 1 pF, so the two integrators' errors also cancel within a frame. Capacitors are reset to vtcm.
     - The stack bench (own row stack_mean, at every corner) and the agreement bench's whole-circuit run at vdiff 0.3 V (dc_mean, every corner). In the schematic sign-off run the stack mean was 0.24 to 0.29 mV over the three corners and dc_mean -0.04 to 0.03 LSB.
   * - The comparator evaluated whenever the clock was low, including the integration halves 21 and 23. A regenerated StrongARM leaves about 2 fC on its inputs with the sign of the last decision, which BF1 copies unshaped (about 50 dB SNDR).
     - serious
     - clkc evaluates only in the low halves 5 to 19 and holds the comparator in reset otherwise.
     - The clkc check of the controller testbench, which fails on any half cycle in which clkc is low outside halves 5 to 19, and the sine bench (function_tt). The testbench reports no failure, and the sine bench gives 0.19 LSB rms at tt (schematic).
   * - Every integrator switch moved on the first edge of the frame with no order. A stack switch closing 50 ps before the write switch opens puts about 7 fC on fp, and a follower bias turned off before the swap leaves its gate charge on the new capacitor. Either is about 2 LSB, with a sign that moves with corner.
     - serious
     - The follower bias turns on in half 19 with the gates parked on vtcm, the inputs and outputs connect in halves 21 to 23, and at the frame start the write switches open first, then the inputs, then the bias, each at least 1 ns apart inside volcas_integrator. The swap waits for half 2, while smp_top holds the top plates.
     - The skewed stack bench, with int_en and int_ph moved by -200 and +200 ps over 8 frames (own row stack_skew, at ss_cold and ff_hot). The skew moved the per-frame error by at most 0.008 mV (schematic).
   * - Sampling began on the same edge that ended the integrator write. The break-before-make delays inside the integrator do not hold back the CDAC, so a 40 kHz full-scale tone moving the top plates by up to 12 LSB between frames could leak about 1 LSB of unshaped error into v1 through the still-connected followers.
     - serious
     - smp_top and smp_in rise in half 1, one half after int_en falls, and the capacitor swap moves to half 2. The tracking window shrinks from 62.5 to 41.7 ns, which the CDAC bench shows is enough (0.15 mV tracking error at tt).
     - The frame check of the controller testbench and the sine bench (function_tt).
   * - The noise budget's own lines added to 69.5 dB, so the 72 dB stretch row was out of reach on paper, and the model had no buffer or kT/C noise.
     - minor
     - Integration capacitors of 1 pF, comparator noise at most 0.2 LSB at the top plates, distortion at most -78 dBc, for 72 dB. The model carries BF1 noise and both kT/C terms from .noise, labelled as estimates.
     - The model bench, which is not built yet and is listed as pending.
   * - About 60 kit flip-flops at 24 MHz cost 1.1 uW each in clock energy, so the controller takes 90 to 110 uW.
     - minor
     - The controller is budgeted at 110 uW, and the other lines were recomputed (225 uW in all).
     - The power bench, which prints the vddd power apart from the analog pins.
   * - A power bench with the controller as kit-cell transistors inside the whole circuit would take 10 to 20 minutes for one run.
     - minor
     - The power bench is a command bench: the whole circuit with the RTL controller gives the analog pins, and the controller alone as kit cells with its pin loads gives vddd.
     - The CPU time of one power run at tt, in the README.
   * - The power bench leaves out the controller's clock tree, hold buffers and wiring, which appear only after placement and routing. A macro drawing 320 uW could print about 280 uW.
     - minor
     - Not fixed yet. The controller flow is not built, so the power bench still uses the synthesised netlist with estimated pin loads. The case stays open on the pending list.
     - Pending (controller flow).
   * - The top-plate common mode follows the input common mode at k volts per volt. At ss and -40 C, 20 mV of input common mode below 0.75 V would break the follower headroom.
     - minor
     - The input common mode is specified as 0.75 V plus or minus 50 mV and carried in the headroom sum.
     - The crossing run of the wake bench at ss_cold with the input common mode at 0.70 and 0.80 V (crossing report): the 16-code mean error was -0.0375 LSB at both, and the least current-source drain-source voltage during the writes 725 mV.

Review of the first working circuit
-----------------------------------

The first working circuit was read as netlists and waveforms after a clean-clone sign-off run, with probe runs of the whole circuit at tt and ss_cold. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The buffer gain was 0.984 at ss_cold and 0.948 at ff_hot with nominal devices, so a mismatch draw of 2.5 sigma reached the 0.99 ceiling (0.9918 in one of 60 samples), and a renumbering of devices was enough to move a draw over it.
     - serious
     - The follower channel went from 0.45 to 0.5 um, which halves its corner spread through gds, the current source from four to five units (25 uA) to keep settling, and the far write switch from 24 to 8 um, whose signal-dependent charge added about 0.015 to the gain and split the four gains. The design note on the buffer gain ceiling has every attempt.
     - buffer_gain and buffer_gain_mismatch on the extracted integrator at every corner (in the clean-clone CI run of commit 71755b9, extracted integrator: 0.969 at every corner with nominal devices and 0.953 to 0.975 over the 60 samples, and 0.969 to 0.972 for the drawn core alone).
   * - The mirrored swap error is moved to fs/2, not removed. The codes alternated by 5 to 8 LSB peak to peak in the schematic runs, and part of it grows with the held voltage.
     - minor
     - Printed as half_rate_lsb by the wake and offset benches, with code_low and code_high. On the extracted integrator the far-plate wiring makes the alternation larger (-5.2 to -6.5 LSB over the nine wake runs of that CI run, against about -4 on the schematic; the codes stayed between 6 and 249 at vdiff -1.35 and +1.35 V). It is not reduced at its source in this layout; the README shows the code range that is left.
     - The wake bench at vdiff -1.35 and +1.35 V at every corner (code_low, code_high and the function row) and the codes that the agreement bench prints at 0.3 V. The far-plate wiring of the layout set most of the growth; matching it (design note on the integrator layout) brought the alternation back from about -7.5 to -5.2 to -6.5 LSB.
   * - The converter's untrimmed offset was never measured, because every whole-circuit run used nominal devices.
     - minor
     - The offset bench converts vdiff 0 V with mismatch and prints the 4-code mean after wake-up (an even count, so the fs/2 alternation cancels), held to 1 LSB by an own row.
     - Own row offset, 5 fixed-seed samples at tt (in that CI run: -0.25 to 0 LSB, mean -0.05 LSB).
   * - The supplies were ideal sources straight onto the macro's capacitors, so the vdda current alternated in sign from one time step to the next during sampling, about 150 uA either way at ss_cold. Averages were right, a plotted current was not.
     - minor
     - The benches feed vdda and vddd through 10 Ohm of pad, bond wire and rail, with the ammeter at the pin. In a 1.6 us cut of the wake run at tt the share of time steps where the current changed direction fell from 0.72 to 0.43 and the median step-to-step change from 36 to 3.6 uA, with the mean unchanged within 0.7 %.
     - Every bench through the shared sources (the power bench reads the same vdda current).
   * - The plan took the MIM unit's mismatch as 0.22 %, and the kit's model card gives 1.4 % for the 2 um x 2 um unit. DAC errors are not shaped, so about a third of parts would miss 66 dB.
     - serious
     - The top three bits are now seven equal elements of 16 units a half, chosen by data-weighted averaging in the controller, so their mismatch is shaped by (1 - z^-1). A numpy estimate of an ideal loop gave 73.2 dB for the worst of 40 draws under the model card's mismatch, against 58.2 dB for the binary array (design note on CDAC matching).
     - Own rows dac_weight_error and dac_sndr_estimate, 8 fixed-seed samples at tt and ss_cold (in that CI run, schematic: largest weight error 0.073 LSB, estimate 78.5 dB worst), then the model's own SNDR row under mismatch.

Review of the rotated DAC elements
----------------------------------

The element rotation was read against the specification by a reviewer who had no part in it and got only the specification and a description of the change, while the controller was being written. The reviewer worked the eight decision paths of the top three bits, the pointer over several conversions, power-down and reset in mid-conversion, full scale and the loop's noise budget by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - If the element lines were decoded from a pointer that moves when u is known, the held DAC state would change under the residue while the buffers copy it (p = 0 and u = 6 moves elements 5 and 6 by 32 units each in opposite directions), and the shaping would be lost.
     - serious
     - Each element line is registered when its decision is taken, and the pointer advances only at the code register (h20), after every element has moved. The plate state then holds until the next reset.
     - The controller testbench checks that the raised elements run on from a modelled pointer and that the n side mirrors every element.
   * - Each element's error comes from four independent halves (vref and vss halves on both sides), so a model with one weight per element would read about 6 dB optimistic.
     - serious
     - The weight bench measures each element as raised and as lowered on both sides, and the estimate uses those steps. The real-number model must do the same.
     - The dac_weights bench, and the model's mismatch row when it is built.
   * - The change text gave the dummy as one unit per half, which would double the last step.
     - minor
     - The dummy stays a one-unit capacitor of which only the p-side half moves, half an LSB, as before.
     - The cdac bench (half_step_mv) and the controller testbench.
   * - The port count was ambiguous.
     - minor
     - Twelve lines a direction and side: elements 11 to 5, capacitors 4 to 1 and the dummy 0.
     - The netlists of volcas_core and volcas.
   * - The specification asks for a binary-weighted CDAC, and the array is now segmented.
     - minor
     - Each decision still moves 64, 32 and 16 units (as four, two and one elements), so the DAC is binary-weighted in what every decision does. Only the choice of which units carry a weight moves.
     - This table.

The reviewer found the sequence, the shaping with separate halves, the pointer arithmetic, the power-down and reset cases and the sampling unchanged, and estimated a DWA tone near 0.76 of full scale at about fs/28 and -74 dBFS. The follower change of this round kept the circuit and changed three sizes, so it was not sent for review.

Review of the model's structure
-------------------------------

Before the real-number model was built, its plan (the loop equations, the parameters and where they come from) was read against the specification by a reviewer who had no part in it and got only those two documents. The reviewer worked the loop by hand and found the update order right: with ideal parameters it gives the noise transfer (1 - z^-1)^2 and the SAR's own code.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The input gain was worded as the sum of every half's step over the reference. Read as both sides over one reference, it is twice the top-plate gain, so the model would reach full scale at half the input and clip a -1 dBFS tone, which a 16-code mean at 0.3 V cannot see. One gain for both sides also drops the term that unequal sides leave at the common mode.
     - serious
     - Each side now has its own gain, the sum of that side's steps over 1.5 V, and the sample is the difference of the two sides' moves plus the vref halves' share. The model computes both from the measured steps.
     - The model tests (the ideal loop's 16-code mean at +0.3 and -0.3 V, and its SNDR with the tone at -1.00 dBFS), and the model bench's signal_dbfs at every corner.
   * - The gains, transfers and offsets could be read from one operating point, where w / x is not the slope.
     - serious
     - Each gain and transfer is the slope between two frames of the same phase whose states lie tens of mV apart (the buffer deck's residue steps), and each offset is the intercept.
     - The tests of the parameter extraction.
   * - Gain and transfer might both count the charge that fp and fn share, and the plan named no parameter for the leak.
     - moderate
     - They are two events. The gain holds the charge shared when the followers connect to the stacked plates, and the transfer holds the leak and the charge shared when the written capacitor is stacked in the next frame. The model description says so.
     - The buffer deck's loop gains and stack transfers, which the model bench prints.
   * - The 16-code mean of the agreement row telescopes, so it hardly sees a wrong gain or comparator offset.
     - serious
     - The agreement bench also prints how many of the 16 codes differ by more than 1 LSB, with its own stretch row, and the spectrum records compare the model's in-band SNDR with the transistors'.
     - Row agree_codes, and the spectrum report.
   * - The comparator offset was added with the wrong sign for a trip point.
     - minor
     - The decision is now (input - v_os > 0), with v_os the input at which it turns.
     - The model source and the parameter extraction tests.
   * - A residue recomputed only on DAC changes would decide on the previous sample, and a write read at the start of the window would hide a change during it.
     - moderate
     - The residue is a function of the sample and the controller's bits at every instant, and the write takes the stacked sums when the write switches open.
     - The model tests (ideal loop).
   * - Buffer noise integrated from 1 Hz would count the followers' flicker noise in band, although the chopping moves it and the offset to fs/2. Comparator noise should be integrated over the integration window, and the sampled noise should come from .noise.
     - moderate
     - The buffer noise is the thermal part above the frame rate, and the chopped offset and flicker are in the per-phase offsets. The comparator and sampling noise are .noise estimates, each labelled with its method.
     - The model bench's printed parameters.
   * - The reset could lose a refill if it were evaluated after a write on the same edge.
     - minor
     - Reset and power-down are level-sensitive, and no write or swap happens while either is high. The controller never raises int_en in the reset state.
     - The model tests and the agreement bench's wake-up.

Faults found while building the model and the spectrum records
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - One 256-code transistor record at tt gave 70.5 dB in band, which read as an unshaped floor 7 to 12 dB above the ideal loop. Controlled 128-code records at tt gave 65.4 dB for the circuit as it was, with a flat floor of -72 to -76 dBc over the band, and 77.1 dB with ideal supplies in place of the 10 Ohm feed.
     - serious
     - At tt trtol 1 and reltol 1e-4 with nothing else changed gave 77.2 dB (bins -81 to -100 dBc) for that one record, which was first read as a floor of the simulator's. At ss_cold the floor stays at those numerics and with gear integration and goes with a stiff vdda feed, so it is the circuit's (last rows). While the supply was the suspect, volcas_decap (about 450 pF of gate oxide on vdda) went into the macro; at the usual numerics it brought the record to 68.0 dB, and it is not needed for the floor. One record is a weak figure on its own: the ideal loop gives 70.3 to 84.4 dB over 24 wake-up instants of the same 256-code record (design note on the in-band floor). The 256-code records at reltol 1e-4 (about 6 hours of CPU each) are not run; a 128-code record at ss_cold was run instead.
     - `make floor` and `make spectrum`, whose report is doc/spectrum.md.
   * - The first model read a write gain for each chop phase from two frames of the four-frame buffer deck (0.90 and 0.95 for BF1), and its 16-code mean at 0.3 V came out 0.29 LSB low where the transistors are 0.025 LSB high, which would have failed the agreement row. The four frames could not tell the residue's share of the stacked states from the swap charge.
     - serious
     - An eight-frame integrator deck with a zero-residue frame in each phase, and least-squares fits of the stacking and the writes with the residue as its own term. The model's mean then matched the transistors' at tt and ss_cold (0.025 LSB each).
     - The agreement row at every corner, and the fit residuals that the model bench prints.
   * - Without a write offset for each chop phase, the model's codes alternated half as much as the transistors' (half_rate_lsb -2.6 against -5.5 at tt).
     - moderate
     - The write offsets c1 and c2 for each phase are taken from the same fit.
     - The agreement bench's codes, printed beside the transistors'.
   * - The comparator's first decision after the operating point came out wrong at ff_hot, so the trip-point search stopped with an error.
     - minor
     - Two evaluations at the ramp's first input come before the recorded ones.
     - The model bench at ff_hot.
   * - In one mismatch sample at ff_hot the comparator's trip point lay beyond -48 mV, outside the first search window (it was -49.1 mV).
     - minor
     - The coarse search spans 200 mV either way. The offset sits inside the loop and is shaped, so the sample still gave 76.9 dB.
     - Row sndr_mismatch.
   * - A pd pulse that spans exactly one rising clock edge could leave a runt pulse on valid: valid_q was cleared on the same edge as the synchroniser's mask came back to zero (8 ns pulse across an edge, one-cycle pulse in half 9; controller bench around the model).
     - moderate
     - valid is masked by one register, pd_seen, that is set by pd at any edge and falls only once valid_q is low, so the two inputs never move on one edge (design note on valid after a short pd pulse).
     - `make test-rtl`, row logic_bench.
   * - A sine of 1.25 times full scale drove the model's codes to the wrong rail after each overload (code 0 at +137 to +154 LSB), because the integrators kept adding the large residue of a pinned SAR.
     - serious
     - A frame whose code is at the same rail as the last one skips its write and the next frame its swap, so the integrators hold their states through an overload (design note on the overload hold). Holding on every full-scale code moved the model's break from about -0.3 to -0.55 dBFS, because the fs/2 alternation reaches a rail every other frame near full scale, so the hold waits for the second code in a row. In range nothing changes.
     - `make test-rtl`, row logic_bench; the datasheet's SNDR against input level.
   * - With its clock tree and routed wiring the controller draws 82.8 uW at tt, not 45.4 uW as the synthesised netlist gave, and the plan's gated clocks for the registers that load once a frame would save about 14 uW (OpenSTA's estimate).
     - minor
     - Not gated: a gate brings a clock-gating check, a second tree branch and a kit cell in every simulation of the RTL, for 7 % of the macro's power, which is 205.0 uW against the 250 uW stretch row (design note on clock gating of the controller).
     - Rows active_power and active_power_stretch, power bench with the routed controller.
   * - A 128-code transistor record at ss_cold with trtol 1 and reltol 1e-4 gave 67.3 dB in band with a flat floor of -74 to -81 dBc, against 77.8 dB for the model over the same record; at tt the same numerics had removed the floor.
     - serious
     - Not mended yet. With 1 mOhm in place of the 10 Ohm supply feeds the same ss_cold record gave 77.0 dB against 77.8 dB for the model (only the vdda feed acts there, because the vddd feed drives no device in the whole-circuit decks), so the floor comes in through the supply and depends on the supply impedance that the chip gives. The datasheet asks for decoupling next to vdda. The amount needed, and a supply term in the model, are the next steps (design note on the in-band floor). The SNDR rows are the model's and do not see it.
     - `make spectrum-accurate`; the pending list's spectrum agreement.

Review of the converter signed off
----------------------------------

The signed-off converter was read again after a clean-clone CI run, with its model, the parameter decks, the supply feeds of the benches, the FFT script and the datasheet, and controlled 128-code transistor records at ss_cold, tt and ff_hot with one change each. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The model bench set its input at each clock toggle to the value of the next edge, and the model read it at the fall of smp_top in the same time step, so the model sampled half a clock (20.8 ns) after the circuit. On the spectrum records the model's figure moved by up to 6 dB when this was corrected.
     - serious
     - The bench's clock edges sit at fixed times, and the input moves a quarter clock after each edge to its value at the next one, so it has settled when the model samples on the falling edge that ends half 3 (design note on the model bench's sampling instant). Model bench at tt, ss_cold and ff_hot: 78.66, 79.67 and 77.89 dB against 78.99, 78.90 and 77.18 dB before.
     - tests/scripts/test_model_sampling.py, which compares every sample the model logs with the input at its edge and fails for an input that moves on the edge, for sampling on the fall of smp_in and on the rise of smp_top.
   * - The circuit's sample equals the source 3.6 to 5.1 ns before smp_top falls (tt 4.30, ss_cold 5.09, ff_hot 3.56 ns), because the bottom plates track through the 1 kOhm source and the switches. The model takes the input at the edge.
     - minor
     - Not modelled. On the records' tones the lag is at most 1 mV at the top plate.
     - The sampling-instant deck outside CI (`signoff sim benches/sampling.toml sampling_instant`), with its script test.
   * - The integrator frames deck raised int_ph during reset and swapped from 1 to 0, released int_rst half a cycle late and wrote the integrators during reset. The controller clears int_ph in reset and its first swap goes from 0 to 1, so q_reset was measured for the wrong swap (+1.84 and -1.91 mV at tt, against -4.04 and +4.04 mV in the controller's order).
     - moderate
     - The deck follows the controller's sequence and prints each frame's int_ph, and the fit reads the phase from that column and refuses a first frame with int_ph low or frames that do not alternate (design note on the reset swap order).
     - tests/scripts/test_integrator_frames.py, which runs the deck's control sources in ngspice and the RTL in Icarus and compares six controls in every half cycle.
   * - sigma_ktc was the noise of one tracking top plate, which also holds noise that moves the top and bottom plates together and is not kept when the sample is taken (52.3 uV at tt).
     - minor
     - sigma_ktc is now the .noise of the frozen charge, the top plate minus the bottom plates weighted by their DAC steps over vref (39.4 uV at tt). The old figure is printed beside it as ktc_tracking_top_uv and is an upper bound. Both are estimates from .noise.
     - The model parameter tests, with the noise spectra of two known cases.
   * - The model bench computed the residuals of its integrator fits and the settling of the DAC deck but printed neither, so a fit that leaves millivolts or a step read before it settles would pass unseen.
     - minor
     - The model bench prints fit_residual_stack1_mv, fit_residual_stack2_mv, fit_residual_write1_mv, fit_residual_write2_mv and dac_settle_uv at every corner (tt: 0.108, 0.269, 0.285 and 0.048 mV, and 0.74 uV). A missing or unreadable settle line fails the bench.
     - The model bench tests and the parameter tests with a garbled and a missing settle line.
   * - Under Verilator 5.046 the model with noise on gave the same codes for every seed. Verilator takes the seed argument of $dist_normal as written and never read, so it made the four seed variables local to each process and reset them to zero on every event, and every draw was one fixed offset.
     - moderate
     - The model draws from generators of its own, one xorshift64* state a source with a Box-Muller transform, seeded at the first draw from model_seed and the source index (design note on the model's noise seed). Over seeds 1 to 8 at tt the model gives 78.64 dB on average, as the old generator did in Icarus (78.60 dB).
     - `make test-model-portable` in `make test`, which runs the model bench in Icarus and in Verilator over 256 codes with noise off and at two seeds and fails on any code that differs, and tests/scripts/test_model_noise.py.
   * - scripts/fft.py with --coherent read the first 100 codes of a 256-code record, 1.95 periods of the tone, and printed 22.45 dB with the tone in bin 2, the leakage of a tone off its bin counted as noise.
     - minor
     - A coherent record is refused when one real tone off its bin by up to half a bin explains more than 90 % of what would be counted as in-band noise. The script fits the tone's offset to the band's DFT and names it in the error. A smaller leak cannot be told from the noise of one record (over 64 white-noise records of 128 codes, the fit explained at most 61 %).
     - tests/scripts/test_fft.py: a shaped record of 1.95 periods (tests/cases/fft/partial_periods.txt) is refused with its offset of -0.047 bins, tones 0.02 and 0.2 bins off either side are refused, and shaped records of whole periods at 24 phases and white-noise records are read.
   * - The documents called the in-band floor the simulator's. At ss_cold the 128-code record with the 10 Ohm feeds gave 67.7 dB at the usual numerics, 67.3 dB at trtol 1 with reltol 1e-4 and 67.4 dB with gear integration, against 77.0 dB with 1 mOhm in place of the vdda feed, so the floor is the circuit's. The 1 mOhm run changed the vdda feed only, because the whole-circuit decks take the bridges' high level from the vddd parameter and the vddd feed drives no device.
     - moderate
     - The model description, the floor note, the datasheet and this table say that the floor comes in through vdda and name the feed that was changed. The floor itself is not mended here. It stays on the pending list as the spectrum agreement.
     - The design note on the in-band floor, the pending row spectrum-agreement.
   * - The datasheet gave a tracking window of 62.5 ns (41.7 ns in the RTL, half cycles 1 and 2), a wake-up of 1.82 to 1.83 us (1.79 to 1.83 us with the synchroniser's wait), a sine error of 0.19 LSB (0.207 LSB in the CI run) and an fs/2 alternation of plus and minus 5 LSB (11 to 12 LSB from peak to peak).
     - minor
     - The datasheet gives the RTL's and the CI run's figures.
     - The datasheet's results table, generated from the CI run.
   * - One 128- or 256-code record places the loop's SNDR only roughly. The ideal loop spreads from 70.1 to 84.1 dB over 24 wake-up instants of the 256-code record, and after the sampling and reset-order corrections the model's figure on single records moved by up to 11 dB with parameters that changed by millivolts. A 2 dB agreement on one record is not a test, and the agreement row's 16-code mean cannot see a model that is 10 dB optimistic.
     - serious
     - Not mended here. The spectrum agreement needs the in-band noise averaged over several records or a replay of one record, and a short CI row on the floor's path once it is traced. It stays on the pending list.
     - The pending row spectrum-agreement.
   * - CI took 257 CPU-minutes in an earlier closing note, which is over 120 minutes of wall time on a 2-core machine of that speed.
     - serious
     - dc_mean and wakeup are read from the agreement run, so the wake bench runs only at plus and minus 1.35 V; whole-circuit decks stop just after their last code; each noise source alone runs only at the nominal corners; model records run on the Verilator build. The clean-clone CI job of c350f1a took 14,048 s of user CPU and 37 min 2 s against 16,776 s and 43 min 33 s for 5fa5fa2 on the same machine, 0.84 of it, short of the 0.75 aimed at. The rest is set by the rows' record lengths and the whole-circuit numerics, which were kept. It stays on the pending list.
     - The design note on whole-circuit run time and the pending row ci-time.
   * - Buffer settling missed 100 uV at 85 C crossings (141.1 uV worst), met at ff_hot.
     - serious
     - Six source units (30 uA) per follower: 77.4 uV worst, 10.5 uW more at tt.
     - buffer_settle; the settle bench in make crossings.
   * - The datasheet omitted the settling step's size and node, that the bias source must stop at vdda in power-down, and a power-up sequence.
     - minor
     - The datasheet states all three.
     - Datasheet, Results and Integration.
