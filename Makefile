# VOLCAS build
SHELL := /bin/bash
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/volcas_*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl synth layout layout-png test test-rtl test-scripts sine signoff crossings clean
all: netlist rtl synth layout

netlist: $(NETLISTS)

# xschem needs its user folder, which an empty HOME lacks
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $(@F) $(<F) > $(abspath $@).log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# drawn integrator core and its LEF abstract; magic reads the script and stops at its quit
layout: build/layout/volcas_integrator.gds

build/layout/volcas_integrator.gds: layout/volcas_integrator.tcl
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/volcas_integrator.lef
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/volcas_integrator.log 2>&1 < /dev/null
	@test -s $@ -a -s $(@D)/volcas_integrator.lef || { echo "magic wrote no layout, see $(@D)/volcas_integrator.log"; exit 1; }

# doc/img/volcas_integrator_layout.png is committed, rendered by scripts/layout_png.py from the built GDS
layout-png: doc/img/volcas_integrator_layout.png

doc/img/volcas_integrator_layout.png: build/layout/volcas_integrator.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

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

# every configuration in signoff/; the drawn core runs beside the macro, and its log follows
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build
	signoff run signoff/integrator.toml > build/integrator.signoff.log 2>&1 & core=$$!; \
	signoff run signoff/volcas.toml; macro=$$?; \
	wait $$core; drawn=$$?; \
	cat build/integrator.signoff.log; \
	test $$macro -eq 0 -a $$drawn -eq 0

# main job: the whole converter on a -1 dBFS sine at tt
sine: all
	signoff sim signoff/volcas.toml sine --corner tt --out build/sine
	@grep -h '^codes:' build/sine/spec/sine/tt/post.log

clean:
	rm -rf build

# crossings of the ranges, outside CI; writes doc/crossings.md (generated)
crossings: all
	@mkdir -p build/crossings
	-$(PYTHON) scripts/crossings.py commands | xargs -P 8 -I{} bash -c '{}'
	$(PYTHON) scripts/crossings.py report
