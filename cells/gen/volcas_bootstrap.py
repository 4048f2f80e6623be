#!/usr/bin/env python3
"""Writes cells/volcas_bootstrap.sch."""

from sheet import Sheet

N, PH = "nfet_01v8", "pfet_01v8_hvt"
DL = 1.0          # delay-stage channel length
CB = (17, 17)     # boost MIM
V, G = "vdda", "vss"

s = Sheet("volcas_bootstrap", "bootstrapped gate drive for the input switches of one CDAC side", columns=6)
for kind, net in (("iopin", "vin"), ("opin", "gate"), ("ipin", "smp_in"), ("ipin", "pd_a"),
                  ("iopin", "vdda"), ("iopin", "vss")):
    s.port(kind, net)

s.group("input buffer and turn-on delay")
s.inv("1", "smp_in", "smp_b", why="input buffer, min size")
s.inv("2", "smp_b", "dly1", wn=0.42, wp=0.42, ln=DL, lp=DL, why="delay stage, long L")
s.inv("3", "dly1", "dly2", wn=0.42, wp=0.42, ln=DL, lp=DL, why="delay stage, long L")
s.nor("4", ["smp_b", "dly2", "pd_a"], "phi", why="on late, off early")
s.inv("5", "phi", "phi_b", wn=0.84, wp=0.84, why="drives M1 and M8")

s.group("boost capacitor and switches")
s.mim("Cboost", "ytop", "xbot", CB[0], CB[1],
      "about 0.59 pF, ten times the gate load, so the boost keeps about 90 percent of vdda")
s.cap("Cxpar", "xbot", G, "59f", "estimate: metal3 plate to substrate, 0.1 of Cboost")
s.cap("Cgwire", "gate", G, "20f", "estimate: gate wiring along the 16 input switches")
s.mos("M1", N, "xbot", "phi_b", G, G, 1, 0.15, "resets the bottom plate to vss in hold")
s.mos("M2", PH, "ytop", "gate", V, "ytop", 0.84, 0.15, "recharges Cboost over the hold phase, well on ytop")
s.mos("M3", PH, "gate", "zg", "ytop", "ytop", 2, 0.15, "charges the gate load in well under 1 ns, well on ytop")
s.mos("M4", PH, "zg", "gate", "ytop", "ytop", 0.42, 0.15, "keeps M3 off in hold, min size")
s.mos("M5", PH, "zg", "phi", V, V, 1, 0.15,
      "turns M3 off at once when phi falls, so the pull-down never fights Cboost")
s.mos("M6", N, "zg", "phi", "xbot", G, 0.42, 0.15,
      "starts the turn-on, min size. Sees up to 2.2 V for under 1 ns as xbot dips at turn-on")
s.mos("M7", N, "zg", "gate", "xbot", G, 0.42, 1,
      "weak keeper, holds zg at xbot when vin is above vdda - vth and loses to M5 at turn-off. "
      "Gate to bulk reaches 3.1 V, with the channel on")
s.mos("M8", N, "xbot", "gate", "vin", G, 1, 0.15, "ties xbot to vin. Gate to bulk reaches 3.1 V, with the channel on")
s.mos("M9", "nfet_g5v0d10v5", "gate", V, "gate_m", G, 2, 0.5,
      "cascode: drain reaches vin + vdda in track, so a 5 V device")
s.mos("M10", N, "gate_m", "phi_b", G, G, 2, 0.15, "pulls the gate to vss within about 1 ns")

s.save()
