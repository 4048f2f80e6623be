* VOLCAS macro: analog core and controller

.subckt volcas vinp vinn vref ibias clk pd rst_n code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd vss

xcore vinp vinn vref ibias pd_a smp_top smp_in up_p11 up_p10 up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 dn_p11 dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 dn_n11 dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0 clkc bias_en int_en int_ph int_rst cmp vdda vss volcas_core

* controller RTL, run by Icarus through d_cosim
* The bridges stand for the controller's output drivers on vddd, with 100 ps edges.
ain [clk rst_n pd cmp] [d_clk d_rst_n d_pd d_cmp] volcas_in
actrl [d_clk d_rst_n d_pd d_cmp] [d_pd_a d_smp_top d_smp_in d_up_p11 d_up_p10 d_up_p9 d_up_p8 d_up_p7 d_up_p6 d_up_p5 d_up_p4 d_up_p3 d_up_p2 d_up_p1 d_up_p0 d_up_n11 d_up_n10 d_up_n9 d_up_n8 d_up_n7 d_up_n6 d_up_n5 d_up_n4 d_up_n3 d_up_n2 d_up_n1 d_up_n0 d_dn_p11 d_dn_p10 d_dn_p9 d_dn_p8 d_dn_p7 d_dn_p6 d_dn_p5 d_dn_p4 d_dn_p3 d_dn_p2 d_dn_p1 d_dn_p0 d_dn_n11 d_dn_n10 d_dn_n9 d_dn_n8 d_dn_n7 d_dn_n6 d_dn_n5 d_dn_n4 d_dn_n3 d_dn_n2 d_dn_n1 d_dn_n0 d_clkc d_bias_en d_int_en d_int_ph d_int_rst d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] volcas_ctrl_rtl
aout [d_pd_a d_smp_top d_smp_in d_up_p11 d_up_p10 d_up_p9 d_up_p8 d_up_p7 d_up_p6 d_up_p5 d_up_p4 d_up_p3 d_up_p2 d_up_p1 d_up_p0 d_up_n11 d_up_n10 d_up_n9 d_up_n8 d_up_n7 d_up_n6 d_up_n5 d_up_n4 d_up_n3 d_up_n2 d_up_n1 d_up_n0 d_dn_p11 d_dn_p10 d_dn_p9 d_dn_p8 d_dn_p7 d_dn_p6 d_dn_p5 d_dn_p4 d_dn_p3 d_dn_p2 d_dn_p1 d_dn_p0 d_dn_n11 d_dn_n10 d_dn_n9 d_dn_n8 d_dn_n7 d_dn_n6 d_dn_n5 d_dn_n4 d_dn_n3 d_dn_n2 d_dn_n1 d_dn_n0 d_clkc d_bias_en d_int_en d_int_ph d_int_rst d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] [pd_a smp_top smp_in up_p11 up_p10 up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0 up_n11 up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0 dn_p11 dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 dn_n11 dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0 clkc bias_en int_en int_ph int_rst code7 code6 code5 code4 code3 code2 code1 code0 valid] volcas_out

.model volcas_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=100p fall_delay=100p
.model volcas_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=100p t_fall=100p
.model volcas_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/volcas_ctrl_cosim.vvp"]

.ends volcas
