# Integrator layout: via enclosures, MIM spacing and plate coupling

The drawn integrator places every device from the kit's Magic generators in rows. Each row drops its pins on metal2 into a channel of metal3 tracks below it, and metal4 spines join the tracks of a net across channels.

The first build failed DRC in both decks (Magic and the kit's KLayout deck, run by signoff on the layout):

| rule | cause | fix |
| --- | --- | --- |
| via2.4a, via2.5, via3.5 | the via pads were drawn at Magic's minimum contact size, which leaves less than 0.085 um of metal2 or metal3 on two adjacent sides | metal2 pads of 0.28 x 0.40 um and metal3 pads of 0.38 um at every via2, metal3 pads of 0.42 um at every via3 |
| capm.11, capm.2b | the metal3 island under the top-plate pin sat 0.95 um from the capm edge and 0.75 um from the bottom plate, and neighbouring MIM units were 0.6 um apart | the pins moved 2.2 um below the plate, and each MIM unit keeps 1.6 um of margin on both sides |
| m3.2 | two via pads of the same net on one 0.34 um track stuck out past it and left a notch under 0.3 um | tracks are drawn as wide as the pads (0.38 um) |
| m3.6 | a track whose only pin sat under its spine was a single pad of 0.18 um² | every track is at least 0.5 um long |

## Plate and gate parasitics

The first clean layout ran every spine in one field left of the rows. With the sizes of that time (follower L = 0.45 um, far write switch 24 um, four source units) and the integrator extracted, the buffer bench at tt gave a buffer gain of 0.927 for BF2 in odd frames and loop gains down to 0.834. Its extracted netlist showed 60 to 70 fF from each far plate to nets other than its own near plate, 22 fF between the plates of different capacitors (ce1_n to co2_f) and about 70 fF on each follower gate, mostly from long tracks and spines running side by side.

Two changes fixed most of it:

- The spines of nets that stay within the capacitor, plate and buffer rows now run in a band over the left end of those rows, next to the write and stack switches, and the write switches sit at the left end of each buffer row.
- The plate nets, follower gates and vbp get 2.4 um slots in the channels and 5 um slots in the band.

After both, the far plates carry 40 to 45 fF besides their own MIM, the follower gates 45 to 48 fF, and the largest coupling between different capacitors is 6 fF. With the same sizes, the buffer gains at tt rose to 0.957 to 0.968.

With follower L = 0.5 um, an 8 um far write switch and five source units, no mismatch and the integrator extracted, we got:

| run | corner | buffer gains | loop gains | vbp kick (mV) | break before make (ns) |
| --- | --- | --- | --- | --- | --- |
| buffer bench, schematic | tt | 0.961 to 0.969 | 0.947 to 0.968 | 22 | 2.6 |
| buffer bench, extracted | tt | 0.960 to 0.969 | 0.892 to 0.958 | 41 | 5.4 |
| buffer bench, extracted | ss_cold | 0.960 to 0.968 | 0.903 to 0.966 | 34 | 9.0 |
| buffer bench, extracted | ff_hot | 0.954 to 0.970 | 0.872 to 1.020 | 48 | 3.8 |

The drawn-core bench gave 0.969 at tt, 0.970 at ss_cold and 0.970 at ff_hot. The buffer gain keeps its schematic value, but the loop gains of the odd frames fall by about 5 %, because the follower gates now carry some 45 fF of wire, which shares charge with fp and fn when the inputs connect. The vbp kick at h19 doubles, and the break-before-make gaps grow because every logic net now carries about 20 fF of wire.

Each 15.65 um MIM unit also extracts about 22 fF between its own plates (the generator's cell extracted alone), so each integration capacitor carries about 55 fF of extracted plate-to-plate capacitance in parallel with its 1 pF. Two units for each capacitor keep this smaller than four units of 11.1 um would.

## Far-plate wiring

The far plates used to reach their clamps, stack switches and write switches through the shared channels and band spines, so each extracted 91 to 96 fF of wire and plate coupling, 20 to 26 fF of it to vss. The far-plate devices of each capacitor (write switch, stack switch, reset and power-down clamps) now sit together in the plate row, the p side (co1, ce2) left of the fp and fn clamps and the n side (ce1, co2) mirrored right of them. Each far plate drops from the capacitor channel on its own metal4 spine straight onto its group, and all four spines and all four capacitor-channel tracks are drawn to one length. Under the capacitors each far plate lies between its own near plate and the far plate of its chopped partner, with extra vss tracks beside the near plates. The vtcm MIM moved below the logic rows, which keeps the plate row low. Each follower gate in the plate channel runs between one ino and one ine track, because a difference between its couplings to the two chopper enables leaves an offset that the chopping does not cancel; without this balance the held state in the stack bench drifted by about 10 mV a frame (build/dev/layout2/stack_tt_v7).

Wiring from the extracted layout (`signoff extract signoff/integrator.toml volcas_integrator`), in fF; "own" is the coupling to the capacitor's own near plate, of which about 44 fF is the MIM units' own term:

| net | before: total / vss / own | after: total / vss / own |
| --- | --- | --- |
| co1_f, ce1_f, co2_f, ce2_f | 92.7 / 26.0 / 51.8, 92.1 / 20.0 / 53.7, 95.7 / 22.9 / 53.1, 91.2 / 21.4 / 50.9 | 78.9 / 18.1 / 49.4, 79.3 / 18.1 / 49.5, 79.5 / 18.1 / 49.6, 79.7 / 18.1 / 49.6 |
| co1_n, ce1_n, co2_n, ce2_n | 109, 114, 117, 110 | 125, 126, 135, 136 |
| fp, fn | 7.3, 7.3 | 10.2, 10.2 |
| tp, tn | 3.8, 3.8 | 4.0, 3.8 |
| out_a1, out_b1, out_a2, out_b2 | 98, 81, 75, 104 | 103, 109, 106, 109 |

Besides their own near plate, the far plates now carry 29.4 to 30.1 fF each (40.9 to 42.6 fF before). Each couples about 2.4 fF to its own far writer and about 1 to 1.3 fF to fp or fn. The near plates carry 12 to 26 fF more than before, mostly to vss, and the two written by the second buffer (co2, ce2) carry about 10 fF more than the other two. In each stacked pair the p and n near plates therefore differ by about 10 fF, with opposite signs in odd and even frames. The cell grew from 199 x 345 um to 206 x 390 um.

The stack bench (runs build/dev/layout2/stack_{tt,ss_cold,ff_hot}_v9, integrator extracted) gives a mean error of +0.38 mV at tt, +0.55 mV at ss_cold and +0.15 mV at ff_hot, against -1.63 mV at ff_hot before (build/dev/layout2/stack_ff_orig). The largest single error after a swap is 1.03 mV, at ss_cold. `signoff run signoff/integrator.toml` passes, with drawn-core buffer gains of 0.969 at tt, 0.972 at ss_cold and 0.969 at ff_hot.
