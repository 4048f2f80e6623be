VOLCAS integrator write noise: differential noise on the capacitors that the followers write

* Estimate. We hold the integrator in the write of an int_ph low frame, where the followers drive
* ce1 and ce2, and model_params.py integrates the noise across each from 1 MHz to 10 GHz, which
* is what the capacitor keeps when its write switches open. The chopping moves the followers'
* flicker noise and offset to fs/2, so the band starts at fs/2 and the offset is in q.
.include $ROOT/benches/include/sources.sp

xbias ibias vbp vtcm pd_a vdda vss volcas_bias

* top plates as in the buffer deck, with vdp as the array on tp
vdp dp 0 dc 0.75 ac 1
cdp dp tp 2.4p
cdn vss tn 2.4p
catp tp vss 2p
catn tn vss 2p

* comparator inputs
ccp fp vss 10f
ccn fn vss 10f

* The top plates and comparator inputs float in the circuit. These resistors only give them a DC
* level, and are noiseless so that their kT/C stays out of the written noise.
rltp tp vtcm 1g noisy=0
rltn tn vtcm 1g noisy=0
rlfp fp vtcm 1g noisy=0
rlfn fn vtcm 1g noisy=0

* write of an int_ph low frame
vbias bias_en 0 {vddd}
vinten int_en 0 {vddd}
vph int_ph 0 0
vrst int_rst 0 0
vpd pd_a 0 0

xdut tp tn fp fn vbp vtcm bias_en int_en int_ph int_rst pd_a vdda vss volcas_integrator

* KLU stays off, since it breaks .noise
.control
set num_threads=1
noise v(xdut.ce1_n, xdut.ce1_f) vdp dec 20 1meg 10g
noise v(xdut.ce2_f, xdut.ce2_n) vdp dec 20 1meg 10g

* noise1 and noise3 hold the spectra, noise2 and noise4 the totals
set wr_singlescale
wrdata integrator_noise_bf1.txt noise1.onoise_spectrum
wrdata integrator_noise_bf2.txt noise3.onoise_spectrum
let total_bf1 = noise2.onoise_total
let total_bf2 = noise4.onoise_total
echo "onoise_total_bf1 = $&total_bf1"
echo "onoise_total_bf2 = $&total_bf2"
.endc
.end
