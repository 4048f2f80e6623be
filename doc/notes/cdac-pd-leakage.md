# Power-down leakage of the logic PMOS

With pfet_01v8 at L = 0.15 um in the driver logic and in the bootstrap, one CDAC side with its bootstrap drew 755 nA from vdda in power-down at ff_hot (bench cdac, schematic). The kit's svt PMOS at that length leaks 30 to 560 nA per device at ff and 85 C, depending on the width bin, while pfet_01v8_hvt leaks under 0.1 nA.

Every logic PMOS and the bootstrap PMOS that sit across vdda in power-down are now pfet_01v8_hvt. The same run gives about 2 nA per side. The plate drivers and the vref header stay svt because in power-down they have their gates at vdda and their sources at vss or vref, so they are off hard.
