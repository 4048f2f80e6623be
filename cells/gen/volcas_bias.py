#!/usr/bin/env python3
"""Writes cells/volcas_bias.sch."""

from sheet import Sheet

N, P, PH = "nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"
UNIT_W, UNIT_L = 4, 2
R_L = 23.2

s = Sheet("volcas_bias", "bias mirror, vbp and vtcm with power-down", columns=6)
for kind, net in (("iopin", "ibias"), ("opin", "vbp"), ("opin", "vtcm"), ("ipin", "pd_a"),
                  ("iopin", "vdda"), ("iopin", "vss")):
    s.port(kind, net)

s.group("power-down buffer")
s.mos("M1", PH, "pd_b", "pd_a", "vdda", "vdda", 0.42, 0.15, "hvt and minimum width, off across vdda in power-down")
s.mos("M2", N, "pd_b", "pd_a", "vss", "vss", 0.42, 0.15, "minimum size")
s.mos("M3", P, "pd_i", "pd_b", "vdda", "vdda", 0.42, 0.15, "minimum size")
s.mos("M4", N, "pd_i", "pd_b", "vss", "vss", 0.42, 0.15, "minimum width, off across vdda in power-down")

s.group("ibias input and power-down clamps")
s.mos("M5", PH, "rtop", "pd_i", "ibias", "vdda", 2, 0.15,
      "series switch; PMOS because the pin sits near 1.3 V, hvt for leakage from the pin in power-down")
s.mos("M6", P, "ibias", "pd_b", "vdda", "vdda", 1, 0.15,
      "pulls the pin to vdda in power-down, low enough on-resistance that the source loses compliance")
s.mos("M7", N, "nbias", "pd_i", "vss", "vss", 0.42, 0.15, "clamp, minimum size")
s.mos("M8", P, "vbp", "pd_b", "vdda", "vdda", 0.42, 0.15, "clamp, minimum size")
s.mos("M9", N, "vtcm", "pd_i", "vss", "vss", 0.42, 0.15, "clamp, minimum size")

# every NMOS is a W=4 L=2 unit near 2.5 uA, so the vtcm follower runs at the diode's current density
s.group("mirror and vtcm follower")
s.mos("M10", N, "nbias", "nbias", "vss", "vss", UNIT_W, UNIT_L,
      "diode for the 10 uA input, four units near weak inversion to keep the pin low at ss_cold", mult=4)
s.mos("M11", N, "vbp", "nbias", "vss", "vss", UNIT_W, UNIT_L, "two units, 5 uA into the PMOS diode", mult=2)
s.mos("M12", P, "vbp", "vbp", "vdda", "vdda", 2, 1, "diode copy of the follower bias unit, 5 uA")
s.mos("M13", N, "vdda", "rtop", "vtcm", "vss", UNIT_W, UNIT_L,
      "one unit at the diode current density, so only body effect separates vtcm from the R1 R2 drop")

s.group("resistors", "Identical res_high_po_0p35 segments. The follower gate sits at the diode voltage plus "
                     "the drop of ibias across R1 and R2.")
s.res("R1", "res_high_po_0p35", "rtop", "rmid", "vss", R_L, "ibias drop, sized for 0.40 V at tt after body effect")
s.res("R2", "res_high_po_0p35", "rmid", "nbias", "vss", R_L, "ibias drop")
chain = ["vtcm", "r1", "r2", "r3", "r4", "r5", "r6", "vss"]
for i in range(7):
    s.res(f"R{i + 3}", "res_high_po_0p35", chain[i], chain[i + 1], "vss", R_L, "follower load, about 2.4 uA")

s.group("decoupling")
s.mim("C1", "vtcm", "vss", 32, 32,
      "2 pF, absorbs switch kicks and still settles within 250 ns; bottom plate on vss, so its parasitic does not load vtcm")
s.mim("C2", "vbp", "vdda", 22, 22,
      "1 pF to vdda, limits the kick when follower gates connect; bottom-plate parasitic sits on vdda")

s.group("wire load estimates")
for name, node, value in (("C3", "nbias", "5f"), ("C4", "rtop", "5f"), ("C5", "pd_b", "2f"), ("C6", "pd_i", "3f"),
                          ("C7", "vbp", "10f"), ("C8", "vtcm", "10f")):
    s.cap(name, node, "vss", value, "wire load estimate")

s.save()
