# Bootstrap terminal voltages

The boosted gate net sits at vin + 0.9 vdda in track, up to about 3.1 V at vin = 1.5 V. These are the terminal differences above the 1.8 V rating that remain in volcas_bootstrap and volcas_cdac, taken from the cdac bench at ff_hot (vdda = 1.89 V, schematic).

| Device | Difference | Why it is accepted |
|---|---|---|
| M9 (pull-down cascode) | drain to source up to 2.6 V, drain to bulk 3.1 V | It is an nfet_g5v0d10v5, rated for it. A 1.8 V cascode would see about 2 V drain to source with vin = 1.5 V. |
| M7, M8 and every input switch in volcas_cdac | gate to bulk up to 3.1 V | Only while the channel is inverted, with source and drain at vin, so the oxide sees about vdda. This is the usual condition of a bootstrapped NMOS switch and cannot be avoided without a deep n-well. |
| M5, M6 | up to 2.2 V for well under 1 ns at turn-on | xbot and zg dip to about -0.28 V while Cboost charges the gate load before M8 ties xbot to vin. |

Every other device stays within vdda. The n-well of M2, M3 and M4 is tied to ytop so their junctions never forward bias.
