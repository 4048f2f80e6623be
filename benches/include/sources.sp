* VOLCAS bench sources
* Supplies and the macro's analog inputs as the chip drives them. The includer
* sets the params vinp_dc, vinn_dc and may override the input sources.

.param vref_v = 1.5
.param ibias_a = 10u
.param tclk = {1/24e6}

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* reference: 10 Ohm into 100 nF at the pin
vvref vref_src 0 {vref_v}
rvref vref_src vref 10
cvref vref 0 100n

* bias current from a source that loses compliance as the pin nears vdda
bibias vdda ibias i = {ibias_a} * min(1, max(0, (v(vdda) - v(ibias)) / 0.1))

* 24 MHz clock, 1 ns edges, 50 Ohm
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 50
