* VOLCAS macro with its bench sources and output loads
* The includer sets the input sources vinp_src and vinn_src.

* ngspice sets trtol to 1 when XSPICE devices are present; xtrtol = 2 takes 17 % fewer time
* points, and in a 3 us cut at tt the integrator states stayed within 0.35 mV of a
* reltol = 1e-4 run (0.29 mV at trtol 1) with every comparator decision alike. At 3 the
* states moved by 0.57 mV, and at 7 the decisions parted (design note on whole-circuit run time).
.option xtrtol=2

* KLU runs the whole circuit about a fifth faster than the default solver.
.option klu

.include $ROOT/benches/include/sources.sp
.include $ROOT/spice/volcas_core.spice
.include $ROOT/spice/volcas.spice

xdut vinp vinn vref ibias clk pd rst_n code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd vss volcas

* inputs through 1 kOhm
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* output pins into a register of the chip
cl_code7 code7 0 5f
cl_code6 code6 0 5f
cl_code5 code5 0 5f
cl_code4 code4 0 5f
cl_code3 code3 0 5f
cl_code2 code2 0 5f
cl_code1 code1 0 5f
cl_code0 code0 0 5f
cl_valid valid 0 5f
