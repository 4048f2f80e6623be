VOLCAS integrator frames for the loop model: written and stacked states over eight frames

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

* residue drive steps, with zero-residue frames in each phase so that the residue's share of
* the stacked states can be told from the swap charge
.param d1 = 38m
.param d2 = -76m
.param d3 = 0m
.param d4 = 57m
.param d5 = -19m
.param d6 = 0m
.param d7 = 95m
.param d8 = -57m

* bias cell
xbias ibias vbp vtcm pd_a vdda vss volcas_bias

* top-plate stand-ins: array and attenuation capacitors, reset switch
.param base = 0.75
vdp dp_src 0 pwl(0 {base}
+ {t0+0*frame+4*h} {base} {t0+0*frame+4*h+edge} {base+d1/2}
+ {t0+1*frame+h} {base+d1/2} {t0+1*frame+h+edge} {base}
+ {t0+1*frame+4*h} {base} {t0+1*frame+4*h+edge} {base+d2/2}
+ {t0+2*frame+h} {base+d2/2} {t0+2*frame+h+edge} {base}
+ {t0+2*frame+4*h} {base} {t0+2*frame+4*h+edge} {base+d3/2}
+ {t0+3*frame+h} {base+d3/2} {t0+3*frame+h+edge} {base}
+ {t0+3*frame+4*h} {base} {t0+3*frame+4*h+edge} {base+d4/2}
+ {t0+4*frame+h} {base+d4/2} {t0+4*frame+h+edge} {base}
+ {t0+4*frame+4*h} {base} {t0+4*frame+4*h+edge} {base+d5/2}
+ {t0+5*frame+h} {base+d5/2} {t0+5*frame+h+edge} {base}
+ {t0+5*frame+4*h} {base} {t0+5*frame+4*h+edge} {base+d6/2}
+ {t0+6*frame+h} {base+d6/2} {t0+6*frame+h+edge} {base}
+ {t0+6*frame+4*h} {base} {t0+6*frame+4*h+edge} {base+d7/2}
+ {t0+7*frame+h} {base+d7/2} {t0+7*frame+h+edge} {base}
+ {t0+7*frame+4*h} {base} {t0+7*frame+4*h+edge} {base+d8/2}
+ {t0+8*frame+h} {base+d8/2} {t0+8*frame+h+edge} {base})
vdn dn_src 0 pwl(0 {base}
+ {t0+0*frame+4*h} {base} {t0+0*frame+4*h+edge} {base-d1/2}
+ {t0+1*frame+h} {base-d1/2} {t0+1*frame+h+edge} {base}
+ {t0+1*frame+4*h} {base} {t0+1*frame+4*h+edge} {base-d2/2}
+ {t0+2*frame+h} {base-d2/2} {t0+2*frame+h+edge} {base}
+ {t0+2*frame+4*h} {base} {t0+2*frame+4*h+edge} {base-d3/2}
+ {t0+3*frame+h} {base-d3/2} {t0+3*frame+h+edge} {base}
+ {t0+3*frame+4*h} {base} {t0+3*frame+4*h+edge} {base-d4/2}
+ {t0+4*frame+h} {base-d4/2} {t0+4*frame+h+edge} {base}
+ {t0+4*frame+4*h} {base} {t0+4*frame+4*h+edge} {base-d5/2}
+ {t0+5*frame+h} {base-d5/2} {t0+5*frame+h+edge} {base}
+ {t0+5*frame+4*h} {base} {t0+5*frame+4*h+edge} {base-d6/2}
+ {t0+6*frame+h} {base-d6/2} {t0+6*frame+h+edge} {base}
+ {t0+6*frame+4*h} {base} {t0+6*frame+4*h+edge} {base-d7/2}
+ {t0+7*frame+h} {base-d7/2} {t0+7*frame+h+edge} {base}
+ {t0+7*frame+4*h} {base} {t0+7*frame+4*h+edge} {base-d8/2}
+ {t0+8*frame+h} {base-d8/2} {t0+8*frame+h+edge} {base})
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

* Controls in the controller's order after its integrator reset. The reset and the top-plate hold
* end together at t0, where frame 1 starts, and the first swap raises int_ph at half 2, so frame 1
* gives q_reset for the swap into int_ph high. vsmp_rst adds the hold in series with the frames' pulses.
vsmp smp_frames 0 pulse(0 {vddd} {t0+h-edge/2} {edge} {edge} {2*h-edge} {frame})
vsmp_rst smp_top smp_frames pwl(0 {vddd} {t0-edge/2} {vddd} {t0+edge/2} 0)
vbias bias_en 0 pulse(0 {vddd} {t0+19*h-edge/2} {edge} {edge} {5*h-edge} {frame})
vinten int_en 0 pulse(0 {vddd} {t0+21*h-edge/2} {edge} {edge} {3*h-edge} {frame})
vph int_ph 0 pulse(0 {vddd} {t0+2*h-edge/2} {edge} {edge} {frame-edge} {2*frame})
vrst int_rst 0 pwl(0 {vddd} {t0-edge/2} {vddd} {t0+edge/2} 0)
vpd pd_a 0 0

xdut tp tn fp fn vbp vtcm bias_en int_en int_ph int_rst pd_a vdda vss volcas_integrator

.options reltol=1e-4
.option klu
.control
set num_threads=1
save v(tp) v(tn) v(fp) v(fn) v(int_ph) v(xdut.co1_f) v(xdut.co1_n) v(xdut.ce1_f) v(xdut.ce1_n) v(xdut.co2_f) v(xdut.co2_n) v(xdut.ce2_f) v(xdut.ce2_n)
let tstop = t0c + 8*framec + 15n
tran 0.1n $&tstop 0 1n

* Per frame k: the inputs just before the followers connect and the written states after the
* write switches open. With int_ph high the followers read tp - fn and write the o capacitors,
* with int_ph low they read fp - tn and write the e capacitors.
echo "frame  r  in1  in2  v1_written  v2_written  v1_seen  v2_seen (mV)  int_ph"
foreach k 0 1 2 3 4 5 6 7
  let tin = t0c + $k*framec + 21*h - 0.3n
  let tw = t0c + ($k + 1)*framec + 12n
  foreach node tp tn fp fn int_ph
    meas tran $node$k find v($node) at=$&tin > /dev/null
  end
  foreach plate co1_f co1_n ce1_f ce1_n co2_f co2_n ce2_f ce2_n
    meas tran $plate$k find v(xdut.$plate) at=$&tw > /dev/null
  end
  let r = tp$k - tn$k
  let in2 = fp$k - fn$k
  let ph = int_ph$k gt half
  if ph > 0.5
    let in1 = tp$k - fn$k
    let w1 = co1_f$k - co1_n$k
    let w2 = co2_n$k - co2_f$k
  else
    let in1 = fp$k - tn$k
    let w1 = ce1_n$k - ce1_f$k
    let w2 = ce2_f$k - ce2_n$k
  end
  let frame_number = $k + 1
  let x0 = 1000 * r
  let x1 = 1000 * in1
  let x2 = 1000 * in2
  let x3 = 1000 * w1
  let x4 = 1000 * w2
  let x5 = 1000 * (in1 - r)
  let x6 = 1000 * (in2 - in1)
  echo "$&frame_number  $&x0  $&x1  $&x2  $&x3  $&x4  $&x5  $&x6  $&ph"
end
.endc
.end
