# VOLCAS controller: one 24 MHz clock. Read by the ORFS flow (flow/config.mk) and by flow/report.tcl.
current_design volcas_ctrl

set period [expr {1000.0 / 24}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derates on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Inputs come from the macro's pins and from the comparator's SR latch
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# cmp changes only while the comparator evaluates, in the clock's low half (clkc falls with clk):
# at least 1 ns after the falling edge, and settled within 12 ns of it, before the rising edge that takes it.
set_input_delay -clock clk -clock_fall -max 12.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports cmp]

# pd (synchronised) and rst_n (asynchronous reset into the power-down state, whose release is benign: the
# reset state is held until the synchroniser sees pd low) are asynchronous: a bound and no hold check.
set_input_delay -clock clk 0.0 [get_ports {pd rst_n}]
set_max_delay -ignore_clock_latency -from [get_ports {pd rst_n}] 10.0
set_false_path -hold -from [get_ports {pd rst_n}]

# Outputs drive the analog cells' switch drivers (code and valid the macro's pins). Each changes on one
# edge and must settle within 10 ns of it, half a half-cycle: the budget counts to the next edge of either kind.
set settle 10.0
set outputs [all_outputs]
set_load 0.020 $outputs
set_output_delay -clock clk -max [expr {$period / 2 - $settle}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$period / 2 - $settle}] $outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $outputs

# pd also drops valid through gates: the same settle time. A bound to an output loses the output delay,
# so the bound is the half period.
set_max_delay -ignore_clock_latency -from [get_ports pd] -to [get_ports valid] [expr {$period / 2}]
