VOLCAS comparator offset: decisions on a slow differential ramp at the top-plate common mode

* model_params.py sets decisions, and ramp_start and ramp_stop, the differential input of the
* first and last of them
.include $ROOT/benches/include/sources.sp
.param vcm = 0.40
.param h = {tclk/2}
.param t_first = {4*tclk}
.param t_ramp = {(decisions - 1)*tclk}
.csparam tclkc = {tclk}
.csparam t_firstc = {t_first}
.csparam decisionsc = {decisions}

* clkc as the controller drives it, but evaluating in every low half. Two evaluations at the
* ramp's first input come before the recorded ones, because the first decision after the
* operating point came out wrong at ff_hot (the latch starts from no decision).
vclkc clkc_src 0 pulse({vddd} 0 {t_first - 2*tclk - 50p} 100p 100p {h - 100p} {tclk})
rclkc clkc_src clkc 500

* The stacked integration capacitors in series with the top plate load each input with about
* 0.45 pF. The 10 kOhm source restores each input within its reset half, so a decision's
* kickback does not reach the next one.
vinp inp_src 0 pwl(0 {vcm + ramp_start/2} {t_first} {vcm + ramp_start/2} {t_first + t_ramp} {vcm + ramp_stop/2})
vinn inn_src 0 pwl(0 {vcm - ramp_start/2} {t_first} {vcm - ramp_start/2} {t_first + t_ramp} {vcm - ramp_stop/2})
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp vss 0.45p
cinn inn vss 0.45p

xdut inp inn clkc cmp vdda vss volcas_comparator
ccmp cmp vss 15f

* reltol 1e-4 with 1 ns steps gave the decisions of a 50 ps step run at a quarter of its CPU
.options reltol=1e-4

.control
set num_threads=1
save v(inp) v(inn) v(cmp) v(clkc) v(xdut.dip) v(vdda)
let tstop = t_firstc + decisionsc*tclkc
tran 20p $&tstop 0 1n

* One line a decision: the input just before clkc falls, and cmp at the end of the next
* reset half, where the output latch still holds the decision.
echo "# decision vdiff_v cmp_v" > comparator_ramp.txt
let k = 0
while k < decisionsc
  let t_in = t_firstc + k*tclkc - 0.2n
  let t_out = t_firstc + (k + 1)*tclkc - 0.5n
  meas tran vp find v(inp) at=$&t_in > /dev/null
  meas tran vn find v(inn) at=$&t_in > /dev/null
  meas tran vc find v(cmp) at=$&t_out > /dev/null
  let vd = vp - vn
  echo "$&k $&vd $&vc" >> comparator_ramp.txt
  let k = k + 1
end

* integration time of the middle decision, clkc falling to the inp-side drain at 0.6 V,
* where it turns on the cross-coupled pair
let half = v(vdda)[0]/2
let t_mid = t_firstc + floor(decisionsc/2)*tclkc - 1n
meas tran t_eval when v(clkc)=$&half fall=1 td=$&t_mid
meas tran t_turn when v(xdut.dip)=0.6 rise=1 td=$&t_mid
let integration_s = t_turn - t_eval
echo "integration_s = $&integration_s"
.endc
.end
