VOLCAS integrator stack error with zero residue over 16 frames
* The error of frame k is fp - fn at the first decision of frame k + 1 minus what the two
* capacitors written in frame k held just before their write switches opened.

.include $ROOT/benches/include/sources.sp
.include $ROOT/benches/include/stack_copy.sp

.param h = {tclk/2}
.param frame = {24*h}
.param t0 = {10*h}
.param edge = 100p
.csparam h = {h}
.csparam framec = {frame}
.csparam t0c = {t0}

* shared controls
vsmp smp_top 0 pulse(0 {vddd} {t0+h-edge/2} {edge} {edge} {2*h-edge} {frame})
vbias bias_en 0 pulse(0 {vddd} {t0+19*h-frame-edge/2} {edge} {edge} {5*h-edge} {frame})
vrst int_rst 0 pwl(0 {vddd} {t0+h-edge/2} {vddd} {t0+h+edge/2} 0)
vpd pd_a 0 0

xnom smp_top bias_en int_rst pd_a vbias_sup vdda vss stack_copy skew=0

.options reltol=1e-4
* KLU runs the block bench 12 to 21 % faster than the default solver, with the same figures
* (design note on whole-circuit run time)
.option klu
.control
save v(xnom.fp) v(xnom.fn) v(xnom.xdut.co1_f) v(xnom.xdut.co1_n) v(xnom.xdut.co2_f) v(xnom.xdut.co2_n) v(xnom.xdut.ce1_f) v(xnom.xdut.ce1_n) v(xnom.xdut.ce2_f) v(xnom.xdut.ce2_n)
let tstop = t0c + 16*framec + 5*h + 2n
tran 0.2n $&tstop 0 2n

let sum = 0
let worst = 0
let k = 0
while k < 16
  let tw = t0c + (k + 1)*framec - 0.3n
  let td = t0c + (k + 1)*framec + 5*h + 1n
  let even = k - 2*floor(k/2)
  meas tran p_nom find v(xnom.fp) at=$&td > /dev/null
  meas tran n_nom find v(xnom.fn) at=$&td > /dev/null
  if even < 0.5
    meas tran e1f find v(xnom.xdut.ce1_f) at=$&tw > /dev/null
    meas tran e1n find v(xnom.xdut.ce1_n) at=$&tw > /dev/null
    meas tran e2f find v(xnom.xdut.ce2_f) at=$&tw > /dev/null
    meas tran e2n find v(xnom.xdut.ce2_n) at=$&tw > /dev/null
    let held_nom = (e1n - e1f) + (e2f - e2n)
  else
    meas tran o1f find v(xnom.xdut.co1_f) at=$&tw > /dev/null
    meas tran o1n find v(xnom.xdut.co1_n) at=$&tw > /dev/null
    meas tran o2f find v(xnom.xdut.co2_f) at=$&tw > /dev/null
    meas tran o2n find v(xnom.xdut.co2_n) at=$&tw > /dev/null
    let held_nom = (o1f - o1n) + (o2n - o2f)
  end
  let e_nom = 1e3 * ((p_nom - n_nom) - held_nom)
  let sum = sum + e_nom
  if abs(e_nom) > worst
    let worst = abs(e_nom)
  end
  let frame_number = k + 1
  let held_mv = 1e3 * held_nom
  echo "frame $&frame_number held $&held_mv mV, error $&e_nom mV"
  let k = k + 1
end
let mean = sum / 16
echo "mean_error_mv = $&mean"
echo "max_swap_error_mv = $&worst"
.endc
.end
