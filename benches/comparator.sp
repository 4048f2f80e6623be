* volcas_comparator testbench

.include $ROOT/benches/include/sources.sp

* clkc as the controller drives it: evaluate in halves 5, 7 .. 19 of one frame
vclkc clkc_src 0 pwl(0 {vddd} 104.167n {vddd} 104.267n 0 125.000n 0 125.100n {vddd}
+ 145.833n {vddd} 145.933n 0 166.667n 0 166.767n {vddd} 187.500n {vddd} 187.600n 0 208.333n 0 208.433n {vddd}
+ 229.167n {vddd} 229.267n 0 250.000n 0 250.100n {vddd} 270.833n {vddd} 270.933n 0 291.667n 0 291.767n {vddd}
+ 312.500n {vddd} 312.600n 0 333.333n 0 333.433n {vddd} 354.167n {vddd} 354.267n 0 375.000n 0 375.100n {vddd}
+ 395.833n {vddd} 395.933n 0 416.667n 0 416.767n {vddd})
rclkc clkc_src clkc 500

* decisions 1 to 8: +1 mV, -0.1 mV, +0.1 mV, inp low extreme, inp high extreme, -1 mV, +1 mV, -2 mV
vinp inp_src 0 pwl(0 0.4005 127.000n 0.4005 127.100n 0.39995 168.667n 0.39995 168.767n 0.40005
+ 210.333n 0.40005 210.433n 0.02 252.000n 0.02 252.100n 0.78 293.667n 0.78 293.767n 0.3995
+ 335.333n 0.3995 335.433n 0.4005 377.000n 0.4005 377.100n 0.399)
vinn inn_src 0 pwl(0 0.3995 127.000n 0.3995 127.100n 0.40005 168.667n 0.40005 168.767n 0.39995
+ 210.333n 0.39995 210.433n 0.78 252.000n 0.78 252.100n 0.02 293.667n 0.02 293.767n 0.4005
+ 335.333n 0.4005 335.433n 0.3995 377.000n 0.3995 377.100n 0.401)
rinp inp_src inp_sw 1k
rinn inn_src inn_sw 1k

* inputs float on 1 pF from 385 ns on, for the kickback of decision 8
vhold hold 0 pwl(0 1 385n 1 385.1n 0)
shold_p inp_sw inp hold 0 swhold
shold_n inn_sw inn hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e13
cinp inp 0 1p
cinn inn 0 1p

xdut inp inn clkc cmp vdda vss volcas_comparator
ccmp cmp 0 15f

* input capacitance in reset, from an idle copy on the replica supply
vcin cin_p 0 dc 0.4 ac 1
vcin_n cin_n 0 dc 0.4
xcin cin_p cin_n cin_clk cin_cmp rep_dd vss volcas_comparator
vcin_clk cin_clk 0 {vddd}

* preamplifier replica for the noise estimate, same sizes as the cell, drains held mid-way
vrep rep_dd 0 {vdd}
vrep_g rep_g 0 0
vnzp nz_gp 0 dc 0.4 ac 1
vnzn nz_gn 0 dc 0.4
vnzd nz_d 0 0.3
xrep_tail rep_tail rep_g rep_dd rep_dd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xrep_p nz_dp nz_gp rep_tail rep_dd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xrep_n nz_dn nz_gn rep_tail rep_dd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
vsense_p nz_dp nz_d 0
vsense_n nz_dn nz_d 0
* noiseless transimpedance of 1 kOhm on the differential drain current
hsense_p nz_half 0 vsense_p 1k
hsense_n nz_out nz_half vsense_n -1k

.control
set num_threads=1
save vdda clkc cmp inp inn xdut.dip vvdda#branch vcin#branch nz_out
tran 20p 500n
let half = v(vdda)[0] / 2
let low = v(vdda)[0] * 0.1
let high = v(vdda)[0] * 0.9

* delays, clkc falling to cmp past 10 % or 90 % of the supply
meas tran t_eval2 when v(clkc)=$&half fall=2 > /dev/null
meas tran t_eval3 when v(clkc)=$&half fall=3 > /dev/null
meas tran t_cmp2 when v(cmp)=$&low fall=1 td=145n > /dev/null
meas tran t_cmp3 when v(cmp)=$&high rise=1 td=187n > /dev/null

* extreme inputs, sampled late in their evaluation halves
meas tran cmp_low_extreme find v(cmp) at=249n > /dev/null
meas tran cmp_high_extreme find v(cmp) at=290.5n > /dev/null

* preamplifier integration time, to where the drains turn on the cross-coupled pair
meas tran t_eval1 when v(clkc)=$&half fall=1 > /dev/null
meas tran t_turn when v(xdut.dip)=0.6 rise=1 td=104n > /dev/null

* kickback on the floating inputs, before decision 8 and after its reset
meas tran vp_before find v(inp) at=395.5n > /dev/null
meas tran vn_before find v(inn) at=395.5n > /dev/null
meas tran vp_after find v(inp) at=437n > /dev/null
meas tran vn_after find v(inn) at=437n > /dev/null
meas tran vp_peak max v(inp) from=395.8n to=437n > /dev/null
meas tran vp_dip min v(inp) from=395.8n to=437n > /dev/null

meas tran vdda_avg avg i(vvdda) from=0 to=500n > /dev/null

let delay_ns = max(t_cmp2 - t_eval2, t_cmp3 - t_eval3) * 1e9
let extreme_ok = (cmp_low_extreme lt half) * (cmp_high_extreme gt half)
let kick_p = vp_after - vp_before
let kick_n = vn_after - vn_before
let kick_mv = max(abs(kick_p), abs(kick_n)) * 1e3
let kick_peak_mv = max(vp_peak - vp_before, vp_before - vp_dip) * 1e3
let vdda_ua = -vdda_avg * 1e6
let tint = t_turn - t_eval1
let fmax = 1 / (2 * tint)
set noise_stop = "$&fmax"
echo "delay_ns = $&delay_ns"
echo "extreme_ok = $&extreme_ok"
echo "kick_mv = $&kick_mv"
echo "kick_peak_mv = $&kick_peak_mv"
echo "vdda_ua = $&vdda_ua"
let integration_ns = tint * 1e9
echo "integration_ns = $&integration_ns"

ac lin 1 1meg 1meg
let cin_ff = imag(i(vcin)) / (2 * pi * 1e6) * -1e15
echo "cin_ff = $&cin_ff"

save all
noise v(nz_out) vnzp dec 20 1meg $noise_stop
setplot noise2
let noise_mv = inoise_total * 1e3
echo "noise_mv = $&noise_mv"
.endc

.end
