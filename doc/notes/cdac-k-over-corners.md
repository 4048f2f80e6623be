# Attenuation factor moved with corner

The first attenuation capacitor was four 16.7 um x 16.8 um MIMs. The DAC is built from 2 um x 2 um half-units, whose perimeter and edge bias are a much larger share of their value, so the ratio moved with the MIM corner and k went from 0.500 at tt to 0.520 at ss_cold (bench cdac, schematic). With vtcm at its low corner of 0.35 V that would take a top plate to about -0.04 V.

The attenuation capacitor is now 247 copies of the same 2 um x 2 um unit, and k stays within 0.498 to 0.502 over the three corners.
