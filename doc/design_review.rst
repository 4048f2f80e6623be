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
     - The stack bench (own row stack_mean, at every corner) and the wake bench at vdiff 0.3 V (dc_mean, every corner). In the schematic sign-off run the stack mean was 0.24 to 0.29 mV over the three corners and dc_mean -0.04 to 0.03 LSB.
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
     - The crossing run of the wake bench at ss_cold with the input common mode at 0.70 and 0.80 V, which has not been run yet.
