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

## Cutting the CI time

The clean-clone CI job of commit d060f18 took 41 min 18 s of wall time locally and 34 min 15 s (2055 s) on the CI service, both over the 30 minutes it aims at. Its run folders put the macro's runs at about 18,500 slot-seconds (the wall time of each run, summed; eight run at a time): wake 7430 (nine runs), buffer 5280 (63), offset 1641 (5), stack_skew 1005 (2), sine 789, dac_weights 674 (16), pd 589 (3), power about 550, stack 486 (3), settle 83 (3). A list-scheduling estimate of the same runs in signoff's order matched the service's time within 7 %, so the job is bound by the sum of the work, not by its longest run, and every bench had to get cheaper. Five changes were kept; none touches a circuit, a limit or a row.

| Change | Benches | Evidence | Saving |
|---|---|---|---|
| `.option xtrtol=2` | whole circuit: wake, sine, offset, pd, power's analog deck | 3 us cut of the wake deck at tt, vdiff 0.3 V, extracted integrator, against the same cut at reltol 1e-4 (below) | 17 % fewer time points, 12 to 24 % less CPU |
| four frames instead of five | buffer (signoff/volcas.toml) and buffer_core (signoff/integrator.toml) | gain 0.969049 / 0.969455 / 0.969072 at tt / ss_cold / ff_hot before and after, break-before-make unchanged | 11 to 14 % |
| KLU | buffer, buffer_core, settle, stack, stack_skew, dac_weights | gain, settle error, stack error and DAC weights the same to the printed digits; skew shift 0.0222 against 0.0220 mV | 12 to 21 % |
| one integrator copy run three times (alterparam and reset) instead of three copies side by side | stack_skew | per-frame stack errors within 9 uV of the three-copy deck at ss_cold; the figure went from 0.0166 to 0.0222 mV (the copies no longer share the supply resistors) | 54 % |
| largest step 0.5 ns instead of 0.2 ns | dac_weights | tt sample 1: largest weight error 0.0473 LSB before and after, SNDR estimate 80.7 and 81.2 dB | 43 % |

The figures of the table come from direct ngspice runs of signoff's run folders with `set num_threads=1`, four to twelve at a time on the 8-core machine, and from `signoff sim signoff/volcas.toml stack_skew --corner ss_cold`, `signoff sim signoff/volcas.toml buffer --corner ss_cold --samples 0` and `signoff sim signoff/volcas.toml dac_weights --corner tt`.

A sixth, a 5 ns largest step in the buffer decks instead of 1 ns, cut a further 12 to 21 % at the sign-off corners and moved the gain there by 2e-4 or less, and it was in the first CI run below. The crossing runs then showed it moving the gain at ss 1.71 V 85 C (the crossing closest to the 0.93 floor) from 0.93357 to 0.93453. Against a reference with a 0.2 ns step and reltol 1e-5 (0.933512) the error was 1.0e-3 at 5 ns, 3.1e-4 at 2 ns and 1.5e-4 at 1 ns, and at that crossing the larger step saved no time, so the decks went back to 1 ns.

For the DAC weights, tt sample 1 gave the same largest weight error (0.0473 LSB) at 0.1, 0.2 and 0.5 ns and SNDR estimates of 80.9, 80.7 and 81.2 dB: the estimate moves by a few tenths of a dB with any change of the numerics, as a loop simulation around slightly different weights does, and 0.5 ns is no further from the 0.1 ns run than 0.2 ns was.

### The truncation-error tolerance of the whole-circuit runs

ngspice sets trtol to 1 when a circuit holds XSPICE devices, seven times tighter than its default, and `.option xtrtol` sets it back. The first attempt (xtrtol = 7, above) moved a 16-code mean by half an LSB and was dropped. This time the same 3 us cut of the wake deck ran at several settings and each run's integrator states (the eight far plates of Co1, Ce1, Co2 and Ce2, fp and fn) were compared 1 ns before each of the 40 comparator clocks after wake-up with a reference run at reltol 1e-4, along with the 40 decisions:

