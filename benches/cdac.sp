VOLCAS one CDAC side with its bootstrap, two frames and power-down

.include $ROOT/benches/include/sources.sp
.param th = {tclk/2}
.param vtcm_v = 0.40

* the ibias pin has no load here, so park it at vdda
ribias ibias vdda 1meg

* input 1.5 V for frame 1, 0 V for frame 2, through 1 kOhm
vin_src vin_src 0 pwl(0 1.5 300n 1.5 301n 0)
rin vin_src vin 1k
vinn_src vinn_src 0 pwl(0 0 300n 0 301n 1.5)
rinn vinn_src vinn 1k

* top-plate common mode as volcas_bias would give it
vtcm_src vtcm_src 0 {vtcm_v}
rtcm vtcm_src vtcm 1k
ctcm vtcm 0 10p

* supply ammeters
vam_dac vdda vdda_dac 0
vam_boot vdda vdda_boot 0
vam_ref vref vref_dac 0

xboot vin gate smp_in pd_a vdda_boot vss volcas_bootstrap
xdac vin gate top vtcm smp_top smp_in up7 up7 up7 up7 up6 up6 up5 up4 up3 up2 up1 up0
+ dn7 dn7 dn7 dn7 dn6 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ pd_a vref_dac vdda_dac vss volcas_cdac

* the opposite side runs the mirror image, so vtcm carries only common-mode charge
xbootn vinn gaten smp_in pd_a vdda vss volcas_bootstrap
xdacn vinn gaten topn vtcm smp_top smp_in dn7 dn7 dn7 dn7 dn6 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ up7 up7 up7 up7 up6 up6 up5 up4 up3 up2 up1 up0
+ pd_a vref vdda vss volcas_cdac

* integrator and comparator stand-ins on the top plates
cint top 0 20f
ccmp top 0 10f
cintn topn 0 20f
ccmpn topn 0 10f

* frame control, 100 ps edges. smp_top starts high so the top plates begin at vtcm as in steady state.
vsmp_top smp_top 0 pwl(0 {vddd} {3*th} {vddd} {3*th+100p} 0
+ {500n+1*th} 0 {500n+1*th+100p} {vddd} {500n+3*th} {vddd} {500n+3*th+100p} 0)
vsmp_in smp_in 0 pwl(0 0 {1*th} 0 {1*th+100p} {vddd} {4*th} {vddd} {4*th+100p} 0
+ {500n+1*th} 0 {500n+1*th+100p} {vddd} {500n+4*th} {vddd} {500n+4*th+100p} 0)
vpd pd_a 0 pwl(0 0 1000n 0 {1000n+100p} {vddd})

* frame 1 raises every vss half in turn, frame 2 drops every vref half in turn (this side).
* Each source drives what one decision moves: four elements, two, one, then the binary capacitors.
* In power-down every up rises and every dn falls at tsw, and pd_a must still hold all plates at vss.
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

.save v(top) v(vin_src) v(gate) v(vref_dac) v(xdac.br11) v(xdac.bs11) v(xdac.br1) v(xdac.bs0)
+ v(xdac.foot_g) v(xdac.en_b) i(vam_dac) i(vam_boot) i(vam_ref)

.control
tran 0.1n 1200n 0 1n
let q_ref = integ(i(vam_ref))
let q_dac = integ(i(vam_dac))
let q_boot = integ(i(vam_boot))
linearize v(top) v(vin_src) v(gate) v(vref_dac) v(xdac.br11) v(xdac.bs11) v(xdac.br1) v(xdac.bs0) v(xdac.foot_g) v(xdac.en_b) q_ref q_dac q_boot
let dt = 0.1n
let th = 1/48e6
let vref_pin = mean(v(vref_dac)[floor(100n/dt),floor(400n/dt)])

* top plate at the end of halves 5, 7, 17, 19 and 21 of each frame
let e5 = floor((6*th - 0.2n)/dt)
let e7 = floor((8*th - 0.2n)/dt)
let e17 = floor((18*th - 0.2n)/dt)
let e19 = floor((20*th - 0.2n)/dt)
let e21 = floor((22*th - 0.2n)/dt)
let f2 = floor(500n/dt)

* frame 1 steps up, frame 2 steps down
let msb_up = v(top)[e7] - v(top)[e5]
let msb = v(top)[f2+e5] - v(top)[f2+e7]
let lsb = v(top)[f2+e17] - v(top)[f2+e19]
let half = v(top)[f2+e19] - v(top)[f2+e21]
let k = 4 * msb / vref_pin
let k_up = 4 * msb_up / vref_pin
let msb_step_mv = 1000 * msb
let lsb_step_mv = 1000 * lsb
let half_step_mv = 1000 * half

* settling seen by the comparator: how far the top plate still moves across each evaluation half
let settle = vector(16)
let j = 0
while j < 8
  let hs = floor((2*j + 5)*th/dt + 0.5)
  let he = floor((2*j + 6)*th/dt - 0.5)
  let settle[j] = v(top)[he] - v(top)[hs]
  let settle[j + 8] = v(top)[f2 + he] - v(top)[f2 + hs]
  let j = j + 1
