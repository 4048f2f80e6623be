VOLCAS sampling noise: the charge one CDAC top plate keeps when smp_top opens

* Estimate from .noise, since ngspice has no periodic noise analysis. One side tracks with the top
* plate on vtcm and the bottom plates on the input, as in half cycles 1 and 2. When smp_top opens,
* the top plate keeps its charge, and once the bottom plates return to fixed levels that charge
* sets the top plate at v(top) - sum_i a_i v(b_i), a_i being the top-plate step of bottom plate b_i
* per volt (its DAC step over vref, passed in by model_params.py as a_s<i> and a_r<i>). The noise of
* that difference is what the sample keeps, and the tracking top plate's own noise is printed beside
* it. The two sides sample apart, so the differential figure is the square root of 2 times this.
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

* the top plate once the bottom plates are returned, noiseless
bfrozen frozen 0 v = v(top)
+ - {a_s11} * v(xdac.bs11) - {a_r11} * v(xdac.br11) - {a_s10} * v(xdac.bs10) - {a_r10} * v(xdac.br10)
+ - {a_s9} * v(xdac.bs9) - {a_r9} * v(xdac.br9) - {a_s8} * v(xdac.bs8) - {a_r8} * v(xdac.br8)
+ - {a_s7} * v(xdac.bs7) - {a_r7} * v(xdac.br7) - {a_s6} * v(xdac.bs6) - {a_r6} * v(xdac.br6)
+ - {a_s5} * v(xdac.bs5) - {a_r5} * v(xdac.br5) - {a_s4} * v(xdac.bs4) - {a_r4} * v(xdac.br4)
+ - {a_s3} * v(xdac.bs3) - {a_r3} * v(xdac.br3) - {a_s2} * v(xdac.bs2) - {a_r2} * v(xdac.br2)
+ - {a_s1} * v(xdac.bs1) - {a_r1} * v(xdac.br1) - {a_s0} * v(xdac.bs0) - {a_r0} * v(xdac.br0)

* KLU stays off, since it breaks .noise
.control
set num_threads=1
noise v(frozen) vin dec 20 1k 100g
noise v(top) vin dec 20 1k 100g

* noise1 and noise3 hold the spectra, noise2 and noise4 the totals
set wr_singlescale
wrdata sampling_noise.txt noise1.onoise_spectrum
wrdata sampling_noise_top.txt noise3.onoise_spectrum
let total_frozen = noise2.onoise_total
let total_top = noise4.onoise_total
echo "onoise_total_frozen = $&total_frozen"
echo "onoise_total_top = $&total_top"
.endc
.end
