#!/usr/bin/env python3
"""Writes cells/volcas_comparator.sch."""

from sheet import Sheet

N, P = "nfet_01v8", "pfet_01v8"
W_TAIL, L_TAIL = 4, 0.15
W_IN, L_IN, NF_IN = 4, 0.15, 2

s = Sheet("volcas_comparator", "StrongARM comparator, PMOS input, SR latch output", columns=6)
for kind, net in (("ipin", "inp"), ("ipin", "inn"), ("ipin", "clkc"), ("opin", "cmp"),
                  ("iopin", "vdda"), ("iopin", "vss")):
    s.port(kind, net)

s.group("clock buffer")
s.mos("M1", P, "clk_b", "clkc", "vdda", "vdda", 0.6, 0.15, "clkc input stage, light load on the controller net")
s.mos("M2", N, "clk_b", "clkc", "vss", "vss", 0.42, 0.15, "clkc input stage")
s.mos("M3", P, "rst", "clk_b", "vdda", "vdda", 2, 0.15, "drives the tail gate and five reset gates")
s.mos("M4", N, "rst", "clk_b", "vss", "vss", 1, 0.15, "drives the tail gate and five reset gates")

s.group("tail and input pair")
s.mos("M5", P, "tail", "rst", "vdda", "vdda", W_TAIL, L_TAIL, "tail, sized with the input pair for speed at ss_cold")
s.mos("M6", N, "tail", "rst", "vss", "vss", 0.42, 0.15,
      "tail to vss in reset so the input pair ends every cycle in the same state")
s.mos("M7", P, "dip", "inp", "tail", "vdda", W_IN, L_IN, "input pair, noise against input capacitance", nf=NF_IN)
s.mos("M8", P, "din", "inn", "tail", "vdda", W_IN, L_IN, "input pair, noise against input capacitance", nf=NF_IN)

s.group("latch and reset")
s.mos("M9", P, "outp", "outn", "dip", "vdda", 1, 0.15, "cross-coupled PMOS")
s.mos("M10", P, "outn", "outp", "din", "vdda", 1, 0.15, "cross-coupled PMOS")
s.mos("M11", N, "outp", "outn", "vss", "vss", 0.5, 0.15, "cross-coupled NMOS")
s.mos("M12", N, "outn", "outp", "vss", "vss", 0.5, 0.15, "cross-coupled NMOS")
for name, node in (("M13", "dip"), ("M14", "din"), ("M15", "outp"), ("M16", "outn")):
    s.mos(name, N, node, "rst", "vss", "vss", 0.42, 0.15, "reset to vss, minimum size")

# the threshold is set high so the common-mode rise before regeneration does not trip them
s.group("output inverters")
s.mos("M17", P, "setb", "outn", "vdda", "vdda", 1, 0.15, "high threshold against the common-mode rise")
s.mos("M18", N, "setb", "outn", "vss", "vss", 0.42, 0.15, "high threshold against the common-mode rise")
s.mos("M19", P, "resetb", "outp", "vdda", "vdda", 1, 0.15, "high threshold against the common-mode rise")
s.mos("M20", N, "resetb", "outp", "vss", "vss", 0.42, 0.15, "high threshold against the common-mode rise")

s.group("NAND SR latch", "q is high when inp won.")
s.mos("M21", P, "q", "setb", "vdda", "vdda", 0.6, 0.15, "SR latch, minimum useful size")
s.mos("M22", P, "q", "qb", "vdda", "vdda", 0.6, 0.15, "SR latch")
s.mos("M23", N, "q", "setb", "nq", "vss", 0.84, 0.15, "SR latch, stacked pair")
s.mos("M24", N, "nq", "qb", "vss", "vss", 0.84, 0.15, "SR latch, stacked pair")
s.mos("M25", P, "qb", "resetb", "vdda", "vdda", 0.6, 0.15, "SR latch")
s.mos("M26", P, "qb", "q", "vdda", "vdda", 0.6, 0.15, "SR latch")
s.mos("M27", N, "qb", "resetb", "nqb", "vss", 0.84, 0.15, "SR latch, stacked pair")
s.mos("M28", N, "nqb", "q", "vss", "vss", 0.84, 0.15, "SR latch, stacked pair")

s.group("output buffer")
s.mos("M29", P, "cmp", "qb", "vdda", "vdda", 1.5, 0.15, "drives a flip-flop D pin and about 15 fF of wire")
s.mos("M30", N, "cmp", "qb", "vss", "vss", 0.75, 0.15, "drives a flip-flop D pin and about 15 fF of wire")

s.group("wire load estimates")
for name, node, value in (("C1", "inp", "2f"), ("C2", "inn", "2f"), ("C3", "rst", "3f"), ("C4", "tail", "1f"),
                          ("C5", "dip", "1f"), ("C6", "din", "1f"), ("C7", "outp", "1f"), ("C8", "outn", "1f")):
    s.cap(name, node, "vss", value, "wire load estimate")

s.save()
