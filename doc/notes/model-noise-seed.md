# Model noise ignored its seed in Verilator

Built with Verilator 5.046 (`verilator --binary --timing`), the model bench gave the same codes for every +model_seed with noise on, 80.39 dB at ff_hot for seeds 1 to 4 against 77.0 to 78.2 dB in Icarus. With noise off the two simulators gave the same codes over 4096 points, and a copy of the model with one $display in its initial block honoured the seed.

The model drew its noise with $dist_normal on four seed variables of the module, which its initial block set from +model_seed. Verilator takes the seed argument of $dist_normal as written and never read. It therefore found each seed written before it was read in every process that draws, and made it a local variable of that process, set to zero on each event (the generated C++ declares `seed_ktc = 0` at the top of each process, and `verilator --lint-only -Wall` calls the seeds unused). Every draw of a source was the first draw of seed zero, one fixed offset whatever the seed, so the Verilator runs had no noise at all. The $display read the seeds in the initial block, which kept them in the module. The order in which the initial block and the first draws ran played no part.

The model now draws from generators of its own, one xorshift64* state a source with a Box-Muller transform (Real-number model of the loop, section Noise sources). Each draw reads its state before it writes it, the states are seeded at the first draw instead of in an initial block, and each source draws in one process only. `make test` runs the model bench in both simulators (`make test-model-portable`) and fails on any code that differs. On the old model it fails at code 8 of the seed 3 record of the tt parameters (233 in Icarus, 232 in Verilator).
