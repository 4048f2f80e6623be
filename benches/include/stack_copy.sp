* One integrator for the stack benches: its own bias cell, the CDAC top-plate
* loads with their reset switches, and the comparator input load.
* skew moves int_en and int_ph against the other controls.

.subckt stack_copy smp_top bias_en int_rst pd_a vbias_sup vdda vss skew=0
.param h = {tclk/2}
.param frame = {24*h}
.param t0 = {10*h}
.param edge = 100p

vinten int_en 0 pulse(0 {vddd} {t0+21*h-frame-edge/2+skew} {edge} {edge} {3*h-edge} {frame})
vph int_ph 0 pulse({vddd} 0 {t0+2*h-edge/2+skew} {edge} {edge} {frame-edge} {2*frame})
bibias vbias_sup ibias i = {ibias_a} * min(1, max(0, (v(vbias_sup) - v(ibias)) / 0.1))
xbias ibias vbp vtcm pd_a vdda vss volcas_bias

* top plates: CDAC and attenuation capacitance, reset switch to vtcm
cdacp tp vss 2.4p
cattp tp vss 2p
xrtp tp smp_top vtcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rltp tp vtcm 1g
cdacn tn vss 2.4p
cattn tn vss 2p
xrtn tn smp_top vtcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rltn tn vtcm 1g

* comparator inputs
ccp fp vss 10f
ccn fn vss 10f

xdut tp tn fp fn vbp vtcm bias_en int_en int_ph int_rst pd_a vdda vss volcas_integrator
.ends stack_copy
