* volcas_bias testbench

.include $ROOT/benches/include/sources.sp

* power-down until 1 us, then awake
vpd pd_src 0 pwl(0 {vddd} 1u {vddd} 1.0001u 0)
rpd pd_src pd_a 500

vibias_meter ibias ibias_pin 0
xdut ibias_pin vbp vtcm pd_a vdda vss volcas_bias

* next stages on a separate supply: one bias unit with its drain at 1.2 V and the
* gates of the sixteen follower units, and 2 uA pulled from and pushed into vtcm
vload load_dd 0 {vdd}
vunit_drain unit_drain 0 1.2
xunit unit_drain vbp load_dd load_dd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xgates load_dd vbp load_dd load_dd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=16
istep vtcm 0 pwl(0 0 3u 0 3.01u 2u 3.5u 2u 3.51u -2u 4u -2u 4.01u 0)

.control
set num_threads=1
save vdda vtcm vbp ibias_pin vvdda#branch vibias_meter#branch vunit_drain#branch
tran 1n 4.2u

* power-down
meas tran pd_vdda avg i(vvdda) from=0.5u to=0.99u > /dev/null
meas tran pd_ibias avg i(vibias_meter) from=0.5u to=0.99u > /dev/null
meas tran pd_vtcm max v(vtcm) from=0.5u to=0.99u > /dev/null
meas tran pd_vbp min v(vbp) from=0.5u to=0.99u > /dev/null

* awake
meas tran vtcm_final find v(vtcm) at=2.99u > /dev/null
meas tran vbp_final find v(vbp) at=2.99u > /dev/null
meas tran unit_i find i(vunit_drain) at=2.99u > /dev/null
meas tran on_vdda avg i(vvdda) from=2.5u to=2.99u > /dev/null
meas tran on_ibias avg i(vibias_meter) from=2.5u to=2.99u > /dev/null
meas tran ibias_v find v(ibias_pin) at=2.99u > /dev/null
let vtcm_error = abs(v(vtcm) - vtcm_final)
let vbp_error = abs(v(vbp) - vbp_final)
meas tran t_vtcm when vtcm_error=2m cross=last from=1u to=2.99u > /dev/null
meas tran t_vbp when vbp_error=2m cross=last from=1u to=2.99u > /dev/null

* output resistance from 2 uA pulled out, then pushed in
meas tran vtcm_pulled find v(vtcm) at=3.49u > /dev/null
meas tran vtcm_pushed find v(vtcm) at=3.99u > /dev/null

let vtcm_v = vtcm_final
let vbp_v = vbp_final
let vbp_unit_ua = unit_i * 1e6
let settle_ns = (t_vtcm - 1u) * 1e9
let vbp_settle_ns = (t_vbp - 1u) * 1e9
let pd_current_ua = (pd_ibias - pd_vdda) * 1e6
let pd_ibias_ua = pd_ibias * 1e6
let vdda_ua = -on_vdda * 1e6
let ibias_ua = on_ibias * 1e6
let total_uw = (on_ibias - on_vdda) * v(vdda)[0] * 1e6
let rout_pull_kohm = (vtcm_final - vtcm_pulled) / 2u / 1e3
let rout_push_kohm = (vtcm_pushed - vtcm_final) / 2u / 1e3
echo "vtcm_v = $&vtcm_v"
echo "vbp_v = $&vbp_v"
echo "vbp_unit_ua = $&vbp_unit_ua"
echo "settle_ns = $&settle_ns"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_ibias_ua = $&pd_ibias_ua"
echo "pd_vtcm_v = $&pd_vtcm"
echo "pd_vbp_v = $&pd_vbp"
echo "vdda_ua = $&vdda_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_pin_v = $&ibias_v"
echo "total_uw = $&total_uw"
echo "rout_pull_kohm = $&rout_pull_kohm"
echo "rout_push_kohm = $&rout_push_kohm"
.endc

.end
