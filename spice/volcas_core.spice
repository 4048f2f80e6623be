* VOLCAS analog core

.subckt volcas_core vinp vinn vref ibias pd_a smp_top smp_in up_p11 up_p10 up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 dn_p11 dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 dn_n11 dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0 clkc bias_en int_en int_ph int_rst cmp vdda vss

xbias ibias vbp vtcm pd_a vdda vss volcas_bias

* input side p
xboot_p vinp gate_p smp_in pd_a vdda vss volcas_bootstrap
xdac_p vinp gate_p tp vtcm smp_top smp_in up_p11 up_p10 up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 dn_p11 dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 pd_a vref vdda vss volcas_cdac

* input side n
xboot_n vinn gate_n smp_in pd_a vdda vss volcas_bootstrap
xdac_n vinn gate_n tn vtcm smp_top smp_in up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 dn_n11 dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0 pd_a vref vdda vss volcas_cdac

* loop filter and quantiser
xint tp tn fp fn vbp vtcm bias_en int_en int_ph int_rst pd_a vdda vss volcas_integrator
xcmp fp fn clkc cmp vdda vss volcas_comparator

.ends volcas_core
