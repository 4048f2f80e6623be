VOLCAS integrator stack error with int_en and int_ph skewed, 8 frames
* Three copies run side by side, each with its own bias cell: nominal timing, and int_en
* and int_ph 200 ps early and late against the other controls. The figure is the largest
* change of the per-frame stack error against the nominal copy.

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
xearly smp_top bias_en int_rst pd_a vbias_sup vdda vss stack_copy skew=-200p
xlate smp_top bias_en int_rst pd_a vbias_sup vdda vss stack_copy skew=200p

.options reltol=1e-4
.control
save v(xnom.fp) v(xnom.fn) v(xnom.xdut.co1_f) v(xnom.xdut.co1_n) v(xnom.xdut.co2_f) v(xnom.xdut.co2_n) v(xnom.xdut.ce1_f) v(xnom.xdut.ce1_n) v(xnom.xdut.ce2_f) v(xnom.xdut.ce2_n)
save v(xearly.fp) v(xearly.fn) v(xearly.xdut.co1_f) v(xearly.xdut.co1_n) v(xearly.xdut.co2_f) v(xearly.xdut.co2_n) v(xearly.xdut.ce1_f) v(xearly.xdut.ce1_n) v(xearly.xdut.ce2_f) v(xearly.xdut.ce2_n)
save v(xlate.fp) v(xlate.fn) v(xlate.xdut.co1_f) v(xlate.xdut.co1_n) v(xlate.xdut.co2_f) v(xlate.xdut.co2_n) v(xlate.xdut.ce1_f) v(xlate.xdut.ce1_n) v(xlate.xdut.ce2_f) v(xlate.xdut.ce2_n)
let tstop = t0c + 8*framec + 5*h + 2n
tran 0.2n $&tstop 0 2n

let shift = 0
let k = 0
while k < 8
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
  meas tran p_early find v(xearly.fp) at=$&td > /dev/null
  meas tran n_early find v(xearly.fn) at=$&td > /dev/null
  if even < 0.5
    meas tran e1f find v(xearly.xdut.ce1_f) at=$&tw > /dev/null
    meas tran e1n find v(xearly.xdut.ce1_n) at=$&tw > /dev/null
    meas tran e2f find v(xearly.xdut.ce2_f) at=$&tw > /dev/null
    meas tran e2n find v(xearly.xdut.ce2_n) at=$&tw > /dev/null
    let held_early = (e1n - e1f) + (e2f - e2n)
  else
    meas tran o1f find v(xearly.xdut.co1_f) at=$&tw > /dev/null
    meas tran o1n find v(xearly.xdut.co1_n) at=$&tw > /dev/null
    meas tran o2f find v(xearly.xdut.co2_f) at=$&tw > /dev/null
    meas tran o2n find v(xearly.xdut.co2_n) at=$&tw > /dev/null
    let held_early = (o1f - o1n) + (o2n - o2f)
  end
  let e_early = 1e3 * ((p_early - n_early) - held_early)
  meas tran p_late find v(xlate.fp) at=$&td > /dev/null
  meas tran n_late find v(xlate.fn) at=$&td > /dev/null
  if even < 0.5
    meas tran e1f find v(xlate.xdut.ce1_f) at=$&tw > /dev/null
    meas tran e1n find v(xlate.xdut.ce1_n) at=$&tw > /dev/null
    meas tran e2f find v(xlate.xdut.ce2_f) at=$&tw > /dev/null
    meas tran e2n find v(xlate.xdut.ce2_n) at=$&tw > /dev/null
    let held_late = (e1n - e1f) + (e2f - e2n)
  else
    meas tran o1f find v(xlate.xdut.co1_f) at=$&tw > /dev/null
    meas tran o1n find v(xlate.xdut.co1_n) at=$&tw > /dev/null
    meas tran o2f find v(xlate.xdut.co2_f) at=$&tw > /dev/null
    meas tran o2n find v(xlate.xdut.co2_n) at=$&tw > /dev/null
    let held_late = (o1f - o1n) + (o2n - o2f)
  end
  let e_late = 1e3 * ((p_late - n_late) - held_late)
  if abs(e_early - e_nom) > shift
    let shift = abs(e_early - e_nom)
  end
  if abs(e_late - e_nom) > shift
    let shift = abs(e_late - e_nom)
  end
  let frame_number = k + 1
  echo "frame $&frame_number error $&e_nom mV, early $&e_early mV, late $&e_late mV"
  let k = k + 1
end
echo "skew_shift_mv = $&shift"
.endc
.end
