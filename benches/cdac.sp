VOLCAS one CDAC side with its bootstrap, two frames and power-down

.include $ROOT/benches/include/sources.sp
.param th = {tclk/2}
.param vtcm_v = 0.40

* the ibias pin has no load here, so park it at vdda
ribias ibias vdda 1meg

* input 1.5 V for frame 1, 0 V for frame 2, through 1 kOhm
vin_src vin_src 0 pwl(0 1.5 300n 1.5 301n 0)
rin vin_src vin 1k

* top-plate common mode as volcas_bias would give it
vtcm_src vtcm_src 0 {vtcm_v}
rtcm vtcm_src vtcm 1k
ctcm vtcm 0 10p

* supply ammeters
vam_dac vdda vdda_dac 0
vam_boot vdda vdda_boot 0
vam_ref vref vref_dac 0

xboot vin gate smp_in pd_a vdda_boot vss volcas_bootstrap
xdac vin gate top vtcm smp_top smp_in up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ pd_a vref_dac vdda_dac vss volcas_cdac

* integrator and comparator stand-ins on the top plate
cint top 0 20f
ccmp top 0 10f

* frame control, 100 ps edges
vsmp_top smp_top 0 pwl(0 0 {1*th} 0 {1*th+100p} {vddd} {3*th} {vddd} {3*th+100p} 0
+ {500n+1*th} 0 {500n+1*th+100p} {vddd} {500n+3*th} {vddd} {500n+3*th+100p} 0)
vsmp_in smp_in 0 pwl(0 0 {1*th} 0 {1*th+100p} {vddd} {4*th} {vddd} {4*th+100p} 0
+ {500n+1*th} 0 {500n+1*th+100p} {vddd} {500n+4*th} {vddd} {500n+4*th+100p} 0)
vpd pd_a 0 pwl(0 0 1000n 0 {1000n+100p} {vddd})

* frame 1 raises every vss half in turn, frame 2 drops every vref half in turn
.param tsw = 1010n
.param a7 = {6*th}  a6 = {8*th}  a5 = {10*th} a4 = {12*th}
.param a3 = {14*th} a2 = {16*th} a1 = {18*th} a0 = {20*th}
.param tclr = {500n+th}
vup7 up7 0 pwl(0 0 {a7} 0 {a7+100p} {vddd} {tclr} {vddd} {tclr+100p} 0 {tsw} 0 {tsw+100p} {vddd})
vup6 up6 0 pwl(0 0 {a6} 0 {a6+100p} {vddd} {tclr} {vddd} {tclr+100p} 0 {tsw} 0 {tsw+100p} {vddd})
vup5 up5 0 pwl(0 0 {a5} 0 {a5+100p} {vddd} {tclr} {vddd} {tclr+100p} 0 {tsw} 0 {tsw+100p} {vddd})
vup4 up4 0 pwl(0 0 {a4} 0 {a4+100p} {vddd} {tclr} {vddd} {tclr+100p} 0 {tsw} 0 {tsw+100p} {vddd})
vup3 up3 0 pwl(0 0 {a3} 0 {a3+100p} {vddd} {tclr} {vddd} {tclr+100p} 0 {tsw} 0 {tsw+100p} {vddd})
vup2 up2 0 pwl(0 0 {a2} 0 {a2+100p} {vddd} {tclr} {vddd} {tclr+100p} 0 {tsw} 0 {tsw+100p} {vddd})
vup1 up1 0 pwl(0 0 {a1} 0 {a1+100p} {vddd} {tclr} {vddd} {tclr+100p} 0 {tsw} 0 {tsw+100p} {vddd})
vup0 up0 0 pwl(0 0 {a0} 0 {a0+100p} {vddd} {tclr} {vddd} {tclr+100p} 0 {tsw} 0 {tsw+100p} {vddd})
vdn7 dn7 0 pwl(0 {vddd} {th} {vddd} {th+100p} 0 {500n+a7} 0 {500n+a7+100p} {vddd} {tsw} {vddd} {tsw+100p} 0)
vdn6 dn6 0 pwl(0 {vddd} {th} {vddd} {th+100p} 0 {500n+a6} 0 {500n+a6+100p} {vddd} {tsw} {vddd} {tsw+100p} 0)
vdn5 dn5 0 pwl(0 {vddd} {th} {vddd} {th+100p} 0 {500n+a5} 0 {500n+a5+100p} {vddd} {tsw} {vddd} {tsw+100p} 0)
vdn4 dn4 0 pwl(0 {vddd} {th} {vddd} {th+100p} 0 {500n+a4} 0 {500n+a4+100p} {vddd} {tsw} {vddd} {tsw+100p} 0)
vdn3 dn3 0 pwl(0 {vddd} {th} {vddd} {th+100p} 0 {500n+a3} 0 {500n+a3+100p} {vddd} {tsw} {vddd} {tsw+100p} 0)
vdn2 dn2 0 pwl(0 {vddd} {th} {vddd} {th+100p} 0 {500n+a2} 0 {500n+a2+100p} {vddd} {tsw} {vddd} {tsw+100p} 0)
vdn1 dn1 0 pwl(0 {vddd} {th} {vddd} {th+100p} 0 {500n+a1} 0 {500n+a1+100p} {vddd} {tsw} {vddd} {tsw+100p} 0)
vdn0 dn0 0 pwl(0 {vddd} {th} {vddd} {th+100p} 0 {500n+a0} 0 {500n+a0+100p} {vddd} {tsw} {vddd} {tsw+100p} 0)

