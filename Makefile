# VOLCAS build
SHELL := /bin/bash
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/volcas_*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist rtl model flow layout layout-png test test-rtl test-model-portable test-scripts sine signoff crossings \
	spectrum spectrum-runs spectrum-accurate spectrum-model floor card-spread clean
all: netlist rtl model flow layout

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

# real-number model of the whole loop, with its bench
model: build/model/volcas_model.vvp build/verilator/volcas_model_tb

build/model/volcas_model.vvp: model/volcas_model_tb.sv model/volcas_model.sv rtl/volcas_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The same bench in Verilator, single-threaded at its default optimisation. volcas_model.vlt
# silences WIDTHEXPAND in the controller only. --sched-zero-delay keeps IEEE semantics for the
# bench's computed delays, which Verilator otherwise flags with ZERODLY.
build/verilator/volcas_model_tb: model/volcas_model.vlt model/volcas_model_tb.sv model/volcas_model.sv rtl/volcas_ctrl.sv
	@mkdir -p $(@D)
	@TIMEFORMAT="verilator build: %U s user and %S s system CPU, %R s wall"; \
	time verilator --binary --timing -j 1 --sched-zero-delay --top-module volcas_model_tb \
	  -Mdir $(@D)/obj -o $(abspath $@) $^ > $(@D)/build.log 2>&1 \
	  || { tail -n 30 $(@D)/build.log; echo "verilator could not build the model, see $(@D)/build.log"; exit 1; }

build/rtl/volcas_ctrl_tb: tests/rtl/volcas_ctrl_tb.sv rtl/volcas_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# controller bench around the model, on the ideal loop's parameters
build/rtl/volcas_loop_tb: tests/rtl/volcas_loop_tb.sv model/volcas_model.sv rtl/volcas_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/ideal_params.txt: scripts/model_run.py
	@mkdir -p $(@D)
	$(PYTHON) -c 'import sys; sys.path.insert(0, "scripts"); import model_run; model_run.write_params(model_run.ideal_params(), sys.argv[1])' $@

# controller through the stock OpenROAD flow (sky130hd), routed once for the flow bench (its slow and
# fast timing reports) and the power bench (its routed netlist with wire loads); about 5 CPU minutes
flow: build/flow/volcas_ctrl_routed.spice

build/flow/volcas_ctrl_routed.spice: rtl/volcas_ctrl.sv flow/flow.sh flow/config.mk flow/volcas_ctrl.sdc \
	  flow/report.tcl flow/netlist.tcl
	bash flow/flow.sh

# tests
test: test-rtl test-model-portable test-scripts signoff

# Both controller benches; failures and reset_unknown are their sums. Under signoff the target
# exits 0 once the figures are printed, because signoff reads no figure from a failed command.
test-rtl: build/rtl/volcas_ctrl_tb build/rtl/volcas_loop_tb build/rtl/ideal_params.txt
	@vvp -n build/rtl/volcas_ctrl_tb > build/rtl/volcas_ctrl_tb.log 2>&1; \
	vvp -n build/rtl/volcas_loop_tb +model_params=build/rtl/ideal_params.txt +model_noise=0 \
	  > build/rtl/volcas_loop_tb.log 2>&1; \
	bash tests/rtl/figures.sh build/rtl/volcas_ctrl_tb.log build/rtl/volcas_loop_tb.log || test -n "$$SIGNOFF_CORNER"

# The model in Icarus and in Verilator, code for code, with noise off and at two seeds, on the
# parameters of the tt model bench.
test-model-portable: build/model/volcas_model.vvp build/verilator/volcas_model_tb
	$(PYTHON) scripts/model_portable.py --icarus build/model/volcas_model.vvp \
	  --verilator build/verilator/volcas_model_tb --params tests/cases/model/tt_params.txt \
	  --codes 256 --seed 3 --out build/portable

test-scripts: build/verilator/volcas_model_tb
	$(PYTHON) -m pytest -q tests/scripts
	PYTHON=$(PYTHON) bash tests/schematics/check_generated.sh

# Every configuration in signoff/. The drawn core needs only its netlist and layout, so its sign-off
# starts while the controller is routed and runs beside the macro's; its log follows.
signoff: netlist layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build
	signoff run signoff/integrator.toml > build/integrator.signoff.log 2>&1 & core=$$!; \
	$(MAKE) --no-print-directory all && signoff run signoff/volcas.toml; macro=$$?; \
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

# Spectrum records, outside CI. The two transistor records take about 2.5 hours of CPU each and
# the floor runs about 1.5 to 2.5 hours each, one ngspice thread a run. doc/spectrum.md is
# generated by scripts/spectrum_report.py from what these targets leave in build/, and the transistor
# figures of the records go into doc/spectrum_transistors.toml, which spectrum-model carries.
spectrum: spectrum-runs floor card-spread
	$(PYTHON) scripts/spectrum_report.py --transistors doc/spectrum_transistors.toml --save-transistors

spectrum-runs: all
	bash scripts/spectrum_runs.sh build/spectrum

floor: all
	bash scripts/floor_runs.sh build/floor

# one record at trtol 1 and reltol 1e-4 with the model over it, about 3.5 hours of CPU for 128 codes
ACCURATE ?= ss_cold 128 3
spectrum-accurate: all
	bash scripts/accurate_record.sh $(ACCURATE)

# the model side of doc/spectrum.md alone, about 12 CPU-minutes and 6 minutes on two cores
spectrum-model: netlist layout rtl model
	bash scripts/spectrum_model_runs.sh build $(ACCURATE)

# the model over draws of the model card's MIM spread, around the tt block runs
card-spread: all
	signoff sim signoff/volcas.toml model --corner tt --samples 0 -j 1 --out build/card_spread/params
	$(PYTHON) scripts/card_spread.py $$(find build/card_spread/params -name model_params.txt | head -1) \
	  --out build/card_spread

# Datasheet plots, outside CI: doc/img/volcas_{sndr_level,spectrum_model,spectrum_records,card_spread,wake}.png
# are committed and generated here by scripts/datasheet_plots.py (matplotlib from doc/requirements.txt).
# They need the records of `make spectrum-runs` and `make card-spread`; scripts/plots_runs.sh runs (or finds
# in build/plots) the model bench at tt, ss_cold and ff_hot and a wake run at tt (about 15 CPU-minutes), and
# scripts/level_sweep.py writes build/plots/sndr_level.txt (159 model runs, about 10 CPU-minutes); about
# 15 minutes on two cores in all.
.PHONY: plots
plots: all
	$(PYTHON) scripts/datasheet_plots.py --check
	$(PYTHON) -m pip install -q --disable-pip-version-check -r doc/requirements.txt
	bash scripts/plots_runs.sh build/plots
	$(PYTHON) scripts/level_sweep.py --runs build/plots --out build/plots --jobs 2
	$(PYTHON) scripts/datasheet_plots.py --build build --plots build/plots --out doc/img