| Setting | Accepted / rejected points | CPU (s, five to six runs at a time) | Largest state error (mV) | Decisions unlike the reference |
|---|---|---|---|---|
| reltol 1e-4 (reference) | 13,758 / 4119 | 327 | - | - |
| trtol 1 (before) | 7304 / 1905 | 177 to 213 | 0.29 | 0 |
| xtrtol 2 (kept) | 6088 / 1426 | 156 to 162 | 0.35 | 0 |
| xtrtol 3 | 5491 / 1068 | 152 to 162 | 0.57 | 0 |
| xtrtol 7 | 4483 / 579 | 131 | 1.9 in the first conversion | decisions part after 1 us |
| bypass = 1 | 7303 / 1908 | 152 | 1.47, growing through each conversion | 0 |
| xtrtol 3, reltol 5e-4 | 6568 / 1650 | 199 | 0.36 | 8, from 2168 ns |

At xtrtol = 2 the states stay as close to the reference as before (0.35 against 0.29 mV, a thirtieth of an LSB at the comparator); at 3 the error doubles, and device bypass lets the error grow through each conversion, so neither was taken. A perf profile of a 1 us cut put 86 % of the time in ngspice itself and under 0.2 % in the Icarus controller and its bridges, and half of the time points fall within 2 ns after a clock edge, where the bridges, the plate drivers and the comparator switch in turn.

With xtrtol = 2 the wake bench at ss_cold (`signoff sim signoff/volcas.toml wake --corner ss_cold`, extracted integrator) gave dc_mean 0.025 LSB, wakeup 1817.9 ns and function 0.0125 / -0.0125 LSB at -1.35 / +1.35 V, against 0.025, 1818 and -0.050 / -0.013 in the CI run of 71755b9. The codes agree with the earlier run for the first two to six codes and then part by one LSB here and there, as a noise-shaping loop does when one decision near its threshold goes the other way; the 16-code means stay within 0.07 LSB of each other.

With these changes and the 5 ns buffer step the clean-clone CI job of commit a0f7b82 (`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`, the shared lock beside the clone, otherwise idle 8-core machine) took 23 min 3 s of wall time and 10,102 s of user CPU, against 41 min 18 s and 17,526 s for commit d060f18 on the same machine. In the macro's run the 63 buffer runs took 181 s (18 to 41 s each, eight at a time, against 48 to 155 s before), the nine wake runs 561 to 592 s each (775 to 888 s before), the five offset runs about 225 s each (310 to 341 s), the two stack_skew runs 96 and 98 s (476 and 529 s), and the spec check as a whole 1347 s. Some of the earlier run's slowness, above all the 130 to 155 s buffer runs of its first four minutes, is not explained by these changes and may have come from other work on the machine at the time; the CI service timed the earlier commit at 34 min 15 s. The same job on a clean clone with nothing beside it (no shared lock, which signoff marks not applicable), started right after on the same machine, took 27 min 59 s and 12,094 s of user CPU for the same runs (wake runs 686 to 783 s each), ending SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn core. The same runs took a fifth more CPU, so the machine ran slower during that job, and the margin under 30 minutes was two minutes in the slowest state seen here.

On the final state of these changes (buffer step back at 1 ns) the clean-clone CI job of commit dc527d6, with the shared lock beside it, took 27 min 29 s of wall time and 11,787 s of user CPU, exit 0. The buffer runs took the first 218 s, the nine wake runs 656 to 734 s each, the five offset runs 268 to 280 s, the two stack_skew runs 145 and 131 s, and the spec check 1587 s. In signoff's order the last two wake runs (ff_hot at -1.35 and +1.35 V) start only when the first three wake runs end, at 875 s, and end at 1581 s, while six of the eight slots stand idle for their last two minutes. So the job's length is now the buffer phase plus two wake runs in a row, about 1600 s on this machine, and the next cut has to come from the cost of a wake run itself; more parallel work would not shorten it. The same commit on a clean clone with nothing beside it, started right after, took 28 min 47 s and 12,475 s of user CPU, exit 0: its buffer phase took 322 s (30 to 65 s a run) and its wake runs 669 to 705 s, so the machine ran slower again, and the margin under 30 minutes was 73 s. The truncation-error setting xtrtol = 3 would take about a tenth off each wake run, at twice the state error of xtrtol = 2 (0.57 against 0.35 mV); it was not taken.