.save v(top) v(vin_src) v(gate) v(vref_dac) v(vtcm) v(smp_in)
+ v(xdac.br7) v(xdac.bs7) v(xdac.br1) v(xdac.bs0) v(xdac.rail_ref) v(xdac.rail_ss) v(xdac.en_b) v(xdac.foot_g)
+ i(vam_dac) i(vam_boot) i(vam_ref)

.control
tran 20p 1200n
linearize
let dt = 20p
let th = 1/48e6
let vref_pin = mean(v(vref_dac)[round(100n/dt),round(400n/dt)])

* top plate at the end of a half cycle, frame start f
define topat(f, n) v(top)[round((f + (n + 1) * th - 0.2n) / dt)]
define at(vec, t) vec[round(t / dt)]

* frame 1 steps up, frame 2 steps down
let msb_up = topat(0, 7) - topat(0, 5)
let msb = topat(500n, 5) - topat(500n, 7)
let lsb = topat(500n, 17) - topat(500n, 19)
let half = topat(500n, 19) - topat(500n, 21)
let k = 4 * msb / vref_pin
let k_up = 4 * msb_up / vref_pin
let msb_step_mv = 1000 * msb
let lsb_step_mv = 1000 * lsb
let half_step_mv = 1000 * half

* tracking at the sampling instant, worst plate of both frames
let ts1 = 3 * th
let ts2 = 500n + 3 * th
let e1 = vector(4)
let e1[0] = at(v(xdac.br7), ts1) - at(v(vin_src), ts1)
let e1[1] = at(v(xdac.bs7), ts1) - at(v(vin_src), ts1)
let e1[2] = at(v(xdac.br1), ts1) - at(v(vin_src), ts1)
let e1[3] = at(v(xdac.bs0), ts1) - at(v(vin_src), ts1)
let e2 = vector(4)
let e2[0] = at(v(xdac.br7), ts2) - at(v(vin_src), ts2)
let e2[1] = at(v(xdac.bs7), ts2) - at(v(vin_src), ts2)
let e2[2] = at(v(xdac.br1), ts2) - at(v(vin_src), ts2)
let e2[3] = at(v(xdac.bs0), ts2) - at(v(vin_src), ts2)
let track_high_mv = 1000 * e1[0]
let track_low_mv = 1000 * e2[0]
let track_error_mv = 1000 * max(abs(e1), abs(e2))
let top_sample_mv = 1000 * (at(v(top), ts2 + 1n) - vtcm_v)

* average supply currents over both frames, then in power-down
let n0 = 0
let n1 = round(1000n / dt)
let ivref_ua = 1e6 * mean(i(vam_ref)[n0,n1])
let ivdda_dac_ua = 1e6 * mean(i(vam_dac)[n0,n1])
let ivdda_boot_ua = 1e6 * mean(i(vam_boot)[n0,n1])
let p0 = round(1100n / dt)
let p1 = round(1200n / dt)
let pd_ivref_na = 1e9 * mean(i(vam_ref)[p0,p1])
let pd_ivdda_na = 1e9 * mean(i(vam_dac)[p0,p1] + i(vam_boot)[p0,p1])
let pd_top_mv = 1000 * at(v(top), 1190n)
let pd_plate_mv = 1000 * max(abs(at(v(xdac.br7), 1190n)), abs(at(v(xdac.bs7), 1190n)))
let pd_gate_mv = 1000 * at(v(gate), 1190n)

echo "k = $&k"
echo "k_up = $&k_up"
echo "msb_step_mv = $&msb_step_mv"
echo "lsb_step_mv = $&lsb_step_mv"
echo "half_step_mv = $&half_step_mv"
echo "track_error_mv = $&track_error_mv"
echo "track_high_mv = $&track_high_mv"
echo "track_low_mv = $&track_low_mv"
echo "top_sample_mv = $&top_sample_mv"
echo "ivref_ua = $&ivref_ua"
echo "ivdda_dac_ua = $&ivdda_dac_ua"
echo "ivdda_boot_ua = $&ivdda_boot_ua"
echo "pd_ivref_na = $&pd_ivref_na"
echo "pd_ivdda_na = $&pd_ivdda_na"
echo "pd_top_mv = $&pd_top_mv"
echo "pd_plate_mv = $&pd_plate_mv"
echo "pd_gate_mv = $&pd_gate_mv"
.endc
.end
