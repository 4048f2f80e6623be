# Integrators wound up under overload

With a sine of 1.25 times full scale (160 LSB, 48 frames a period) the model's codes went to the wrong rail after each overload: code 0 while the input was at +137 to +154 LSB and code 255 at -137 to -160 LSB (controller bench around the model, ideal parameters, noise off). While the SAR is pinned, the residue it leaves is far larger than half an LSB, and the integrators kept adding it every frame. When the input came back into range the wound-up states carried the loop across to the other rail, and it took several frames to settle. A step from 12 codes at +136 LSB back to 0 rang for about five frames and gave a code of 0 on the way. A DC input beyond full scale on its own gave the right rail, because the loop never had to come back.

The controller now holds the integrators through an overload. A frame whose code is at the same rail as the last frame's (255 after 255, or 0 after 0) skips its write (int_en stays low in halves 21 to 23), and the next frame skips its swap (int_ph does not toggle), so the pair that was stacked stays stacked and both states keep their values. The code is complete when the eighth decision is taken at the start of half 20 and the write starts at half 21, so the decision costs no time.

The first cut held every frame with a full-scale code. Near full scale the fs/2 alternation of about ±5 LSB reaches a rail every other frame, and each held frame leaves its quantisation error unshaped, so the model's SNDR at tt fell from about 78 dB at -0.55 dBFS to 47 to 51 dB at -0.5 dBFS (`make plots`, level sweep). With the second full-scale code in a row as the condition, the alternation no longer triggers it, and the model at tt gives 78.2 dB at -0.5 dBFS, 77.0 dB at -0.3 dBFS and 56.1 dB at 0 dBFS, against 78 and 63 dB at -0.5 and 0 dBFS with no hold at all (`python3 scripts/level_sweep.py --params tt=... --levels ...` on the tt parameters of `make plots`). In range nothing changes: the sign-off benches never reach code 0 or 255 (the wake bench at plus and minus 0.9 of full scale gave codes 5 to 249), so their figures do not move.

With the hold, the 1.25 times full-scale sine gives 255 or 0 at the right rail and tracks the input again as soon as it comes back, and DC inputs of plus and minus 136 and 300 LSB stay pinned (`make test-rtl`, volcas_loop_tb).

On transistors, the wake bench with 1.6 V at the input (136.5 LSB, beyond the 128 LSB of full scale) gave sixteen valid codes of 255 after a wake-up of 1818 ns at tt (`signoff sim signoff/volcas.toml wake --corner tt --at vdiff=1.6`, extracted integrator, other cells schematic, with the hold as it is now). The return from an overload was run in the model only.
