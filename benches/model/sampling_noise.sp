VOLCAS sampling noise: noise on one CDAC top plate while it tracks

* Estimate. One side tracks with the top plate on vtcm and the bottom plates on the input, as in
* half cycles 1 and 2, and model_params.py integrates the top plate's noise, which is what the
* plate keeps when smp_top opens. The two sides sample apart, so the differential figure is the
* square root of 2 times this.
.include $ROOT/benches/include/sources.sp

* input through the bench's 1 kOhm, the switch gate at its bootstrapped level
vin vin_src 0 dc 0.75 ac 1
rin vin_src vin 1k
vgate gate 0 {0.75 + vdd}
vsmp_top smp_top 0 {vddd}
vsmp_in smp_in 0 {vddd}
vpd pd_a 0 0
vtcm vtcm 0 0.4

* plate drivers idle
vup up 0 0
vdn dn 0 0

xdac vin gate top vtcm smp_top smp_in up up up up up up up up up up up up
+ dn dn dn dn dn dn dn dn dn dn dn dn pd_a vref vdda vss volcas_cdac

* integrator and comparator loads on the top plate
cint top 0 20f
ccmp top 0 10f

* KLU stays off, since it breaks .noise
.control
set num_threads=1
noise v(top) vin dec 20 1k 100g
set wr_singlescale
wrdata sampling_noise.txt noise1.onoise_spectrum
let total = noise2.onoise_total
echo "onoise_total_top = $&total"
.endc
.end
