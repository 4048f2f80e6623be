#!/usr/bin/env python3
"""Writes cells/volcas_cdac.sch."""

from sheet import Sheet

N, P = "nfet_01v8", "pfet_01v8"
DL = 2.0
UNIT = 9.52e-15                  # cap_mim_m3_1 2 um x 2 um, nominal
# Capacitors 11 to 5 are the seven equal elements of the top segment, which the
# controller rotates; 4 to 1 are binary and 0 is the p-side half-LSB dummy.
ELEMENTS = range(11, 4, -1)
UNITS = {**{i: 16 for i in ELEMENTS}, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
SWITCH_W = {**{i: 0.84 for i in ELEMENTS}, 4: 0.42, 3: 0.42, 2: 0.42, 1: 0.42, 0: 0.42}
DRIVER_P = {i: 1.0 for i in ELEMENTS}
DRIVER_N = {i: 0.42 for i in ELEMENTS}
ATT = (2, 2, 247)
V, G = "vdda", "vss"

s = Sheet("volcas_cdac", "one side of the split CDAC with a rotated top segment, input switches and plate drivers", columns=8)
ports = [("iopin", "vin"), ("ipin", "gate"), ("iopin", "top"), ("ipin", "vtcm"), ("ipin", "smp_top"),
         ("ipin", "smp_in")]
ports += [("ipin", f"up{i}") for i in range(11, -1, -1)] + [("ipin", f"dn{i}") for i in range(11, -1, -1)]
ports += [("ipin", "pd_a"), ("iopin", "vref"), ("iopin", "vdda"), ("iopin", "vss")]
for kind, net in ports:
    s.port(kind, net)

s.group("rail enable, late on and early off",
        "The plate drivers run between rail_ref and rail_ss. Cutting both rails while smp_in is high turns every "
        "driver off at once, so each half needs only one gate.")
s.inv("PD", "pd_a", "pd_b", why="input buffer, min size")
s.inv("D1", "smp_in", "dly1", wn=0.42, wp=0.42, ln=DL, lp=DL, why="delay stage, long L")
s.inv("D2", "dly1", "dly2", wn=0.42, wp=0.42, ln=DL, lp=DL, why="delay stage, long L")
s.nor("EN", ["smp_in", "dly2", "pd_a"], "en", why="rails off at once, on after the delay")
s.inv("ENB", "en", "en_b", wn=1, wp=2, why="drives the 8 um header gate")
s.nand("FG", ["en_b", "pd_b"], "foot_g", wn=0.84, wp=1.68, why="drives the 4 um footer gate")
s.mos("MHEAD", P, "rail_ref", "en_b", "vref", V, 16, 0.15,
      "header, shared by every plate at the h4 reset, well on vdda so it is off with its gate at vdda")
s.mos("MFOOT", N, "rail_ss", "foot_g", G, G, 4, 0.15, "footer, on in power-down too")
s.mos("MRAILPD", N, "rail_ref", "pd_a", G, G, 0.42, 0.15, "ties rail_ref to vss in power-down, min size")
s.cap("Crailref", "rail_ref", G, "20f", "estimate: rail wiring")
s.cap("Crailss", "rail_ss", G, "20f", "estimate: rail wiring")

s.group("top plate")
s.inv("ST", "smp_top", "smp_top_b", why="input buffer, min size")
s.nor("TG", ["smp_top_b", "pd_a"], "top_g", wn=0.84, why="reset gate, off in power-down")
s.mos("MTOP", N, "top", "top_g", "vtcm", G, 4, 0.15, "reset switch, about 200 Ohm on the 2.4 pF array (hand estimate)")
s.mos("MTOPPD", N, "top", "pd_a", G, G, 0.42, 0.15, "ties top to vss in power-down, min size")
s.mim("Catt", "top", G, ATT[0], ATT[1],
      "attenuation, built from the DAC unit so k holds over corners, copies share one mismatch draw", mf=ATT[2])
s.cap("Ctopwire", "top", G, "50f", "estimate: top-plate wiring over the array")

for i in range(11, -1, -1):
    units = UNITS[i]
    if i in ELEMENTS:
        s.group(f"capacitor {i}, element {i - 5} of the top segment, {units} units")
    else:
        s.group(f"capacitor {i}, {units} units" if i else "dummy unit")

    # vref half: reset high, dn[i] pulls it to vss
    s.nor(f"R{i}", [f"dn{i}", "pd_a"], f"dnx{i}", why="input gate, min size")
    s.inv(f"R{i}", f"dnx{i}", f"gr{i}", why="min size")
    wp, wn = DRIVER_P.get(i, 0.42), DRIVER_N.get(i, 0.42)
    why = ("driver of a 16-unit element, pfet 1 um per 16 units as the binary MSBs had, sized for the h4 reset "
           "through the shared header" if i in DRIVER_P else "driver, min size is fast enough")
    s.mos(f"MPDR{i}", P, f"br{i}", f"gr{i}", "rail_ref", V, wp, 0.15, why)
    s.mos(f"MNDR{i}", N, f"br{i}", f"gr{i}", "rail_ss", G, wn, 0.15, why)

    # vss half: reset low, up[i] lifts it to vref
    s.nand(f"S{i}", [f"up{i}", "pd_b"], f"gs{i}", wn=0.42, wp=0.42, why="input gate, min size")
    s.mos(f"MPDS{i}", P, f"bs{i}", f"gs{i}", "rail_ref", V, wp, 0.15, why)
    s.mos(f"MNDS{i}", N, f"bs{i}", f"gs{i}", "rail_ss", G, wn, 0.15, why)

    w = SWITCH_W[i]
    if i in ELEMENTS:
        why = "input switch, 0.84 um per 16 units as the binary MSBs had, so every element tracks alike"
    elif i == 4:
        why = "input switch, width scales with the capacitor"
    else:
        why = "input switch, min size, faster than needed"
    why += ". Gate to bulk reaches vin + 0.9 vdda, with the channel on"
    s.mos(f"MSWR{i}", N, f"br{i}", "gate", "vin", G, w, 0.15, why)
    s.mos(f"MSWS{i}", N, f"bs{i}", "gate", "vin", G, w, 0.15, why)

    shared = ", copies share one mismatch draw" if units > 1 else ""
    s.mim(f"CR{i}", "top", f"br{i}", 2, 2, "vref half" + shared, mf=units)
    s.mim(f"CS{i}", "top", f"bs{i}", 2, 2, "vss half" + shared, mf=units)
    parasitic = f"{0.1 * units * UNIT * 1e15:.3g}f"
    s.cap(f"CPR{i}", f"br{i}", G, parasitic, "estimate: bottom plate to substrate, 0.1 of the MIM")
    s.cap(f"CPS{i}", f"bs{i}", G, parasitic, "estimate: bottom plate to substrate, 0.1 of the MIM")

s.save()
