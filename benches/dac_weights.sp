VOLCAS DAC weights: top-plate step of every capacitor half on both CDAC sides

.include $ROOT/benches/include/sources.sp
.param tfirst = 40n
.param tstep = 20n
.param vtcm_v = 0.40

* the ibias pin has no load here, so park it at vdda
ribias ibias vdda 1meg

* input switches off, so the bottom plates see only their drivers
vgate gate 0 0
vin vin 0 0.75
vsmp_in smp_in 0 0
vpd pd_a 0 0

* top plates reset to vtcm, then released before the first step
vtcm_src vtcm_src 0 {vtcm_v}
rtcm vtcm_src vtcm 1k
ctcm vtcm 0 10p
vsmp_top smp_top 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)

xdacp vin gate topp vtcm smp_top smp_in up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ pd_a vref vdda vss volcas_cdac
xdacn vin gate topn vtcm smp_top smp_in up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ pd_a vref vdda vss volcas_cdac

* integrator and comparator stand-ins on the top plates
cintp topp 0 20f
ccmpp topp 0 10f
cintn topn 0 20f
ccmpn topn 0 10f

* Step k (0 to 23) raises the vss half (up) of capacitor 11 - k/2 for even k and lowers its vref half (dn)
* for odd k, so the top plates stay within a step of vtcm.
vup11 up11 0 pwl(0 0 {tfirst+0*tstep} 0 {tfirst+0*tstep+100p} {vddd})
vdn11 dn11 0 pwl(0 0 {tfirst+1*tstep} 0 {tfirst+1*tstep+100p} {vddd})
vup10 up10 0 pwl(0 0 {tfirst+2*tstep} 0 {tfirst+2*tstep+100p} {vddd})
vdn10 dn10 0 pwl(0 0 {tfirst+3*tstep} 0 {tfirst+3*tstep+100p} {vddd})
vup9 up9 0 pwl(0 0 {tfirst+4*tstep} 0 {tfirst+4*tstep+100p} {vddd})
vdn9 dn9 0 pwl(0 0 {tfirst+5*tstep} 0 {tfirst+5*tstep+100p} {vddd})
vup8 up8 0 pwl(0 0 {tfirst+6*tstep} 0 {tfirst+6*tstep+100p} {vddd})
vdn8 dn8 0 pwl(0 0 {tfirst+7*tstep} 0 {tfirst+7*tstep+100p} {vddd})
vup7 up7 0 pwl(0 0 {tfirst+8*tstep} 0 {tfirst+8*tstep+100p} {vddd})
vdn7 dn7 0 pwl(0 0 {tfirst+9*tstep} 0 {tfirst+9*tstep+100p} {vddd})
vup6 up6 0 pwl(0 0 {tfirst+10*tstep} 0 {tfirst+10*tstep+100p} {vddd})
vdn6 dn6 0 pwl(0 0 {tfirst+11*tstep} 0 {tfirst+11*tstep+100p} {vddd})
vup5 up5 0 pwl(0 0 {tfirst+12*tstep} 0 {tfirst+12*tstep+100p} {vddd})
vdn5 dn5 0 pwl(0 0 {tfirst+13*tstep} 0 {tfirst+13*tstep+100p} {vddd})
vup4 up4 0 pwl(0 0 {tfirst+14*tstep} 0 {tfirst+14*tstep+100p} {vddd})
vdn4 dn4 0 pwl(0 0 {tfirst+15*tstep} 0 {tfirst+15*tstep+100p} {vddd})
vup3 up3 0 pwl(0 0 {tfirst+16*tstep} 0 {tfirst+16*tstep+100p} {vddd})
vdn3 dn3 0 pwl(0 0 {tfirst+17*tstep} 0 {tfirst+17*tstep+100p} {vddd})
vup2 up2 0 pwl(0 0 {tfirst+18*tstep} 0 {tfirst+18*tstep+100p} {vddd})
vdn2 dn2 0 pwl(0 0 {tfirst+19*tstep} 0 {tfirst+19*tstep+100p} {vddd})
vup1 up1 0 pwl(0 0 {tfirst+20*tstep} 0 {tfirst+20*tstep+100p} {vddd})
vdn1 dn1 0 pwl(0 0 {tfirst+21*tstep} 0 {tfirst+21*tstep+100p} {vddd})
vup0 up0 0 pwl(0 0 {tfirst+22*tstep} 0 {tfirst+22*tstep+100p} {vddd})
vdn0 dn0 0 pwl(0 0 {tfirst+23*tstep} 0 {tfirst+23*tstep+100p} {vddd})

* KLU runs the block bench 12 to 21 % faster than the default solver, with the same figures
* (design note on whole-circuit run time)
.option klu
.save v(topp) v(topn)

.control
* a 0.5 ns largest step takes 40 % less time than 0.2 ns; in tt sample 1 the largest weight
* error was 0.0473 LSB at 0.1, 0.2 and 0.5 ns, and the SNDR estimate 80.9, 80.7 and 81.2 dB
tran 0.1n 530n 0 0.5n
linearize v(topp) v(topn)
let dt = 0.1n
* tfirst and tstep again, which the control section cannot read
let first = 40n
let step = 20n

* top plates 0.5 ns before each step and at the end
let level_p = vector(25)
let level_n = vector(25)
let k = 0
while k < 25
  let at = floor((first + k * step - 0.5n) / dt + 0.5)
  let level_p[k] = v(topp)[at]
  let level_n[k] = v(topn)[at]
  let k = k + 1
end

echo "# side half cap step_v" > dac_steps.txt
let k = 0
while k < 24
  let cap = 11 - floor(k / 2)
  let stp = level_p[k + 1] - level_p[k]
  let stn = level_n[k + 1] - level_n[k]
  if k % 2 = 0
    echo "p s $&cap $&stp" >> dac_steps.txt
    echo "n s $&cap $&stn" >> dac_steps.txt
  else
    echo "p r $&cap $&stp" >> dac_steps.txt
    echo "n r $&cap $&stn" >> dac_steps.txt
  end
  let k = k + 1
end

* settling: how far the top plate still moves in the last 5 ns before each step
let drift = vector(24)
let k = 0
while k < 24
  let at = floor((first + (k + 1) * step - 0.5n) / dt + 0.5)
  let drift[k] = v(topp)[at] - v(topp)[at - 50]
  let k = k + 1
end
let settle_uv = 1e6 * vecmax(abs(drift))
echo "settle_uv = $&settle_uv"
.endc
.end
