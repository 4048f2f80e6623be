#!/usr/bin/env python3
"""Writes cells/volcas_decap.sch."""

from sheet import Sheet

N = "nfet_01v8"
UNIT_W, UNIT_L = 8, 8
UNITS = 900

s = Sheet("volcas_decap", "vdda decoupling of the macro", columns=2)
for kind, net in (("iopin", "vdda"), ("iopin", "vss")):
    s.port(kind, net)

# The bench feeds vdda through 10 Ohm, and the code-dependent current pulses (about 1 mA for a
# few ns) bounced the rail by several mV inside every conversion. That bounce reached the
# integrator writes unshaped and raised the in-band floor (design note on the in-band floor).
s.group("gate-oxide decoupling, about 500 pF")
s.mos("M1", N, "vss", "vdda", "vss", "vss", UNIT_W, UNIT_L,
      "8 um x 8 um units in inversion, about 0.56 pF each; L = 8 keeps the channel resistance of a unit "
      "near 0.3 kOhm, so the bank answers within a nanosecond", mult=UNITS)
s.save()
