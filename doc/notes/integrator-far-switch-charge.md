# Far write switch charge split the four buffer gains

The buffer bench prints four gains (BF1 and BF2, odd and even frames) and judges the one farthest from 0.96. With the 24 um far write switch the four differed by 0.013 to 0.018 at every corner, and BF1 even was always the highest (0.965, 0.978, 0.960 and 0.964 for BF1 odd, BF1 even, BF2 odd and BF2 even at tt, schematic). That spread used up almost a third of the 0.93 to 0.99 window.

The far plate opens first, while the near plate is still driven, so the far switch's channel charge stays on the 1 pF written capacitor. That charge is the gate area times the overdrive, and the overdrive follows the output level of the far-side follower. The far side therefore writes with a little more gain than the near side, about 3 % for the 24 um switch (W L Cox of about 70 fF against 1 pF, with roughly half of the charge going to the capacitor). Because each frame's input has its own split between the top plates and the stacked nodes, that one-sided gain shows up as a different differential gain in each of the four measurements, and it also adds about 0.015 to all of them.

A smaller far switch cuts both effects in proportion (buffer bench, schematic, follower 90/0.45 on four units):

| far switch | four gains at tt | four gains at ff_hot |
|---|---|---|
| 24 um | 0.960 to 0.978 | 0.948 to 0.965 |
| 12 um | 0.953 to 0.966 | 0.941 to 0.952 |

The far switch also sits in the write path, and at 12 um the settle bench gave 106.3 uV at ff_hot against 100 uV. A slower turn-off of the far switch (pull-ups of the far write NANDs at L = 2 um instead of 0.5 um) would return more of the charge to the follower, but it delayed the far switch past the near one (break before make -2.06 ns at tt) and the gain collapsed to 0.76, so the delay chain would have to change with it.

The far switch went to 8 um, with a fifth current-source unit per follower (25 uA). The higher gm paid for the slower far switch, and the settle runs gave 66.7, 40.0 and 83.9 uV at tt, ss_cold and ff_hot (schematic), with the four gains within 0.006 to 0.009 of each other at each corner. The cell now has six units (30 uA), which the hot crossings needed (see the note on write settling).