## The model and agreement benches

The clean-clone CI job of commit eb2fd3a, which first held the model and agreement benches, took 46 min 17 s of wall time and 19,607 s of user CPU on the 8-core machine, with one more ngspice run beside it for its first 25 minutes. The agreement bench's whole-circuit run is the wake deck at 0.3 V, and in that job each took 16 to 17 minutes of wall time, the longest single runs of the job; the wake runs took 12 to 15 minutes. A model bench run took about 3.5 minutes, most of it in the eight-frame integrator deck (77 s of CPU alone at tt, 92 s beside five other runs) and the CDAC deck (about 22 s). A 2 ns largest step in the integrator deck moved its fitted coefficients by under 2e-4 but took longer (88 s against 77 s), so the deck keeps 1 ns. The job now costs about 327 CPU-minutes, so on a machine with 2 cores it would take well over the 120 minutes that CI has there; the agreement runs (three whole-circuit runs that no other bench can share) and the model runs under mismatch are the new part of that cost.

## With the routed controller and the controller bench

The clean-clone CI job of commit 6f80c83 (`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`, the shared lock beside the clone, one 128-code spectrum record running beside it on the 8-core machine) took 39 min 33 s of wall time and 14,658 s of user CPU, exit 0. The build, with the controller's OpenROAD flow, took about 3 minutes, and the drawn core's sign-off starts at its beginning. The macro's spec check took 2014 s and its faults 178 s.

