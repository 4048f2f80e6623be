# Whole-circuit run time

The first whole-circuit decks used a 0.5 ns print step, which ngspice also takes as the largest time step, and the default sparse solver. One wake run (9.9 us) took 12.5 minutes of CPU and the first sine run (48 codes, 26 us of simulated time) was heading past 20 minutes. ngspice also tightens trtol to 1 whenever XSPICE devices are present, so the d_cosim controller and its bridges make every step more careful than a pure transistor run. Its override, `.option xtrtol=7`, cut a full-scale wake run from about 10 to 6.4 minutes of CPU, but it moved the 16-code mean at vdiff -1.35 V from 0.013 to -0.488 LSB (tt, schematic), so we keep the tight tolerance.

We moved the whole-circuit decks to KLU and a 2 ns step, which left the time step to the truncation-error control at the clock and switch edges, and cut the sine bench to one period of 16 codes at 125 kHz. A single-threaded run now costs about 35 to 60 s of CPU per microsecond of simulated time at tt, more with a full-scale input and on a loaded machine. Relaxing vntol and abstol changed nothing, gear integration took more steps, and a looser reltol was not taken because the integrator states matter at the 0.1 mV level. At tt and vdiff 0.3 V the 0.5 ns run and a 2 ns run with KLU gave the same first four valid codes (150, 157, 149, 156).

The kit-cell controller alone, about 1800 transistors, costs more per microsecond than the whole analog core, so the power bench simulates it for one running frame only.

## Measured cost of each bench

The table gives the user CPU time of one run of each bench on the schematic netlists, from `/usr/bin/time -v signoff sim signoff/volcas.toml BENCH --corner C --samples 0` on an 8-core machine with two to six other ngspice runs beside it. The wake rows are one third of the time for its three runs (vdiff 0.3, -1.35 and +1.35 V).

| Bench | Corner | CPU for one run (s) | Runs in `signoff run` |
|---|---|---|---|
| wake | tt | 431 | 9 (three corners, three inputs) |
| wake | ss_cold | 525 | |
| wake | ff_hot | 501 | |
| sine | tt | 451 | 1 |
| power (two decks) | tt | 326 | 1 |
| pd | tt | 127 | 3 |
| stack_skew | ss_cold, ff_hot | 193, 197 | 2 |
| stack | tt | 44 | 3 |
| buffer | tt | 29 | 63 (three nominal, 60 mismatch samples) |
| settle | tt | 9 | 3 |
| logic | none | 1.4 | 1 |

The longest single run is the wake bench at ss_cold, under 9 minutes of CPU. Alone, the runs of `signoff run` add up to about 130 CPU-minutes, of which the nine wake runs take a little over half and the 63 buffer runs nearly a quarter. Eight at a time they cost more: the whole CI job (`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 4cbbb93, under `/usr/bin/time -v`) took 23 min 1 s of wall time and 9271 s of user CPU (155 minutes) on an otherwise idle 8-core machine, and ended SIGNOFF OPEN with 12 of 19 items met.

A 3 us cut of the wake deck at tt (vdiff 0.3 V, `rusage all`) shows where the time goes. It took 7105 accepted and 1756 rejected time points with 3.7 Newton iterations each, and 74 % of the CPU went to loading the matrix, which is mostly device evaluation. The deck has 3473 equations for 611 MOSFETs, because the kit's model gives each device internal body nodes (rbodymod = 1) and internal drain and source nodes (a sheet resistance with nrd and nrs). The time points gather at the clock and control edges. Every half cycle takes about 19 points for the clock edge and the bridge events that follow it, and about 30 more where the drivers and the comparator switch. We tried two more settings on that cut. Device bypass (`.option bypass=1`) cut the analysis time by 6 % (118 s against 126 s), and a 5 ns largest step took 6 % fewer time points but no less time (141 s), both beside other runs. Neither gain is worth a change of the simulated circuit's numerics, so neither was kept. In the buffer bench, run beside the same cut, reltol = 1e-4 instead of 1e-5 cut a run from 38 to 23 s but moved the gain by 4.6e-4 (0.978095 to 0.977632 at tt), which mattered next to the 0.99 ceiling of that design, so the bench kept 1e-5 then.

## With the drawn integrator

The extracted integrator carries about 960 wiring capacitors, many of them between nets, and at reltol 1e-5 it doubled the time of a buffer run. At 1e-4 the gain moved by 2e-4 (0.969272 to 0.969049 at tt, extracted, beside the CI job), which the present design's 0.012 of room to the nearest limit can carry, so both buffer decks now use 1e-4. The whole-circuit runs on the extracted integrator cost about 15 % more than on the schematic in a 2.5 us cut of the wake deck.

The clean-clone CI job of commit 71755b9 (`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`, otherwise idle 8-core machine) took 41 min 55 s of wall time and 19,409 s of user CPU. The build took under half a minute and the drawn core's own sign-off ran beside the macro's. In the macro's run the 63 buffer runs took the first 9 minutes; each wake run then took about 12.5 minutes of wall time with eight runs sharing the machine, against 7 to 9 minutes of CPU alone on the schematic, and the nine of them with the sine, power, offset and stack_skew runs set the rest. The job is over the 30 minutes it aims at. The wake runs dominate and are fixed by the specification's rows (three inputs at three corners, 16 codes each), so the next cut has to come from the cost of a whole-circuit time step.
