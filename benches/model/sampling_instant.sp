VOLCAS sampling instant: when the sample of one CDAC side equals its input

* One CDAC side with its bootstrap behind the benches' 1 kOhm, four copies, with smp_top and smp_in
* as the controller gives them in a frame (100 ps edges, smp_top falling at ts). Copies dc and step
* hold v0 and v0 + dv and give the top plate's gain k. Copies up and down ramp through v0 at ts, and
* the top plates they keep, against dc, tell when the input was taken: sample_offset_ns is that
* instant minus ts (negative when the sample is of an earlier input). In the whole-circuit decks
* smp_top falls about 0.15 ns after the clock crosses half swing (the bridges' delay and edge).
.include $ROOT/benches/include/sources.sp

.param th = {tclk/2}
.param ts = {3*th}
.param slope = 10e6
.param v0 = 0.75
.param dv = 0.02
.csparam slopec = {slope}
.csparam dvc = {dv}

* the ibias pin has no load here, so park it at vdda
ribias ibias vdda 1meg

vtcm_src vtcm_src 0 0.4
rtcm vtcm_src vtcm 1k
ctcm vtcm 0 10p
vsmp_top smp_top 0 pwl(0 0 {th-50p} 0 {th+50p} {vddd} {ts-50p} {vddd} {ts+50p} 0)
vsmp_in smp_in 0 pwl(0 0 {th-50p} 0 {th+50p} {vddd} {4*th-50p} {vddd} {4*th+50p} 0)
vpd pd_a 0 0
vzero zero 0 0

.subckt volcas_sampling_side vin_src smp_top smp_in pd_a vtcm vref vdda vss zero top
rin vin_src vin 1k
xboot vin gate smp_in pd_a vdda vss volcas_bootstrap
xdac vin gate top vtcm smp_top smp_in zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero pd_a vref vdda vss volcas_cdac
cint top 0 20f
ccmp top 0 10f
.ends volcas_sampling_side

vdc in_dc 0 {v0}
vstep in_step 0 {v0 + dv}
vup in_up 0 pwl(0 {v0 - slope*ts} {2*ts} {v0 + slope*ts})
vdown in_down 0 pwl(0 {v0 + slope*ts} {2*ts} {v0 - slope*ts})
xdc in_dc smp_top smp_in pd_a vtcm vref vdda vss zero top_dc volcas_sampling_side
xstep in_step smp_top smp_in pd_a vtcm vref vdda vss zero top_step volcas_sampling_side
xup in_up smp_top smp_in pd_a vtcm vref vdda vss zero top_up volcas_sampling_side
xdown in_down smp_top smp_in pd_a vtcm vref vdda vss zero top_down volcas_sampling_side

.options reltol=1e-5
.control
set num_threads=1
save v(top_dc) v(top_step) v(top_up) v(top_down)
tran 0.05n 130n 0 0.2n

* top plates well after smp_in has opened and the bottom plates have returned
foreach copy dc step up down
  meas tran top_$copy find v(top_$copy) at=120n > /dev/null
end
let k = (top_step - top_dc) / dvc
let offset_up_ns = 1e9 * (top_up - top_dc) / (k * slopec)
let offset_down_ns = -1e9 * (top_down - top_dc) / (k * slopec)
let sample_offset_ns = (offset_up_ns + offset_down_ns) / 2
echo "k = $&k"
echo "offset_up_ns = $&offset_up_ns"
echo "offset_down_ns = $&offset_down_ns"
echo "sample_offset_ns = $&sample_offset_ns"
.endc
.end