The run folders put the spec check at about 15,700 slot-seconds (the wall time of each run, summed): wake 5894 (nine runs, 655 s each on average, 694 s at most), buffer 2385 (63), agree 2193 (three, 745 s at most), model 1274 (11), offset 1262 (5), power 794 (one, now the routed controller's deck after the analog one), sine 660, pd 517 (3), stack 371 (3), stack_skew 313 (2), settle 65 (3). Spread over 8 slots that is 1960 s, so the job is still bound by the sum of the work. The 22 whole-circuit runs (wake, agree, offset, sine, power, pd) hold about 11,300 slot-seconds of it, and every one of them is set by a row's record length at xtrtol 2. The job stays over its 30-minute aim, and at 244 CPU-minutes it would need about 122 minutes on a 2-core machine, just over the 120 that CI has there. A further cut has to come from the cost of a whole-circuit time step (about 70 s of CPU a simulated microsecond, three quarters of it in the evaluation of about 740 MOSFETs, 442 of them in the two CDAC sides), not from the benches' lengths.

The same job on a clean clone of commit 4fd80ea (documentation changes only) with nothing beside it, started when the first ended, took 37 min 59 s and 14,689 s of user CPU, exit 0, with the spec check at 1874 s and the faults at 200 s.

## With the wake-up figures from the agreement run

The locked limits now read dc_mean and wakeup from the agreement bench (transistor_error_lsb and wakeup_ns of its whole-circuit run at 0.3 V), so the wake bench runs only at -1.35 and +1.35 V for the function row. `signoff sim signoff/volcas.toml wake --corner tt` now starts tt_vdiff_-1.35 and tt_vdiff_1.35 and no run at 0.3 V. The agreement bench prints its transistor figures before it builds the model, and at tt (`signoff sim signoff/volcas.toml agree --corner tt`) it gave the codes of the wake bench's 0.3 V run of the baseline below, one for one, with transistor_error_lsb 0.0250 and wakeup_ns 1817.98 against dc_mean 0.0250 and wakeup 1817.98 there.

### Baseline

The clean-clone CI job of commit 5fa5fa2 (`/usr/bin/time -v bash .ci/run`, no shared lock beside the clone) took 59 min 58 s of wall time and 15,823 s of user CPU, exit 0, SIGNOFF PASS for both configurations. Other work kept the 8-core machine at a load of 11 to 14 for most of it, so its wall times say little. The macro's spec check took 3230 s and its faults 146 s.

signoff's runs print no CPU time, so the split below comes from the run folders. Each run's wall time (its command file to its last file) was summed per bench, 25,493 slot-seconds in all, and scaled by 0.59 so that the sum matches the job's user CPU less the build, the flow (about 270 s), the script tests, the drawn core's sign-off (about 130 s) and the faults (about 350 s). The scaling is only an estimate. The same integrator frames deck took 67 s of CPU at the start of the spec check, with every slot busy, and 32 to 38 s in the fault phase, so a run's CPU moves by up to a factor of 2 with the load on the machine.

| Bench | Runs | Slot-seconds | CPU, estimate (s) |
|---|---|---|---|
| wake | 9 (three corners, vdiff 0.3, -1.35 and +1.35 V) | 9180 | 5400 |
| buffer | 63 (three nominal, 60 mismatch samples) | 4393 | 2580 |
| agree | 3 | 4227 | 2490 |
| model | 11 (three nominal, 8 samples at ff_hot) | 1788 | 1050 |
| offset | 5 samples at tt | 1506 | 890 |
| power (analog and routed-controller decks) | 1 | 1310 | 770 |
| sine | 1 | 1026 | 600 |
| pd | 3 | 908 | 530 |
| stack | 3 | 626 | 370 |
| stack_skew | 2 | 387 | 230 |
| settle | 3 | 133 | 80 |
| logic, flow | 2 | 7 | 5 |

The whole-circuit runs (wake, agree, sine, offset, pd and power) hold about 70 % of it. In the power bench the routed controller alone (1.5 us) took 15.5 minutes of wall time against 6.3 for the analog deck. A 0.3 us cut of it spent 20 s reading the kit's cell library and 76 s on 491 time points.

### Cuts

| Cut | Benches | Evidence | Saving, estimate (s) |
|---|---|---|---|
| dc_mean and wakeup read from the agreement run (locked limits) | wake at 0.3 V, three runs no longer made | above | 1830 |
| codes read 25 ns after they load instead of 250 ns, and each deck stopped after its last code: wake and agreement runs at 9.5 us (9.75 before), sine at 9.45 us (9.7), offset at 3.5 us (3.8) | wake (6 runs), agree (3), sine, offset (5) | The code bits change within 0.1 ns of valid's rise in the baseline's wake record at tt and 0.3 V. The wake run at tt and -1.35 V, the sine run at tt and offset samples 1 and 2 at tt wrote records equal to the baseline's line for line up to the new stop time (the sine record's last point aside, which the stop time sets), and every figure is the same. | 230 (wake 90, agree 55, sine 15, offset 70) |
| each noise source alone only at the nominal corners, while a mismatch sample (SIGNOFF_SEED set) runs the model with noise off and with every source | model, 8 samples | ff_hot samples 1 and 2: parameters, sndr_noise_off_db, sfdr_db, signal_dbfs and sndr_db as in the baseline (77.02 and 76.71 dB), the four sndr_*_only_db figures left out, and the nominal ff_hot run unchanged | 80 |
| own rows ordered longest first (offset, stack_mean, stack_skew, sndr_mismatch, pd_floating, agree_codes) | none | signoff starts the runs in the order of the rows that need them, the locked rows first: in the baseline the model, agreement and buffer runs started first although the configuration listed the wake bench first | wall time on few cores only |

Together these take about 2150 s off the baseline, 14 %, so the job should cost about 13,700 s of user CPU on that machine, about 0.86 of the baseline. That is short of three quarters. The runs measured for the table, one at a time beside one other run of ours and the other work on the machine, took 531 s of CPU for the wake run at tt and -1.35 V, 573 s for the sine run, 191 s for an offset sample, 611 s for the agreement bench at tt (its transistor run ended 560 s into 625 s of wall time) and 231 s for the model bench at ff_hot with two samples. The agreement bench at tt with the 9.5 us deck gave the same codes and figures as with the 9.75 us one, but took 700 s of CPU while other work raised the load to 9, so single runs on this machine cannot show a cut of a few percent. The saving of the shorter decks is estimated from the simulated time they leave out.

