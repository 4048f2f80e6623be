VOLCAS integrator buffer gain through the write path

.include $ROOT/benches/include/sources.sp

.param h = {tclk/2}
.param frame = {24*h}
.param t0 = {10*h}
.param edge = 100p
.csparam h = {h}
.param hc = {h}
.csparam framec = {frame}
.csparam t0c = {t0}
.csparam half = {vddd/2}

* residue drive steps per frame, applied after sampling
.param d1 = 38m
.param d2 = -76m
.param d3 = -38m
.param d4 = 114m
.param d5 = 0

* bias cell
xbias ibias vbp vtcm pd_a vdda vss volcas_bias

* top-plate stand-ins: array and attenuation capacitors, reset switch
.param base = 0.75
vdp dp_src 0 pwl(0 {base}
+ {t0+4*h} {base} {t0+4*h+edge} {base+d1/2}
+ {t0+frame+h} {base+d1/2} {t0+frame+h+edge} {base}
+ {t0+frame+4*h} {base} {t0+frame+4*h+edge} {base+d2/2}
+ {t0+2*frame+h} {base+d2/2} {t0+2*frame+h+edge} {base}
+ {t0+2*frame+4*h} {base} {t0+2*frame+4*h+edge} {base+d3/2}
+ {t0+3*frame+h} {base+d3/2} {t0+3*frame+h+edge} {base}
+ {t0+3*frame+4*h} {base} {t0+3*frame+4*h+edge} {base+d4/2}
+ {t0+4*frame+h} {base+d4/2} {t0+4*frame+h+edge} {base}
+ {t0+4*frame+4*h} {base} {t0+4*frame+4*h+edge} {base+d5/2})
vdn dn_src 0 pwl(0 {base}
+ {t0+4*h} {base} {t0+4*h+edge} {base-d1/2}
+ {t0+frame+h} {base-d1/2} {t0+frame+h+edge} {base}
+ {t0+frame+4*h} {base} {t0+frame+4*h+edge} {base-d2/2}
+ {t0+2*frame+h} {base-d2/2} {t0+2*frame+h+edge} {base}
+ {t0+2*frame+4*h} {base} {t0+2*frame+4*h+edge} {base-d3/2}
+ {t0+3*frame+h} {base-d3/2} {t0+3*frame+h+edge} {base}
+ {t0+3*frame+4*h} {base} {t0+3*frame+4*h+edge} {base-d4/2}
+ {t0+4*frame+h} {base-d4/2} {t0+4*frame+h+edge} {base}
+ {t0+4*frame+4*h} {base} {t0+4*frame+4*h+edge} {base-d5/2})
rdp dp_src dp 200
rdn dn_src dn 200
cdp dp tp 2.4p
cdn dn tn 2.4p
catp tp vss 2p
catn tn vss 2p
xrtp tp smp_top vtcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xrtn tn smp_top vtcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
* 1 GOhm only gives the top plates a DC path before the first reset
rltp tp vtcm 1g
rltn tn vtcm 1g

* comparator inputs
ccp fp vss 10f
ccn fn vss 10f

* controls, frame 1 starts at t0 with int_ph low
vsmp smp_top 0 pulse(0 {vddd} {t0+h-edge/2} {edge} {edge} {2*h-edge} {frame})
vbias bias_en 0 pulse(0 {vddd} {t0+19*h-frame-edge/2} {edge} {edge} {5*h-edge} {frame})
vinten int_en 0 pulse(0 {vddd} {t0+21*h-frame-edge/2} {edge} {edge} {3*h-edge} {frame})
vph int_ph 0 pulse({vddd} 0 {t0+2*h-edge/2} {edge} {edge} {frame-edge} {2*frame})
vrst int_rst 0 pwl(0 {vddd} {t0+h-edge/2} {vddd} {t0+h+edge/2} 0)
vpd pd_a 0 0

xdut tp tn fp fn vbp vtcm bias_en int_en int_ph int_rst pd_a vdda vss volcas_integrator

