VOLCAS power-down current, whole circuit with the RTL controller
* One frame of activity, then pd high from 2.1 us; currents are averaged over
* the last microsecond and every node of the macro is written for the rail check.

.param t_pd = 100n
.param t_off = 2.1u

.include $ROOT/benches/include/macro.sp

vinp vinp_src 0 0.9
vinn vinn_src 0 0.6
vpd pd 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 1n} 0 {t_off} 0 {t_off + 1n} {vddd})
vrst rst_n 0 pwl(0 0 20n 0 21n {vddd})

.control
tran 2n 4u 3u
meas tran vdda_a avg i(vvdda) from=3u to=4u
meas tran ibias_a avg i(vvbias) from=3u to=4u
meas tran vref_a avg i(vamm_vref) from=3u to=4u
let current = (-vdda_a - ibias_a + vref_a) * 1e6
echo "current_ua = $&current"
set filetype=ascii
write pd_nodes.raw
.endc
.end
