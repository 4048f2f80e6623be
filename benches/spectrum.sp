VOLCAS spectrum record, whole circuit with the RTL controller
* A -1 dBFS tone of exactly `bin` periods in `codes` valid codes after wake-up.

.param codes = 256
.param bin = 5
.param vcm = 0.75
.param amplitude = {0.891 * 1.5}
.param t_pd = 30n

.include $ROOT/benches/include/macro.sp

vinp vinp_src 0 sin({vcm} {amplitude / 2} {bin * 2e6 / codes})
vinn vinn_src 0 sin({vcm} {-amplitude / 2} {bin * 2e6 / codes})
vpd pd 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 1n} 0)
vrst rst_n 0 pwl(0 0 20n 0 21n {vddd})

.tran 2n {t_pd + 1.85u + codes * 500n}

.control
save v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)
run
* one point each 2 ns holds every code and input level
linearize v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vinp_src) v(vinn_src) v(vddd)
.endc
.end