.options reltol=1e-5
.control
save v(xdut.wfo_b) v(xdut.wno_b) v(xdut.ine) v(xdut.bias_off)
save v(vbp) v(xdut.out_a1) v(xdut.out_b1) v(xdut.out_a2) v(xdut.out_b2)
save v(tp) v(tn) v(fp) v(fn) v(xdut.co1_f) v(xdut.co1_n) v(xdut.ce1_f) v(xdut.ce1_n) v(xdut.co2_f) v(xdut.co2_n) v(xdut.ce2_f) v(xdut.ce2_n)
let tstop = t0c + 5*framec + 15n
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

* inputs just before the followers connect, written states after the write switches open
let tin = t0c + 0*framec + 21*h - 0.3n
let tw = t0c + 1*framec + 12n
let tlate = t0c + 1*framec - 0.5n
meas tran tpw0 find v(tp) at=$&tlate > /dev/null
meas tran tnw0 find v(tn) at=$&tlate > /dev/null
meas tran fpw0 find v(fp) at=$&tlate > /dev/null
meas tran fnw0 find v(fn) at=$&tlate > /dev/null
meas tran tp0 find v(tp) at=$&tin > /dev/null
meas tran tn0 find v(tn) at=$&tin > /dev/null
meas tran fp0 find v(fp) at=$&tin > /dev/null
meas tran fn0 find v(fn) at=$&tin > /dev/null
meas tran co1f0 find v(xdut.co1_f) at=$&tw > /dev/null
meas tran co1n0 find v(xdut.co1_n) at=$&tw > /dev/null
meas tran ce1f0 find v(xdut.ce1_f) at=$&tw > /dev/null
meas tran ce1n0 find v(xdut.ce1_n) at=$&tw > /dev/null
meas tran co2f0 find v(xdut.co2_f) at=$&tw > /dev/null
meas tran co2n0 find v(xdut.co2_n) at=$&tw > /dev/null
meas tran ce2f0 find v(xdut.ce2_f) at=$&tw > /dev/null
meas tran ce2n0 find v(xdut.ce2_n) at=$&tw > /dev/null
let r0 = tp0 - tn0
let in2_0 = fp0 - fn0
let b2_0 = fpw0 - fnw0
let in1_0 = fp0 - tn0
let b1_0 = fpw0 - tnw0
let w1_0 = ce1n0 - ce1f0
let w2_0 = ce2f0 - ce2n0
let v1seen0 = in1_0 - r0
let v2seen0 = in2_0 - in1_0

let tin = t0c + 1*framec + 21*h - 0.3n
let tw = t0c + 2*framec + 12n
let tlate = t0c + 2*framec - 0.5n
meas tran tpw1 find v(tp) at=$&tlate > /dev/null
meas tran tnw1 find v(tn) at=$&tlate > /dev/null
meas tran fpw1 find v(fp) at=$&tlate > /dev/null
meas tran fnw1 find v(fn) at=$&tlate > /dev/null
meas tran tp1 find v(tp) at=$&tin > /dev/null
meas tran tn1 find v(tn) at=$&tin > /dev/null
meas tran fp1 find v(fp) at=$&tin > /dev/null
meas tran fn1 find v(fn) at=$&tin > /dev/null
meas tran co1f1 find v(xdut.co1_f) at=$&tw > /dev/null
meas tran co1n1 find v(xdut.co1_n) at=$&tw > /dev/null
meas tran ce1f1 find v(xdut.ce1_f) at=$&tw > /dev/null
meas tran ce1n1 find v(xdut.ce1_n) at=$&tw > /dev/null
meas tran co2f1 find v(xdut.co2_f) at=$&tw > /dev/null
meas tran co2n1 find v(xdut.co2_n) at=$&tw > /dev/null
meas tran ce2f1 find v(xdut.ce2_f) at=$&tw > /dev/null
meas tran ce2n1 find v(xdut.ce2_n) at=$&tw > /dev/null
let r1 = tp1 - tn1
let in2_1 = fp1 - fn1
let b2_1 = fpw1 - fnw1
let in1_1 = tp1 - fn1
let b1_1 = tpw1 - fnw1
let w1_1 = co1f1 - co1n1
let w2_1 = co2n1 - co2f1
let v1seen1 = in1_1 - r1
let v2seen1 = in2_1 - in1_1