Most of the rest is fixed by the rows: the 19 whole-circuit runs at their record lengths and the whole-circuit numerics, and the buffer bench's 60 mismatch samples, which stop after the fourth frame that the gains read (a direct run at tt took 30 s, 29 of them in the transient). Three smaller items remain, none of them taken here:

- The integrator frames deck of the model's parameters runs eight frames at reltol 1e-4 in each of the 11 model runs, the three agreement runs and the three model runs of the CDAC fault, about 55 s each, or 940 s a job. Fewer frames would leave the fits with fewer spare rows, so the fits' residual notes would check less.
- The agreement bench measures the same block decks as the model bench at each nominal corner (60 to 85 s of CPU a corner, about 200 s a job), because benches share no results.
- The flow took 270 s of CPU at one and at two threads alike, with the same reports and routed netlist, and about half of it is the stock flow's pin access, which runs once before global routing and again before detailed routing.

### Model records on the Verilator build

The model and agreement benches, and the scripts that run model records outside CI, now run the Verilator build of the model bench (`make model` builds it beside the Icarus one). It gives the Icarus build's codes for every seed (`make test-model-portable` in `make test`) and runs a 4096-point record in 0.13 s of CPU against 6.97 s in Icarus (tt parameters, one run each on this machine). A model bench run makes six such records at a nominal corner and two under a mismatch sample, and the sign-off job makes about 52 of them with the CDAC fault, so the cut is about 350 s. The Verilator build costs about 18 s once. The model bench at tt (`signoff sim signoff/volcas.toml model --corner tt --samples 0 -j 1`) took 84 s of user CPU, of which the integrator frames deck took 60 s of wall time, the DAC weights deck 19 s, the comparator decks 8 s, the .noise decks 8 s and the six records 1.5 s.

### Where the rest goes

A 2.5 us cut of the agreement bench's whole-circuit deck at tt with `.option acct` took 6136 time points (1151 of them rejected) and 22,679 Newton iterations. Of its 192 s of analysis, 141 s went into loading the matrix, that is evaluating the devices, 19 s into factoring and 5 s into solving. A profile of a 1.2 us cut (`perf record`) put 87.5 % of the samples in ngspice itself, 5.7 % in the maths library and 0.03 % in Icarus's libvvp with the d_cosim bridge, so the controller's cosimulation costs nothing worth cutting. A buffer bench run at tt took 34 s of CPU for 5035 time points, about twice the number that its 1 ns largest step alone would set, so its cost too comes from the truncation error of its edges. Cutting either further means a looser tolerance or a longer step, which changes the numerics that the rows were signed off with, so it was not done.

### Result

The clean-clone CI job of commit c350f1a (`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`, the shared lock beside the clone, 8-core machine otherwise idle) took 37 min 2 s of wall time and 14,048 s of user CPU, exit 0, SIGNOFF PASS for both configurations (macro spec check 1724 s, faults 172 s). Just before it, on the same machine, commit 5fa5fa2 took 43 min 33 s and 16,776 s with only short probe runs beside it, and earlier 59 min 58 s and 15,823 s beside other work, so the same job's CPU moves by several percent with the machine's state. The cuts bring the job to 0.84 of the quieter baseline, not the 0.75 aimed at, and it stays over 30 minutes. Both stand on the pending list (ci-time).

### A faster machine

The clean-clone CI job of commit 2ba5383, the first with six current-source units a follower, took 13 min 54 s of wall time and 5,152 s of user CPU on another 8-core machine (macro spec check 622 s, faults 60 s). The job of 70818cc, whose code is that of c350f1a, took 13 min 25 s and 5,024 s there, run the same way just after it. Against the 14,048 s of c350f1a above, that machine is about 2.8 times as fast, so the job's CPU and wall time are only compared on one machine. Even there they move: a later run of 8725d47, which changes documents only, took 16 min 11 s and 6,174 s, 20 % more CPU than 2ba5383 for the same code and the same figures.
