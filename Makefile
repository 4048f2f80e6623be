# VOLCAS build
SHELL := /bin/bash
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/volcas_*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl synth test test-rtl test-scripts sine signoff clean
all: netlist rtl synth

netlist: $(NETLISTS)

# xschem needs its user folder, which an empty HOME lacks
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $(@F) $(<F) > $(abspath $@).log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# controller for d_cosim
rtl: build/rtl/volcas_ctrl_cosim.vvp

build/rtl/volcas_ctrl_cosim.vvp: spice/volcas_ctrl_cosim.sv rtl/volcas_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/volcas_ctrl_tb: tests/rtl/volcas_ctrl_tb.sv rtl/volcas_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# controller as kit cells, for the power bench
synth: build/synth/volcas_ctrl_cells.spice

build/synth/volcas_ctrl.json: rtl/volcas_ctrl.sv flow/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) OUT=$(@D) yosys -q -c flow/synth.tcl -l $(@D)/yosys.log

build/synth/volcas_ctrl_cells.spice: build/synth/volcas_ctrl.json scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< $(CELL_SPICE) --top volcas_ctrl \
	  --subckt volcas_ctrl_cells -o $@

# tests
test: test-rtl test-scripts signoff

test-rtl: build/rtl/volcas_ctrl_tb
	vvp -n $< | tee build/rtl/volcas_ctrl_tb.log
	@grep -q '^check_failures = 0$$' build/rtl/volcas_ctrl_tb.log
	@grep -q '^reset_unknown = 0$$' build/rtl/volcas_ctrl_tb.log

test-scripts:
	$(PYTHON) -m pytest -q tests/scripts
	PYTHON=$(PYTHON) bash tests/schematics/check_generated.sh

signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/volcas.toml

# main job: the whole converter on a -1 dBFS sine at tt
sine: all
	signoff sim signoff/volcas.toml sine --corner tt --out build/sine
	@grep -h '^codes:' build/sine/spec/sine/tt/post.log

clean:
	rm -rf build
