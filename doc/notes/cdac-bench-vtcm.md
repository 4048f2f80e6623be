# Tracking error from the vtcm source in a one-sided bench

With only one CDAC side in the bench, a full-scale input step pushes about 3.6 pC into vtcm during tracking. Through the bench source of 1 kOhm with 10 pF the top plates were still about 25 mV off vtcm at the sampling instant, and the current that kept flowing gave a bottom-plate tracking error of 4.8 mV. With a stiff vtcm (1 nF) the same circuit tracked to 0.09 mV.

In the converter the two sides move in opposite directions and share vtcm, so the bench now runs the opposite side as a mirror image. vtcm then carries only the common-mode charge, and the tracking error is about 0.15 mV at tt. Note that volcas_bias must still absorb the common-mode part, which a change of input common mode between frames brings.
