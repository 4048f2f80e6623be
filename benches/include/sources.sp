* VOLCAS bench sources: supplies, reference, bias current and clock

.param vref_v = 1.5
.param ibias_a = 10u
.param tclk = {1/24e6}

* Supplies: a stiff board supply, then 10 Ohm of pad, bond wire and rail into the pin.
* An ideal source straight onto the macro's capacitors makes trapezoidal integration ring,
* so its current alternates from one step to the next; through the resistor it reads cleanly.
* vvdda and vvddd are the ammeters at the pins, with the sign of a source feeding the pin.
vsup_vdda vdda_board 0 {vdd}
rsup_vdda vdda_board vdda_rail 10
vvdda vdda vdda_rail 0
vsup_vddd vddd_board 0 {vddd}
rsup_vddd vddd_board vddd_rail 10
vvddd vddd vddd_rail 0
vvss vss 0 0

* reference: 10 Ohm into 100 nF at the pin, with an ammeter into the macro
vvref vref_src 0 {vref_v}
rvref vref_src vref_board 10
cvref vref_board 0 100n
vamm_vref vref_board vref 0

* Bias current from its own copy of vdda, so the pin's power is read apart.
* The source loses compliance as the pin nears vdda.
vvbias vbias_sup 0 {vdd}
bibias vbias_sup ibias i = {ibias_a} * min(1, max(0, (v(vbias_sup) - v(ibias)) / 0.1))

* 24 MHz clock, 1 ns edges, 50 Ohm
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 50
