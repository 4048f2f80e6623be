# Negative vdda power in the power bench

The power bench at tt (schematic, after the CDAC element change) printed vdda_uw = -57.33 and a total of 19.99 uW, while the other parts read 18.00 uW from ibias, 11.79 uW from vref and 47.53 uW from vddd.

The benches' sources had just moved the supplies behind 10 Ohm and an ammeter (vvdda) in series with the pin. That ammeter was placed with its positive node on the rail side, so its branch current was positive for current into the macro, the opposite sign of the supply source that vvdda had been before. The power script and the pd bench negate the vdda current, as a source's current needs, so the vdda part and the total came out wrong, and the pd bench printed -0.0021 uA at tt against 0.0019 uA before.

The ammeters vvdda and vvddd now have their positive node on the pin, so their current has the sign of a source feeding the pin and every reader is right as it was. With the sign corrected, the same run gives 57.33 uW from vdda and 134.65 uW in total.
