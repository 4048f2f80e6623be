# Buffer gain over corners and mismatch

The buffer gain row wants every corner and every one of 20 mismatch samples at each corner between 0.93 and 0.99. We size the cell for 0.935 to 0.985, so that a renumbering of the devices, which moves every mismatch draw, still leaves room. The bench judges the one of its four gains (BF1 and BF2, odd and even frames) that lies farthest from 0.96, so the spread among the four counts as much as the spread over corners.

## What moves the gain

Three terms set the written gain.

- The follower's own gain, gm / (gm + gds). The follower drain sits on vss, so its drain-source voltage is the output level, which is 1.0 V at ss_cold but only 0.55 to 0.6 V at ff_hot. At L = 0.45 um the channel is short enough that gds at ff_hot costs almost 2 % more gain than at ss_cold.
- The far write switch charge, which adds gain on the far side only and splits the four gains apart (see the note on the far switch charge). At 24 um it added about 0.015 to the mean.
- The current source output conductance. Replacing the four source units by an ideal 20 uA source raised the follower gain by 0.0015 to 0.002 at every corner, so this term is small and nearly constant.

A DC sweep of one follower with its current source and bias switch, gate at 0.40 V, gave these gains (scratch deck on the kit models, schematic, bias from volcas_bias):

| follower W/L (um), source units | tt | ss_cold | ff_hot |
|---|---|---|---|
| 90/0.45, four | 0.950 | 0.959 | 0.941 |
| 90/0.5, four | 0.957 | 0.963 | 0.951 |
| 90/0.5, five | 0.957 | 0.963 | 0.952 |
| 90/0.55, four | 0.960 | 0.965 | 0.957 |
| 90/0.6, four | 0.964 | 0.967 | 0.961 |
| 90/0.7, four | 0.970 | 0.972 | 0.969 |
| 200/1.0, four | 0.982 | 0.982 | 0.982 |

A long follower is almost corner-independent, but its gain then sits near 0.98 before the switch charge is added, and nothing in the write path can bring it back to 0.96 by a ratio. Both plates of the written capacitor are driven while it is written, so a capacitive division between MIMs would need new devices in the write path. We took the middle road instead: L = 0.5 um halves the corner spread of the follower, and a smaller far switch removes most of the switch term.

## Attempts

Buffer bench, schematic. Each corner gives the judged gain and, in parentheses, the range of the four gains. Mismatch is 20 samples at each corner.

| design state | tt | ss_cold | ff_hot | mismatch | kept |
|---|---|---|---|---|---|
| follower 90/0.45, four units, far switch 24 um | 0.978 (0.960 to 0.978) | 0.984 (0.970 to 0.984) | 0.948 (0.948 to 0.965) | 0.946 to 0.992 over 60 samples, one ss_cold sample over 0.99 | no |
| follower L = 0.40 um | | 0.981 | 0.936 | not run | no, ff_hot lost three times as much as ss_cold |
| far switch 12 um | 0.953 (0.953 to 0.966) | 0.975 (0.964 to 0.975) | 0.941 (0.941 to 0.952) | not run | no, settle 106.3 uV at ff_hot |
| far write NAND pull-ups at L = 2 um | 0.761 | not run | 0.743 | not run | no, the far switch opened after the near one |
| follower 90/0.5, five units, far switch 8 um | 0.969 (0.961 to 0.969) | 0.975 (0.967 to 0.975) | 0.953 (0.953 to 0.961) | 0.9661 to 0.9700 at tt, 0.9739 to 0.9773 at ss_cold, 0.9521 to 0.9542 at ff_hot | yes |

The first row is the previous design state. The L = 0.40 um row comes from an earlier run with everything else as in the first row. On the schematic the kept state gave 66.7, 40.0 and 83.9 uV in the settle bench at tt, ss_cold and ff_hot (at most 100 uV), and a 16-frame mean stack error of 0.141, 0.167 and 0.118 mV in the stack bench at the same corners. The stack_skew bench gave 0.0045 mV at ss_cold and 0.0082 mV at ff_hot.

In the kept state every one of the 60 samples lies between 0.952 and 0.978, which leaves 0.017 below and 0.007 above the band we aim for. The mismatch spread itself shrank from about 0.006 either way to about 0.002. We have not separated how much of that came from the smaller far switch and how much from the longer follower. The mismatch runs are `signoff sim signoff/volcas.toml buffer --samples 20` at each corner.

The estimated wire loads (40 fF on each follower output, 100 fF on each near plate) are still in these runs, and the extracted layout will replace them.

On the drawn integrator, whose extraction replaces those loads, the clean-clone CI run of commit 71755b9 gave 0.969 at tt, ss_cold and ff_hot with nominal devices and 0.953 to 0.975 over the 60 mismatch samples (buffer bench, extracted integrator, reltol 1e-4), and 0.969 to 0.972 for the drawn core alone (buffer_core bench).


A sixth source unit per follower came later, for settling at 85 C. The gains it gives are in the note on write settling.