let tin = t0c + 2*framec + 21*h - 0.3n
let tw = t0c + 3*framec + 12n
let tlate = t0c + 3*framec - 0.5n
meas tran tpw2 find v(tp) at=$&tlate > /dev/null
meas tran tnw2 find v(tn) at=$&tlate > /dev/null
meas tran fpw2 find v(fp) at=$&tlate > /dev/null
meas tran fnw2 find v(fn) at=$&tlate > /dev/null
meas tran tp2 find v(tp) at=$&tin > /dev/null
meas tran tn2 find v(tn) at=$&tin > /dev/null
meas tran fp2 find v(fp) at=$&tin > /dev/null
meas tran fn2 find v(fn) at=$&tin > /dev/null
meas tran co1f2 find v(xdut.co1_f) at=$&tw > /dev/null
meas tran co1n2 find v(xdut.co1_n) at=$&tw > /dev/null
meas tran ce1f2 find v(xdut.ce1_f) at=$&tw > /dev/null
meas tran ce1n2 find v(xdut.ce1_n) at=$&tw > /dev/null
meas tran co2f2 find v(xdut.co2_f) at=$&tw > /dev/null
meas tran co2n2 find v(xdut.co2_n) at=$&tw > /dev/null
meas tran ce2f2 find v(xdut.ce2_f) at=$&tw > /dev/null
meas tran ce2n2 find v(xdut.ce2_n) at=$&tw > /dev/null
let r2 = tp2 - tn2
let in2_2 = fp2 - fn2
let b2_2 = fpw2 - fnw2
let in1_2 = fp2 - tn2
let b1_2 = fpw2 - tnw2
let w1_2 = ce1n2 - ce1f2
let w2_2 = ce2f2 - ce2n2
let v1seen2 = in1_2 - r2
let v2seen2 = in2_2 - in1_2

let tin = t0c + 3*framec + 21*h - 0.3n
let tw = t0c + 4*framec + 12n
let tlate = t0c + 4*framec - 0.5n
meas tran tpw3 find v(tp) at=$&tlate > /dev/null
meas tran tnw3 find v(tn) at=$&tlate > /dev/null
meas tran fpw3 find v(fp) at=$&tlate > /dev/null
meas tran fnw3 find v(fn) at=$&tlate > /dev/null
meas tran tp3 find v(tp) at=$&tin > /dev/null
meas tran tn3 find v(tn) at=$&tin > /dev/null
meas tran fp3 find v(fp) at=$&tin > /dev/null
meas tran fn3 find v(fn) at=$&tin > /dev/null
meas tran co1f3 find v(xdut.co1_f) at=$&tw > /dev/null
meas tran co1n3 find v(xdut.co1_n) at=$&tw > /dev/null
meas tran ce1f3 find v(xdut.ce1_f) at=$&tw > /dev/null
meas tran ce1n3 find v(xdut.ce1_n) at=$&tw > /dev/null
meas tran co2f3 find v(xdut.co2_f) at=$&tw > /dev/null
meas tran co2n3 find v(xdut.co2_n) at=$&tw > /dev/null
meas tran ce2f3 find v(xdut.ce2_f) at=$&tw > /dev/null
meas tran ce2n3 find v(xdut.ce2_n) at=$&tw > /dev/null
let r3 = tp3 - tn3
let in2_3 = fp3 - fn3
let b2_3 = fpw3 - fnw3
let in1_3 = tp3 - fn3
let b1_3 = tpw3 - fnw3
let w1_3 = co1f3 - co1n3
let w2_3 = co2n3 - co2f3
let v1seen3 = in1_3 - r3
let v2seen3 = in2_3 - in1_3

