# Stack error drifts with zero residue

The stack bench holds tp and tn equal, so nothing closes the loop and both integrators run open. In the first version of the bench the figure was fp - fn at the first decision of each frame. In the tt schematic run it alternated by about 5 to 6 mV from frame to frame, as the mirroring intends, but it also climbed by about 0.65 mV a frame, so the 16-frame mean came out at 9.2 mV. That climb is the open-loop integration of whatever each frame leaves behind, and it says nothing about the fixed charge of the swap, which is what the stack rows are about.

The bench now subtracts what the two newly stacked capacitors held across their plates just before their write switches opened. The remainder is the charge added by opening the write switches and by stacking. For example, in the tt schematic run frame 15 held -36.35 mV and the comparator saw 1.35 mV more than that, while frame 16 held -46.21 mV and the comparator saw 0.36 mV less. The sign alternates with the chop phase, and the part that does not alternate grows with the held voltage by about 1 %, which is the attenuation of the stacked node by its own parasitics.
