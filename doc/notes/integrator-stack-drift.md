# Stack error drifts with zero residue

The stack bench holds tp and tn equal, so nothing closes the loop and both integrators run open. In the tt schematic run the error fp - fn at h5 alternated by about 5 to 6 mV from frame to frame, as the mirroring intends, but it also climbed by about 0.65 mV a frame (from 6.9 mV after the second frame to 17.3 mV after the sixteenth), so the 16-frame mean came out at 9.2 mV.

The climb is the small part of each fixed error that does not change sign between odd and even frames, integrated twice with gains of about 0.95. In the converter the SAR forces r + v1 + v2 to within one quantisation step, and a constant error d1 written into the first integrator then moves the mean residue by about d1, not by its integral. The bench figure is therefore a bound on the mirroring and not the dc_mean error. The frame-to-frame step and the skew shift are the useful numbers from it.
