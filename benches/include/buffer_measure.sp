* Buffer gain measurement shared by the buffer decks. The deck names the integrator xdut,
* its bias nodes vbp and vtcm, and sets the csparams h, framec, t0c and half.

* reltol 1e-4 moved the gain by 2e-4 against 1e-5 (tt, extracted integrator) and halves the
* run time, which the 63 runs of the mismatch row need. The deck stops after the fourth frame,
* the last that the gains read. A 5 ns largest step moved the gain by 1e-3 at the ss 1.71 V 85 C
* crossing against a 0.2 ns reltol 1e-5 run (1.5e-4 at 1 ns), so the step stays at 1 ns
* (design note on whole-circuit run time).
.options reltol=1e-4
* KLU runs the block bench 12 to 21 % faster than the default solver, with the same figures
* (design note on whole-circuit run time)
.option klu
.control
save v(xdut.wfo_b) v(xdut.wno_b) v(xdut.ine) v(xdut.bias_off)
save v(vbp) v(xdut.out_a1) v(xdut.out_b1) v(xdut.out_a2) v(xdut.out_b2)
save v(tp) v(tn) v(fp) v(fn) v(xdut.co1_f) v(xdut.co1_n) v(xdut.ce1_f) v(xdut.ce1_n) v(xdut.co2_f) v(xdut.co2_n) v(xdut.ce2_f) v(xdut.ce2_n)
let tstop = t0c + 4*framec + 15n
tran 0.1n $&tstop 0 1n

* break before make at the end of the second frame, controls at half swing
let ts = t0c + 2*framec - 1n
meas tran t_far when v(xdut.wfo_b)=$&half rise=1 td=$&ts > /dev/null
meas tran t_near when v(xdut.wno_b)=$&half rise=1 td=$&ts > /dev/null
meas tran t_inputs when v(xdut.ine)=$&half fall=1 td=$&ts > /dev/null
meas tran t_bias when v(xdut.bias_off)=$&half rise=1 td=$&ts > /dev/null
let gap_near = 1e9 * (t_near - t_far)
let gap_inputs = 1e9 * (t_inputs - t_near)
let gap_bias = 1e9 * (t_bias - t_inputs)
let gap_min = min(gap_near, min(gap_inputs, gap_bias))
echo "far_to_near_ns = $&gap_near"
echo "near_to_inputs_ns = $&gap_inputs"
echo "inputs_to_bias_ns = $&gap_bias"
echo "break_before_make_ns = $&gap_min"

* vbp and the follower outputs while the bias turns on in the second frame
let t19 = t0c + 1*framec + 19*h
let t21 = t0c + 1*framec + 21*h
let tb = t19 - 1n
let ta = t21 - 0.3n
let tc = t21 - 5.3n
meas tran vbp_before find v(vbp) at=$&tb > /dev/null
meas tran vbp_h21 find v(vbp) at=$&ta > /dev/null
meas tran vbp_high max v(vbp) from=$&t19 to=$&t21 > /dev/null
meas tran vbp_low min v(vbp) from=$&t19 to=$&t21 > /dev/null
let vbp_peak = 1e3 * max(vbp_high - vbp_before, vbp_before - vbp_low)
let vbp_h21_error = 1e3 * (vbp_h21 - vbp_before)
let drift = 0
foreach follower a1 b1 a2 b2
  meas tran out_late find v(xdut.out_$follower) at=$&ta > /dev/null
  meas tran out_early find v(xdut.out_$follower) at=$&tc > /dev/null
  let change = 1e3 * abs(out_late - out_early)
  if change > drift
    let drift = change
  end
end
meas tran out_level find v(xdut.out_a1) at=$&ta > /dev/null
echo "vbp_v = $&vbp_before"
echo "vbp_peak_mv = $&vbp_peak"
echo "vbp_h21_error_mv = $&vbp_h21_error"
echo "out_level_v = $&out_level"
echo "out_last_5ns_mv = $&drift"

