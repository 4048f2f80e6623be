# Bootstrap turn-off fought the boost capacitor

In the first volcas_bootstrap the gate of the charge-transfer PMOS M3 (node zg) was released only through the weak PMOS M4, whose own gate is the switch gate. At turn-off xbot went to vss, ytop fell to about 1.6 V and M3 stayed on, so the gate pull-down had to discharge Cboost while M2 recharged it from vdda. At tt the gate took about 7 ns to fall, and on the side with vin = 0 the input switches were still on when the bottom-plate rails came back, so break before make failed at h4.

We added M5, a PMOS from zg to vdda driven by phi, which turns M3 off as soon as phi falls, and made the zg keeper M7 weak (L = 1 um) so M5 wins. The gate now falls below 0.3 V within about 1 ns of smp_in falling (bench cdac, schematic, tt).