end
let settle_mv = 1000 * vecmax(abs(settle))

* tracking at the sampling instant, four plates in each frame
let s1 = floor(3*th/dt + 0.5)
let s2 = f2 + s1
let err = vector(8)
let err[0] = v(xdac.br11)[s1] - v(vin_src)[s1]
let err[1] = v(xdac.bs11)[s1] - v(vin_src)[s1]
let err[2] = v(xdac.br1)[s1] - v(vin_src)[s1]
let err[3] = v(xdac.bs0)[s1] - v(vin_src)[s1]
let err[4] = v(xdac.br11)[s2] - v(vin_src)[s2]
let err[5] = v(xdac.bs11)[s2] - v(vin_src)[s2]
let err[6] = v(xdac.br1)[s2] - v(vin_src)[s2]
let err[7] = v(xdac.bs0)[s2] - v(vin_src)[s2]
let track_high_mv = 1000 * err[0]
let track_low_mv = 1000 * err[4]
let track_error_mv = 1000 * vecmax(abs(err))
let top_sample_mv = 1000 * (v(top)[s2 + 10] - 0.4)

* break before make in frame 2, where vin = 0 makes the input switches easiest to turn on
* a crossing time is dt times the count of samples before it in a 10 ns window
let w = 101
let a = f2 + floor(4*th/dt + 0.5)
let t_gate_off = dt * w * mean(v(gate)[a,a+100] gt 0.3)
let t_foot_on = dt * w * mean(v(xdac.foot_g)[a,a+100] lt 0.3)
let t_head_on = dt * w * mean(v(xdac.en_b)[a,a+100] gt 1.0)
let bbm_hold_ns = 1e9 * (0.5 * (t_foot_on + t_head_on - abs(t_foot_on - t_head_on)) - t_gate_off)
let a = f2 + floor(th/dt + 0.5)
let t_gate_on = dt * w * mean(v(gate)[a,a+100] lt 0.3)
let t_foot_off = dt * w * mean(v(xdac.foot_g)[a,a+100] gt 0.3)
let t_head_off = dt * w * mean(v(xdac.en_b)[a,a+100] lt 1.2)
let boot_on_ns = 1e9 * dt * w * mean(v(gate)[a,a+100] lt 1.2)
let boot_off_ns = 1e9 * t_gate_off
let boot_vgs_high_v = v(gate)[s1] - v(vin_src)[s1]
let boot_vgs_low_v = v(gate)[s2] - v(vin_src)[s2]
let bbm_track_ns = 1e9 * (t_gate_on - 0.5 * (t_foot_off + t_head_off + abs(t_foot_off - t_head_off)))

* average supply currents over both frames, then in power-down
let n1 = floor(1000n/dt)
let ivref_ua = 1e6 * q_ref[n1] / 1000n
let ivdda_dac_ua = 1e6 * q_dac[n1] / 1000n
let ivdda_boot_ua = 1e6 * q_boot[n1] / 1000n
let p0 = floor(1100n/dt)
let p1 = floor(1190n/dt)
let pd_ivref_na = 1e9 * (q_ref[p1] - q_ref[p0]) / 90n
let pd_ivdda_na = 1e9 * (q_dac[p1] - q_dac[p0] + q_boot[p1] - q_boot[p0]) / 90n
let pd_top_mv = 1000 * v(top)[p1]
let pd_bs11_mv = 1000 * v(xdac.bs11)[p1]
let pd_br11_mv = 1000 * v(xdac.br11)[p1]
let pd_gate_mv = 1000 * v(gate)[p1]

echo "k = $&k"
echo "k_up = $&k_up"
echo "msb_step_mv = $&msb_step_mv"
echo "lsb_step_mv = $&lsb_step_mv"
echo "half_step_mv = $&half_step_mv"
echo "settle_mv = $&settle_mv"
echo "track_error_mv = $&track_error_mv"
echo "track_high_mv = $&track_high_mv"
echo "track_low_mv = $&track_low_mv"
echo "top_sample_mv = $&top_sample_mv"
echo "bbm_track_ns = $&bbm_track_ns"
echo "bbm_hold_ns = $&bbm_hold_ns"
echo "boot_on_ns = $&boot_on_ns"
echo "boot_off_ns = $&boot_off_ns"
echo "boot_vgs_high_v = $&boot_vgs_high_v"
echo "boot_vgs_low_v = $&boot_vgs_low_v"
echo "ivref_ua = $&ivref_ua"
echo "ivdda_dac_ua = $&ivdda_dac_ua"
echo "ivdda_boot_ua = $&ivdda_boot_ua"
echo "pd_ivref_na = $&pd_ivref_na"
echo "pd_ivdda_na = $&pd_ivdda_na"
echo "pd_top_mv = $&pd_top_mv"
echo "pd_br11_mv = $&pd_br11_mv"
echo "pd_bs11_mv = $&pd_bs11_mv"
echo "pd_gate_mv = $&pd_gate_mv"
.endc
.end
