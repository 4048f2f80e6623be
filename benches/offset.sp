VOLCAS untrimmed offset, whole circuit with the RTL controller
* Zero differential input; the first 4 valid codes after wake-up are averaged, an even count
* so that the fs/2 alternation cancels. The last is read 25 ns after it loads, near 3.44 us.

.param vdiff = 0
.param vcm = 0.75
.param t_pd = 100n

.include $ROOT/benches/include/macro.sp

vinp vinp_src 0 {vcm + vdiff / 2}
vinn vinn_src 0 {vcm - vdiff / 2}
vpd pd 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 1n} 0)
vrst rst_n 0 pwl(0 0 20n 0 21n {vddd})

.control
save v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)
tran 2n 3.5u
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)
.endc
.end
