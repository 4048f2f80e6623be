VOLCAS -1 dBFS sine, whole circuit with the RTL controller
* 125 kHz, 1.337 V differential peak; 16 valid codes after wake-up, one period. The last is
* read 25 ns after it loads, near 9.37 us.

.param vcm = 0.75
.param amplitude = {0.891 * 1.5}
.param fin = {2e6 / 16}
.param t_pd = 30n

.include $ROOT/benches/include/macro.sp

vinp vinp_src 0 sin({vcm} {amplitude / 2} {fin})
vinn vinn_src 0 sin({vcm} {-amplitude / 2} {fin})
vpd pd 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 1n} 0)
vrst rst_n 0 pwl(0 0 20n 0 21n {vddd})

.control
save v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)
tran 2n 9.45u
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)
.endc
.end