let tin = t0c + 4*framec + 21*h - 0.3n
let tw = t0c + 5*framec + 12n
let tlate = t0c + 5*framec - 0.5n
meas tran tpw4 find v(tp) at=$&tlate > /dev/null
meas tran tnw4 find v(tn) at=$&tlate > /dev/null
meas tran fpw4 find v(fp) at=$&tlate > /dev/null
meas tran fnw4 find v(fn) at=$&tlate > /dev/null
meas tran tp4 find v(tp) at=$&tin > /dev/null
meas tran tn4 find v(tn) at=$&tin > /dev/null
meas tran fp4 find v(fp) at=$&tin > /dev/null
meas tran fn4 find v(fn) at=$&tin > /dev/null
meas tran co1f4 find v(xdut.co1_f) at=$&tw > /dev/null
meas tran co1n4 find v(xdut.co1_n) at=$&tw > /dev/null
meas tran ce1f4 find v(xdut.ce1_f) at=$&tw > /dev/null
meas tran ce1n4 find v(xdut.ce1_n) at=$&tw > /dev/null
meas tran co2f4 find v(xdut.co2_f) at=$&tw > /dev/null
meas tran co2n4 find v(xdut.co2_n) at=$&tw > /dev/null
meas tran ce2f4 find v(xdut.ce2_f) at=$&tw > /dev/null
meas tran ce2n4 find v(xdut.ce2_n) at=$&tw > /dev/null
let r4 = tp4 - tn4
let in2_4 = fp4 - fn4
let b2_4 = fpw4 - fnw4
let in1_4 = fp4 - tn4
let b1_4 = fpw4 - tnw4
let w1_4 = ce1n4 - ce1f4
let w2_4 = ce2f4 - ce2n4
let v1seen4 = in1_4 - r4
let v2seen4 = in2_4 - in1_4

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
if abs(g1even - 0.96) > abs(gain - 0.96)
  let gain = g1even
end
if abs(g2odd - 0.96) > abs(gain - 0.96)
  let gain = g2odd
end
if abs(g2even - 0.96) > abs(gain - 0.96)
  let gain = g2even
end

* stacking transfer, written state to the state seen in the next frame of the other phase
let s1 = (v1seen4 - v1seen2) / (w1_3 - w1_1)
let s2 = (v2seen4 - v2seen2) / (w2_3 - w2_1)

echo "frame  r  in1  in2  v1_written  v2_written  v1_seen  v2_seen (mV)"
let x0 = 1000 * r0
let x1 = 1000 * in1_0
let x2 = 1000 * in2_0
let x3 = 1000 * w1_0
let x4 = 1000 * w2_0
let x5 = 1000 * v1seen0
let x6 = 1000 * v2seen0
echo "1  $&x0  $&x1  $&x2  $&x3  $&x4  $&x5  $&x6"
let x0 = 1000 * r1
let x1 = 1000 * in1_1
let x2 = 1000 * in2_1
let x3 = 1000 * w1_1
let x4 = 1000 * w2_1
let x5 = 1000 * v1seen1
let x6 = 1000 * v2seen1
echo "2  $&x0  $&x1  $&x2  $&x3  $&x4  $&x5  $&x6"
let x0 = 1000 * r2
let x1 = 1000 * in1_2
let x2 = 1000 * in2_2
let x3 = 1000 * w1_2
let x4 = 1000 * w2_2
let x5 = 1000 * v1seen2
let x6 = 1000 * v2seen2
echo "3  $&x0  $&x1  $&x2  $&x3  $&x4  $&x5  $&x6"
let x0 = 1000 * r3
let x1 = 1000 * in1_3
let x2 = 1000 * in2_3
let x3 = 1000 * w1_3
let x4 = 1000 * w2_3
let x5 = 1000 * v1seen3
let x6 = 1000 * v2seen3
echo "4  $&x0  $&x1  $&x2  $&x3  $&x4  $&x5  $&x6"
let x0 = 1000 * r4
let x1 = 1000 * in1_4
let x2 = 1000 * in2_4
let x3 = 1000 * w1_4
let x4 = 1000 * w2_4
let x5 = 1000 * v1seen4
let x6 = 1000 * v2seen4
echo "5  $&x0  $&x1  $&x2  $&x3  $&x4  $&x5  $&x6"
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
.end
