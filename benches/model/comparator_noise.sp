VOLCAS comparator input-pair noise at its evaluation operating point

* Estimate. model_params.py copies the comparator's tail and input pair from the cell as
* volcas_comparator_pair, and we hold them as they are early in an evaluation, with the tail
* on and both drains at 0.3 V, halfway from their reset level to the 0.6 V where the
* cross-coupled pair takes over. The script integrates the input-referred density from 1 MHz
* to 1/(2 T), with T the integration time of the offset deck. Noise slower than a frame acts
* as an offset, which the loop shapes, so the band starts at 1 MHz.
vpair vdda 0 {vdd}
vtail tail_gate 0 0
vinp inp 0 dc 0.4 ac 1
vinn inn 0 dc 0.4
vdrain drain 0 0.3
vsense_p drain_p drain 0
vsense_n drain_n drain 0
xpair inp inn tail_gate drain_p drain_n vdda volcas_comparator_pair

* noiseless 1 kOhm transimpedance on the differential drain current
hsense_p half 0 vsense_p 1k
hsense_n out half vsense_n -1k

* kit MIM density and edge growth at this corner, for the array capacitance behind sigma_ktc

* KLU stays off, since it breaks .noise
.control
set num_threads=1
noise v(out) vinp dec 20 1meg 10g
set wr_singlescale
wrdata comparator_noise.txt noise1.inoise_spectrum
.endc
.end
