VOLCAS integrator buffer settling after a one-LSB step

.include $ROOT/benches/include/sources.sp

.param h = {tclk/2}
.param frame = {24*h}
.param t0 = {10*h}
.param edge = 100p
.csparam h = {h}
.param hc = {h}
.csparam framec = {frame}
.csparam t0c = {t0}

* one LSB at the top plates (5.86 mV) needs 11.1 mV of drive with the 0.527 coupling of the stand-in
.param step = 11.1m
.param twrite = 300n
.param tstep = {t0+21*h+120n}
.csparam tstepc = {tstep}

* bias cell
xbias ibias vbp vtcm pd_a vdda vss volcas_bias

* top-plate stand-ins: array and attenuation capacitors, reset switch
.param base = 0.75
vdp dp_src 0 pwl(0 {base} {tstep} {base} {tstep+edge} {base+step/2})
vdn dn_src 0 pwl(0 {base} {tstep} {base} {tstep+edge} {base-step/2})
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

* controls: a normal first frame after reset, with the write held open long enough to see the step settle
vsmp smp_top 0 pwl(0 0 {t0+h-edge/2} 0 {t0+h+edge/2} {vddd} {t0+3*h-edge/2} {vddd} {t0+3*h+edge/2} 0)
vbias bias_en 0 pwl(0 0 {t0+19*h-edge/2} 0 {t0+19*h+edge/2} {vddd})
vinten int_en 0 pwl(0 0 {t0+21*h-edge/2} 0 {t0+21*h+edge/2} {vddd})
vph int_ph 0 pwl(0 {vddd} {t0+2*h-edge/2} {vddd} {t0+2*h+edge/2} 0)
vrst int_rst 0 pwl(0 {vddd} {t0+h-edge/2} {vddd} {t0+h+edge/2} 0)
vpd pd_a 0 0

xdut tp tn fp fn vbp vtcm bias_en int_en int_ph int_rst pd_a vdda vss volcas_integrator

.options reltol=1e-5
* KLU runs the block bench 12 to 21 % faster than the default solver, with the same figures
* (design note on whole-circuit run time)
.option klu
.control
save v(tp) v(tn) v(fp) v(fn) v(xdut.ce1_f) v(xdut.ce1_n) v(xdut.ce2_f) v(xdut.ce2_n)
let tstop = tstepc + 200n
tran 0.1n $&tstop 0 0.5n

* BF1 writes Ce1 and BF2 writes Ce2 in this odd frame; the value 200 ns after the step is taken as settled
let tbefore = tstepc - 1n
let tcheck = tstepc + 40n
let tend = tstepc + 200n
meas tran fpa find v(fp) at=$&tbefore > /dev/null
meas tran tna find v(tn) at=$&tbefore > /dev/null
meas tran fpb find v(fp) at=$&tend > /dev/null
meas tran tnb find v(tn) at=$&tend > /dev/null
meas tran e1f_40 find v(xdut.ce1_f) at=$&tcheck > /dev/null
meas tran e1n_40 find v(xdut.ce1_n) at=$&tcheck > /dev/null
meas tran e1f_end find v(xdut.ce1_f) at=$&tend > /dev/null
meas tran e1n_end find v(xdut.ce1_n) at=$&tend > /dev/null
meas tran e2f_40 find v(xdut.ce2_f) at=$&tcheck > /dev/null
meas tran e2n_40 find v(xdut.ce2_n) at=$&tcheck > /dev/null
meas tran e2f_end find v(xdut.ce2_f) at=$&tend > /dev/null
meas tran e2n_end find v(xdut.ce2_n) at=$&tend > /dev/null
let step_in = 1e3 * ((fpb - tnb) - (fpa - tna))
let err1 = 1e6 * abs((e1n_40 - e1f_40) - (e1n_end - e1f_end))
let err2 = 1e6 * abs((e2f_40 - e2n_40) - (e2f_end - e2n_end))
let err = err1
if err2 > err1
  let err = err2
end
let tcheck = tstepc + 20n
meas tran e1f_20 find v(xdut.ce1_f) at=$&tcheck > /dev/null
meas tran e1n_20 find v(xdut.ce1_n) at=$&tcheck > /dev/null
let err20 = 1e6 * abs((e1n_20 - e1f_20) - (e1n_end - e1f_end))
echo "error_bf1_20ns_uv = $&err20"
echo "error_uv = $&err"
echo "error_bf1_uv = $&err1"
echo "error_bf2_uv = $&err2"
echo "step_mv = $&step_in"
.endc
.end
