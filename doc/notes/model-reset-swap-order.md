# q_reset was measured for the swap the controller never makes

The integrator frames deck (benches/model/integrator_frames.sp) gives the model its stacking and write coefficients, and its first frame after the integrator reset gives q1_reset and q2_reset, the charge that the first swap leaves on a pair that was reset and not yet written. The deck held int_ph high through the reset and dropped it at half 2 of the first frame. The controller does the opposite: int_ph is cleared while the integrators are reset, and the first swap after the reset raises it (rtl/volcas_ctrl.sv, `int_ph <= ~int_ph` at the edge that ends half 1). The swap charge changes sign with the direction of the swap, so the model took the first frame's charge with the wrong sign. The deck also released int_rst half a cycle after the top plates and wrote the integrators during the reset, where the controller releases int_rst and smp_top on one edge and writes nothing before the first frame.

At tt the old deck gave q1_reset = +1.84 mV and q2_reset = -1.91 mV. The deck in the controller's order gives -4.04 mV and +4.04 mV (the model bench at tt before and after the change). The refill frames clear most of it before the first valid code, but with noise off the loop is deterministic, and the model's codes over a whole spectrum record moved by several dB with it (design note on the model bench's sampling instant).

## Fix

The deck now drives its controls as the controller does after the reset: int_rst and the top-plate hold end together, int_ph rises at half 2 of the first frame, and bias_en and int_en start with the first frame's write. The deck prints each frame's int_ph, and scripts/model_params.py fits the intercepts by that column and refuses a table whose first frame has int_ph low or whose frames do not alternate. tests/scripts/test_integrator_frames.py runs the deck's control sources in ngspice and the controller in Icarus and compares the six controls in every half cycle from four halves before the reset ends to the end of the eighth frame. A deck with int_ph starting high fails it in every half.
