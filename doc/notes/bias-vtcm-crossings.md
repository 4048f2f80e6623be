# vtcm leaves its window where resistors and transistors cross

The bias cell makes vtcm from the drop of ibias across R1 and R2 (res_high_po) plus the difference of two NMOS gate-source voltages at one current density. At the three sign-off corners the resistor corner moves with the transistor corner (ss with high R and C, ff with low), and vtcm stays between 0.35 and 0.45 V. The crossing runs (bias bench, schematic, `make crossings`) pair them the other way, and there the resistor drop wins:

| Crossing | vtcm |
|---|---|
| ss, 1.71 V, -40 C, low R and C | 0.321 V |
| ff, 1.89 V, -40 C, low R and C | 0.344 V |
| ss, 1.71 V, 85 C, high R and C | 0.455 V |
| ff, 1.89 V, 85 C, high R and C | 0.488 V |

Low is the side that matters. With k near 0.5 a full-scale input moves each top plate by about 0.375 V during the first decisions, so at 0.321 V a top plate reaches about -0.05 V, where the off NMOS switches on it start to leak. High vtcm costs follower headroom, which the ff and hot corners have to spare.

This is not mended yet. A vtcm that does not follow the resistor corner needs the drop made from a current that scales as 1/R (a local reference across a resistor of the same type) rather than from the pin current. The case stays on the pending list, and the whole circuit has not been run at full scale at these crossings.
