VOLCAS integrator stack error with zero residue over 16 frames

.include $ROOT/benches/include/sources.sp

.param h = {tclk/2}
.param frame = {24*h}
.param t0 = {10*h}
.param edge = 100p
.csparam h = {h}
.csparam framec = {frame}
.csparam t0c = {t0}

* Three copies run side by side, each with its own bias cell. The first has nominal timing,
* the other two have int_en and int_ph moved against the rest of the controls.

* shared controls
vsmp smp_top 0 pulse(0 {vddd} {t0+h-edge/2} {edge} {edge} {2*h-edge} {frame})
vbias bias_en 0 pulse(0 {vddd} {t0+19*h-frame-edge/2} {edge} {edge} {5*h-edge} {frame})
vrst int_rst 0 pwl(0 {vddd} {t0+h-edge/2} {vddd} {t0+h+edge/2} 0)
vpd pd_a 0 0

* copy nom, skew 0
.param skew_nom = 0
vinten_nom int_en_nom 0 pulse(0 {vddd} {t0+21*h-frame-edge/2+skew_nom} {edge} {edge} {3*h-edge} {frame})
vph_nom int_ph_nom 0 pulse({vddd} 0 {t0+2*h-edge/2+skew_nom} {edge} {edge} {frame-edge} {2*frame})
xbias_nom ibias vbp_nom vtcm_nom pd_a vdda vss volcas_bias
cdacp_nom tp_nom vss 2.4p
cattp_nom tp_nom vss 2p
xrtp_nom tp_nom smp_top vtcm_nom vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rltp_nom tp_nom vtcm_nom 1g
ccp_nom fp_nom vss 10f
cdacn_nom tn_nom vss 2.4p
cattn_nom tn_nom vss 2p
xrtn_nom tn_nom smp_top vtcm_nom vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rltn_nom tn_nom vtcm_nom 1g
ccn_nom fn_nom vss 10f
xdut_nom tp_nom tn_nom fp_nom fn_nom vbp_nom vtcm_nom bias_en int_en_nom int_ph_nom int_rst pd_a vdda vss volcas_integrator

* copy early, skew -200p
.param skew_early = -200p
vinten_early int_en_early 0 pulse(0 {vddd} {t0+21*h-frame-edge/2+skew_early} {edge} {edge} {3*h-edge} {frame})
vph_early int_ph_early 0 pulse({vddd} 0 {t0+2*h-edge/2+skew_early} {edge} {edge} {frame-edge} {2*frame})
bibias_early vbias_sup ibias_early i = {ibias_a} * min(1, max(0, (v(vbias_sup) - v(ibias_early)) / 0.1))
xbias_early ibias_early vbp_early vtcm_early pd_a vdda vss volcas_bias
cdacp_early tp_early vss 2.4p
cattp_early tp_early vss 2p
xrtp_early tp_early smp_top vtcm_early vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rltp_early tp_early vtcm_early 1g
ccp_early fp_early vss 10f
cdacn_early tn_early vss 2.4p
cattn_early tn_early vss 2p
xrtn_early tn_early smp_top vtcm_early vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rltn_early tn_early vtcm_early 1g
ccn_early fn_early vss 10f
xdut_early tp_early tn_early fp_early fn_early vbp_early vtcm_early bias_en int_en_early int_ph_early int_rst pd_a vdda vss volcas_integrator

* copy late, skew 200p
.param skew_late = 200p
vinten_late int_en_late 0 pulse(0 {vddd} {t0+21*h-frame-edge/2+skew_late} {edge} {edge} {3*h-edge} {frame})
vph_late int_ph_late 0 pulse({vddd} 0 {t0+2*h-edge/2+skew_late} {edge} {edge} {frame-edge} {2*frame})
bibias_late vbias_sup ibias_late i = {ibias_a} * min(1, max(0, (v(vbias_sup) - v(ibias_late)) / 0.1))
xbias_late ibias_late vbp_late vtcm_late pd_a vdda vss volcas_bias
cdacp_late tp_late vss 2.4p
cattp_late tp_late vss 2p
xrtp_late tp_late smp_top vtcm_late vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rltp_late tp_late vtcm_late 1g
ccp_late fp_late vss 10f
cdacn_late tn_late vss 2.4p
cattn_late tn_late vss 2p
xrtn_late tn_late smp_top vtcm_late vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rltn_late tn_late vtcm_late 1g
ccn_late fn_late vss 10f
xdut_late tp_late tn_late fp_late fn_late vbp_late vtcm_late bias_en int_en_late int_ph_late int_rst pd_a vdda vss volcas_integrator

.options reltol=1e-4
.control
save v(fp_nom) v(fn_nom) v(xdut_nom.co1_f) v(xdut_nom.co1_n) v(xdut_nom.co2_f) v(xdut_nom.co2_n) v(xdut_nom.ce1_f) v(xdut_nom.ce1_n) v(xdut_nom.ce2_f) v(xdut_nom.ce2_n)
save v(fp_early) v(fn_early) v(xdut_early.co1_f) v(xdut_early.co1_n) v(xdut_early.co2_f) v(xdut_early.co2_n) v(xdut_early.ce1_f) v(xdut_early.ce1_n) v(xdut_early.ce2_f) v(xdut_early.ce2_n)
save v(fp_late) v(fn_late) v(xdut_late.co1_f) v(xdut_late.co1_n) v(xdut_late.co2_f) v(xdut_late.co2_n) v(xdut_late.ce1_f) v(xdut_late.ce1_n) v(xdut_late.ce2_f) v(xdut_late.ce2_n)
let tstop = t0c + 16*framec + 5*h + 2n
tran 0.2n $&tstop 0 2n