* Per frame k: the inputs just before the followers connect, the inputs at the end of the write,
* and the written states after the write switches open. Odd k has int_ph high, so the followers
* read the other plates and write the other capacitors.
foreach k 0 1 2 3
  let tin = t0c + $k*framec + 21*h - 0.3n
  let tw = t0c + ($k + 1)*framec + 12n
  let tlate = t0c + ($k + 1)*framec - 0.5n
  foreach node tp tn fp fn
    meas tran late_$node$k find v($node) at=$&tlate > /dev/null
    meas tran $node$k find v($node) at=$&tin > /dev/null
  end
  foreach plate co1_f co1_n ce1_f ce1_n co2_f co2_n ce2_f ce2_n
    meas tran $plate$k find v(xdut.$plate) at=$&tw > /dev/null
  end
  let r$k = tp$k - tn$k
  let in2_$k = fp$k - fn$k
  let b2_$k = late_fp$k - late_fn$k
  let odd = $k - 2*floor($k/2)
  if odd > 0.5
    let in1_$k = tp$k - fn$k
    let b1_$k = late_tp$k - late_fn$k
    let w1_$k = co1_f$k - co1_n$k
    let w2_$k = co2_n$k - co2_f$k
  else
    let in1_$k = fp$k - tn$k
    let b1_$k = late_fp$k - late_tn$k
    let w1_$k = ce1_n$k - ce1_f$k
    let w2_$k = ce2_f$k - ce2_n$k
  end
  let v1seen$k = in1_$k - r$k
  let v2seen$k = in2_$k - in1_$k
end

* Buffer gains use the input seen by the followers during the write, and loop gains the stacked
* sum just before the followers connect, which also carries the charge they share with fp and fn.
* Frames of the same phase are differenced, so the chopped offset cancels.
let g1odd = (w1_2 - w1_0) / (b1_2 - b1_0)
let g1even = (w1_3 - w1_1) / (b1_3 - b1_1)
let g2odd = (w2_2 - w2_0) / (b2_2 - b2_0)
let g2even = (w2_3 - w2_1) / (b2_3 - b2_1)
let l1odd = (w1_2 - w1_0) / (in1_2 - in1_0)
let l1even = (w1_3 - w1_1) / (in1_3 - in1_1)
let l2odd = (w2_2 - w2_0) / (in2_2 - in2_0)
let l2even = (w2_3 - w2_1) / (in2_3 - in2_1)
let gain = g1odd
foreach other g1even g2odd g2even
  if abs($other - 0.96) > abs(gain - 0.96)
    let gain = $other
  end
end

* stacking transfer, state written in frames 1 and 3 to the state seen in the next frame
let s1 = (v1seen3 - v1seen1) / (w1_2 - w1_0)
let s2 = (v2seen3 - v2seen1) / (w2_2 - w2_0)

echo "frame  r  in1  in2  v1_written  v2_written  v1_seen  v2_seen (mV)"
foreach k 0 1 2 3
  let frame_number = $k + 1
  let x0 = 1000 * r$k
  let x1 = 1000 * in1_$k
  let x2 = 1000 * in2_$k
  let x3 = 1000 * w1_$k
  let x4 = 1000 * w2_$k
  let x5 = 1000 * v1seen$k
  let x6 = 1000 * v2seen$k
  echo "$&frame_number  $&x0  $&x1  $&x2  $&x3  $&x4  $&x5  $&x6"
end
echo "gain = $&gain"
echo "gain_bf1_odd = $&g1odd"
echo "gain_bf1_even = $&g1even"
echo "gain_bf2_odd = $&g2odd"
echo "gain_bf2_even = $&g2even"
echo "loop_gain_bf1_odd = $&l1odd"
echo "loop_gain_bf1_even = $&l1even"
echo "loop_gain_bf2_odd = $&l2odd"
echo "loop_gain_bf2_even = $&l2even"
echo "stack_transfer_1 = $&s1"
echo "stack_transfer_2 = $&s2"
.endc
