# ORFS design configuration of the VOLCAS controller on sky130hd; flow/flow.sh passes it as DESIGN_CONFIG.
# VOLCAS_ROOT is the project's root, set by flow/flow.sh.
export DESIGN_NAME = volcas_ctrl
export DESIGN_NICKNAME = volcas_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(VOLCAS_ROOT)/rtl/volcas_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VOLCAS_ROOT)/flow/volcas_ctrl.sdc

# repair at both corners that sign-off reads ('signoff help closing'); synthesis maps with the typical library
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# about 250 cells at 24 MHz: small core, area-mapped
export ABC_AREA = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# port buffers that drive the analog cells' switch drivers with clean edges (the default is a delay cell)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
# The tree builder's H-tree stops at 15 sinks a leaf, so 62 sinks take a root and 8 leaf buffers whatever
# the options: small buffers, and no dummy loads (they only burn power at 24 MHz)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}
