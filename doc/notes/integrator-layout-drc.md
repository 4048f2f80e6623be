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

With the present sizes (follower L = 0.5 um, far write switch 8 um, five source units), no mismatch and the integrator extracted, we get:

| run | corner | buffer gains | loop gains | vbp kick (mV) | break before make (ns) |
| --- | --- | --- | --- | --- | --- |
| buffer bench, schematic | tt | 0.961 to 0.969 | 0.947 to 0.968 | 22 | 2.6 |
| buffer bench, extracted | tt | 0.960 to 0.969 | 0.892 to 0.958 | 41 | 5.4 |
| buffer bench, extracted | ss_cold | 0.960 to 0.968 | 0.903 to 0.966 | 34 | 9.0 |
| buffer bench, extracted | ff_hot | 0.954 to 0.970 | 0.872 to 1.020 | 48 | 3.8 |

The drawn-core bench gave 0.969 at tt, 0.970 at ss_cold and 0.970 at ff_hot. The buffer gain keeps its schematic value, but the loop gains of the odd frames fall by about 5 %, because the follower gates now carry some 45 fF of wire, which shares charge with fp and fn when the inputs connect. The vbp kick at h19 doubles, and the break-before-make gaps grow because every logic net now carries about 20 fF of wire.

Each 15.65 um MIM unit also extracts about 22 fF between its own plates (the generator's cell extracted alone), so each integration capacitor carries about 55 fF of extracted plate-to-plate capacitance in parallel with its 1 pF. Two units for each capacitor keep this smaller than four units of 11.1 um would.
