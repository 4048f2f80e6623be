VOLCAS integrator stack error with int_en and int_ph skewed, 8 frames
* One integrator copy with its own bias cell runs three times: nominal timing, and int_en
* and int_ph 200 ps early and late against the other controls (alterparam and reset keep
* the run's devices). The figure is the largest change of the per-frame stack error against
* the nominal run. Three copies side by side in one matrix took 2.5 times as long.

.include $ROOT/benches/include/sources.sp
.include $ROOT/benches/include/stack_copy.sp

.param h = {tclk/2}
.param frame = {24*h}
.param t0 = {10*h}
.param edge = 100p
.param skew = 0
.csparam h = {h}
.csparam framec = {frame}
.csparam t0c = {t0}

* shared controls
vsmp smp_top 0 pulse(0 {vddd} {t0+h-edge/2} {edge} {edge} {2*h-edge} {frame})
vbias bias_en 0 pulse(0 {vddd} {t0+19*h-frame-edge/2} {edge} {edge} {5*h-edge} {frame})
vrst int_rst 0 pwl(0 {vddd} {t0+h-edge/2} {vddd} {t0+h+edge/2} 0)
vpd pd_a 0 0

xcopy smp_top bias_en int_rst pd_a vbias_sup vdda vss stack_copy skew={skew}

.options reltol=1e-4
* KLU runs the block bench 12 to 21 % faster than the default solver, with the same figures
* (design note on whole-circuit run time)
.option klu
.control
let tstop = t0c + 8*framec + 5*h + 2n
* runs tran1, tran2 and tran3; each keeps the per-frame errors e0 to e7 in its own plot
foreach s 0 -200p 200p
  alterparam skew = $s
  reset
  save v(xcopy.fp) v(xcopy.fn) v(xcopy.xdut.co1_f) v(xcopy.xdut.co1_n) v(xcopy.xdut.co2_f) v(xcopy.xdut.co2_n) v(xcopy.xdut.ce1_f) v(xcopy.xdut.ce1_n) v(xcopy.xdut.ce2_f) v(xcopy.xdut.ce2_n)
  tran 0.2n $&tstop 0 2n
  foreach k 0 1 2 3 4 5 6 7
    let tw = t0c + ($k + 1)*framec - 0.3n
    let td = t0c + ($k + 1)*framec + 5*h + 1n
    let even = $k - 2*floor($k/2)
    meas tran p find v(xcopy.fp) at=$&td > /dev/null
    meas tran n find v(xcopy.fn) at=$&td > /dev/null
    if even < 0.5
      meas tran e1f find v(xcopy.xdut.ce1_f) at=$&tw > /dev/null
      meas tran e1n find v(xcopy.xdut.ce1_n) at=$&tw > /dev/null
      meas tran e2f find v(xcopy.xdut.ce2_f) at=$&tw > /dev/null
      meas tran e2n find v(xcopy.xdut.ce2_n) at=$&tw > /dev/null
      let held = (e1n - e1f) + (e2f - e2n)
    else
      meas tran o1f find v(xcopy.xdut.co1_f) at=$&tw > /dev/null
      meas tran o1n find v(xcopy.xdut.co1_n) at=$&tw > /dev/null
      meas tran o2f find v(xcopy.xdut.co2_f) at=$&tw > /dev/null
      meas tran o2n find v(xcopy.xdut.co2_n) at=$&tw > /dev/null
      let held = (o1f - o1n) + (o2n - o2f)
    end
    let e$k = 1e3 * ((p - n) - held)
  end
end

let shift = 0
foreach k 0 1 2 3 4 5 6 7
  let e_nom = tran1.e$k
  let e_early = tran2.e$k
  let e_late = tran3.e$k
  if abs(e_early - e_nom) > shift
    let shift = abs(e_early - e_nom)
  end
  if abs(e_late - e_nom) > shift
    let shift = abs(e_late - e_nom)
  end
  let frame_number = $k + 1
  echo "frame $&frame_number error $&e_nom mV, early $&e_early mV, late $&e_late mV"
end
echo "skew_shift_mv = $&shift"
.endc
.end
