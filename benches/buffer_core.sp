VOLCAS integrator core buffer gain, bench-biased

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

* Bias from bench currents into diode-connected kit devices, so the core can be signed off alone.
* vbp is a copy of the follower source unit at the 5 uA that volcas_bias gives it, and vtcm an
* lvt diode near 0.40 V at tt, each decoupled by the MIM that volcas_bias has on that node.
* The diode moves more over corners than the vtcm of volcas_bias (about 0.48 V against 0.43 V
* at ss_cold, 0.34 V against 0.37 V at ff_hot), which shifts gain by about 0.0015 there.
bvbp vbp vss i = 5u * min(1, max(0, v(vbp) / 0.1))
xvbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xcvbp vbp vdda sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
bvtcm vbias_sup vtcm i = 2u * min(1, max(0, (v(vbias_sup) - v(vtcm)) / 0.1))
xvtcm vtcm vtcm vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 m=1
xcvtcm vtcm vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1

* no cell takes the bias pin current of the source file here
rbias_pin ibias vss 10k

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
+ {t0+4*frame+h} {base+d4/2} {t0+4*frame+h+edge} {base})
vdn dn_src 0 pwl(0 {base}
+ {t0+4*h} {base} {t0+4*h+edge} {base-d1/2}
+ {t0+frame+h} {base-d1/2} {t0+frame+h+edge} {base}
+ {t0+frame+4*h} {base} {t0+frame+4*h+edge} {base-d2/2}
+ {t0+2*frame+h} {base-d2/2} {t0+2*frame+h+edge} {base}
+ {t0+2*frame+4*h} {base} {t0+2*frame+4*h+edge} {base-d3/2}
+ {t0+3*frame+h} {base-d3/2} {t0+3*frame+h+edge} {base}
+ {t0+3*frame+4*h} {base} {t0+3*frame+4*h+edge} {base-d4/2}
+ {t0+4*frame+h} {base-d4/2} {t0+4*frame+h+edge} {base})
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

.include $ROOT/benches/include/buffer_measure.sp
.end
