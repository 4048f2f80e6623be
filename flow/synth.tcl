# Controller to sky130_fd_sc_hd cells
set liberty $::env(LIBERTY)
set out $::env(OUT)

yosys read_slang rtl/volcas_ctrl.sv
yosys hierarchy -check -top volcas_ctrl
yosys synth -top volcas_ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge
yosys tee -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out/volcas_ctrl.v
yosys write_json $out/volcas_ctrl.json
