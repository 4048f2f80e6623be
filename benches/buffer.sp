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
