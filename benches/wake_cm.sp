VOLCAS wake-up at a shifted input common mode, with the follower headroom
* The wake bench with vcm as a parameter, and the current-source headroom of each
* follower read in the middle of every write (h22) of the 16 valid frames.

.param vdiff = 0.3
.param vcm = 0.75
.param t_pd = 100n

.include $ROOT/benches/include/macro.sp

vinp vinp_src 0 {vcm + vdiff / 2}
vinn vinn_src 0 {vcm - vdiff / 2}
vpd pd 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 1n} 0)
vrst rst_n 0 pwl(0 0 20n 0 21n {vddd})
.csparam half = {vddd/2}

.control
save v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)
save v(vdda) v(xdut.xcore.xint.cs_a1) v(xdut.xcore.xint.cs_b1) v(xdut.xcore.xint.cs_a2) v(xdut.xcore.xint.cs_b2)
save v(xdut.xcore.xint.out_a1) v(xdut.xcore.xint.out_b1) v(xdut.xcore.xint.out_a2) v(xdut.xcore.xint.out_b2)
tran 2n 9.75u
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)

* current source and bias switch headroom in the middle of each write
meas tran t_valid when v(valid)=$&half rise=1
let source_min = 10
let switch_min = 10
let frame = 0
while frame < 16
  let at = t_valid + frame * 500n
  foreach follower a1 b1 a2 b2
    meas tran v_rail find v(vdda) at=$&at > /dev/null
    meas tran v_source find v(xdut.xcore.xint.cs_$follower) at=$&at > /dev/null
    meas tran v_out find v(xdut.xcore.xint.out_$follower) at=$&at > /dev/null
    let source_min = min(source_min, v_rail - v_source)
    let switch_min = min(switch_min, v_source - v_out)
  end
  let frame = frame + 1
end
let source_mv = 1000 * source_min
let switch_mv = 1000 * switch_min
echo "source_vds_min_mv = $&source_mv"
echo "switch_vds_min_mv = $&switch_mv"
.endc
.end
