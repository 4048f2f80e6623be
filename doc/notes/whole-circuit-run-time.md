# Whole-circuit run time

The first whole-circuit decks used a 0.5 ns print step, which ngspice also takes as the largest time step, and the default sparse solver. One wake run (9.9 us) took 12.5 minutes of CPU and the first sine run (48 codes, 26 us of simulated time) was heading past 20 minutes. ngspice also tightens trtol to 1 whenever XSPICE devices are present, so the d_cosim controller and its bridges make every step more careful than a pure transistor run. Its override, `.option xtrtol=7`, cut a full-scale wake run from about 10 to 6.4 minutes of CPU, but it moved the 16-code mean at vdiff -1.35 V from 0.013 to -0.488 LSB (tt, schematic), so we keep the tight tolerance.

We moved the whole-circuit decks to KLU and a 2 ns step, which left the time step to the truncation-error control at the clock and switch edges, and cut the sine bench to one period of 16 codes at 125 kHz. A single-threaded run now costs about 35 to 60 s of CPU per microsecond of simulated time at tt, more with a full-scale input and on a loaded machine. Relaxing vntol and abstol changed nothing, gear integration took more steps, and a looser reltol was not taken because the integrator states matter at the 0.1 mV level. At tt and vdiff 0.3 V the 0.5 ns run and a 2 ns run with KLU gave the same first four valid codes (150, 157, 149, 156).

The kit-cell controller alone, about 1800 transistors, costs more per microsecond than the whole analog core, so the power bench simulates it for one running frame only.
