# Follower bias switched in the gate kicked vbp

The first cut turned the follower bias off by taking the gates of its sixteen current-source units from vbp to vdda. At h19 those gates swung back onto vbp and dumped their charge into the 1 pF MIM of volcas_bias, which only a 5 uA diode restores. vbp rose to about 1.39 V and was still 9 mV off at h21 (buffer bench, tt, schematic).

The current-source gates now stay on vbp at all times, and each follower is switched in its drain path by a pfet_01v8_lvt of 8 um. A regular PMOS there would see only the output level as gate drive (about 0.55 V at ff_hot), and the follower well cannot hold it because the drain node rises to vdda while the bias is off and would forward-bias into that well. The switch therefore sits in a small well of its own, tied to the current-source side. In power-down it conducts, so the node between the two devices sits on the clamped output.

With the real volcas_bias in the buffer bench, vbp now moves by at most 17.4 mV after h19 and is 5.0 mV low at h21 at tt (14.2 and 4.1 mV at ss_cold, 19.4 and 5.2 mV at ff_hot, schematic). The shift is common to both followers of a buffer, so it barely reaches the written difference.
