# vtcm reference and vbp headroom

The first vtcm generator put R1 under the source of the ibias diode and ran the vbp mirror device from that same source node, so vtcm could be copied from 0.40 V with a matched follower. It failed on headroom. The follower bias unit (pfet_01v8, W = 2 um, L = 1 um) needs |Vgs| of about 1.24 V at 5 uA, so vbp sits at 0.57 V at tt and about 0.38 V at ss_cold, which leaves the mirror device with 0.2 V or less above a 0.40 V source.

We moved the resistors above the diode instead. The diode and the vbp mirror now have their sources on vss, and the vtcm follower gate sits at the diode voltage plus the ibias drop across R1 and R2. The follower runs at the diode's current density, so only its body effect separates vtcm from that drop, and R1 and R2 are sized to absorb it (0.401 V at tt, 0.429 V at ss_cold and 0.366 V at ff_hot in the schematic bias bench).