* The error of frame k is fp - fn at the first decision of frame k + 1 minus what the two
* capacitors written in frame k held just before their write switches opened.
let sum_nom = 0
let worst_nom = 0
let sum_early = 0
let worst_early = 0
let sum_late = 0
let worst_late = 0
let shift = 0
let k = 0
while k < 16
  let tw = t0c + (k + 1)*framec - 0.3n
  let td = t0c + (k + 1)*framec + 5*h + 1n
  let even = k - 2*floor(k/2)
  meas tran p_nom find v(fp_nom) at=$&td > /dev/null
  meas tran n_nom find v(fn_nom) at=$&td > /dev/null
  if even < 0.5
    meas tran ce1_f_nom find v(xdut_nom.ce1_f) at=$&tw > /dev/null
    meas tran ce1_n_nom find v(xdut_nom.ce1_n) at=$&tw > /dev/null
    meas tran ce2_f_nom find v(xdut_nom.ce2_f) at=$&tw > /dev/null
    meas tran ce2_n_nom find v(xdut_nom.ce2_n) at=$&tw > /dev/null
    let held_nom = (ce1_n_nom - ce1_f_nom) + (ce2_f_nom - ce2_n_nom)
  else
    meas tran co1_f_nom find v(xdut_nom.co1_f) at=$&tw > /dev/null
    meas tran co1_n_nom find v(xdut_nom.co1_n) at=$&tw > /dev/null
    meas tran co2_f_nom find v(xdut_nom.co2_f) at=$&tw > /dev/null
    meas tran co2_n_nom find v(xdut_nom.co2_n) at=$&tw > /dev/null
    let held_nom = (co1_f_nom - co1_n_nom) + (co2_n_nom - co2_f_nom)
  end
  let e_nom = 1e3 * ((p_nom - n_nom) - held_nom)
  let sum_nom = sum_nom + e_nom
  if abs(e_nom) > worst_nom
    let worst_nom = abs(e_nom)
  end
  meas tran p_early find v(fp_early) at=$&td > /dev/null
  meas tran n_early find v(fn_early) at=$&td > /dev/null
  if even < 0.5
    meas tran ce1_f_early find v(xdut_early.ce1_f) at=$&tw > /dev/null
    meas tran ce1_n_early find v(xdut_early.ce1_n) at=$&tw > /dev/null
    meas tran ce2_f_early find v(xdut_early.ce2_f) at=$&tw > /dev/null
    meas tran ce2_n_early find v(xdut_early.ce2_n) at=$&tw > /dev/null
    let held_early = (ce1_n_early - ce1_f_early) + (ce2_f_early - ce2_n_early)
  else
    meas tran co1_f_early find v(xdut_early.co1_f) at=$&tw > /dev/null
    meas tran co1_n_early find v(xdut_early.co1_n) at=$&tw > /dev/null
    meas tran co2_f_early find v(xdut_early.co2_f) at=$&tw > /dev/null
    meas tran co2_n_early find v(xdut_early.co2_n) at=$&tw > /dev/null
    let held_early = (co1_f_early - co1_n_early) + (co2_n_early - co2_f_early)
  end
  let e_early = 1e3 * ((p_early - n_early) - held_early)
  let sum_early = sum_early + e_early
  if abs(e_early) > worst_early
    let worst_early = abs(e_early)
  end
  meas tran p_late find v(fp_late) at=$&td > /dev/null
  meas tran n_late find v(fn_late) at=$&td > /dev/null
  if even < 0.5
    meas tran ce1_f_late find v(xdut_late.ce1_f) at=$&tw > /dev/null
    meas tran ce1_n_late find v(xdut_late.ce1_n) at=$&tw > /dev/null
    meas tran ce2_f_late find v(xdut_late.ce2_f) at=$&tw > /dev/null
    meas tran ce2_n_late find v(xdut_late.ce2_n) at=$&tw > /dev/null
    let held_late = (ce1_n_late - ce1_f_late) + (ce2_f_late - ce2_n_late)
  else
    meas tran co1_f_late find v(xdut_late.co1_f) at=$&tw > /dev/null
    meas tran co1_n_late find v(xdut_late.co1_n) at=$&tw > /dev/null
    meas tran co2_f_late find v(xdut_late.co2_f) at=$&tw > /dev/null
    meas tran co2_n_late find v(xdut_late.co2_n) at=$&tw > /dev/null
    let held_late = (co1_f_late - co1_n_late) + (co2_n_late - co2_f_late)
  end
  let e_late = 1e3 * ((p_late - n_late) - held_late)
  let sum_late = sum_late + e_late
  if abs(e_late) > worst_late
    let worst_late = abs(e_late)
  end
  if abs(e_early - e_nom) > shift
    let shift = abs(e_early - e_nom)
  end
  if abs(e_late - e_nom) > shift
    let shift = abs(e_late - e_nom)
  end
  let frame_number = k + 1
  let held_mv = 1e3 * held_nom
  echo "frame $&frame_number held $&held_mv mV, error $&e_nom mV, early $&e_early mV, late $&e_late mV"
  let k = k + 1
end
let mean = sum_nom / 16
echo "mean_error_mv = $&mean"
echo "max_swap_error_mv = $&worst_nom"
echo "skew_shift_mv = $&shift"
.endc
.end
