SHELL := /bin/bash
NGSPICE ?= ngspice
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

CONTROLLER_RTL := rtl/weirlane_ctrl.sv rtl/weirlane_clock_gate.sv
COSIM_RTL := rtl/weirlane_cosim.sv $(CONTROLLER_RTL)
CONTROLLER_BENCH := tests/controller/weirlane_ctrl_tb.sv
CONTROLLER_BUILD := build/controller

.PHONY: all test test-controller test-flow flow flow-report controller-power-check test-logic test-measure test-model model-tables model-step model-records wake check crossings plots layout extract layout-plot clean

all: build/weirlane_ctrl.so

# d_cosim library
# vlnggen names its output after the first source ending in .v, so with
# SystemVerilog sources it writes a bare .so, which is renamed here.
build/weirlane_ctrl.so: $(COSIM_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) -n vlnggen -- --top-module weirlane_cosim \
		$(abspath $(COSIM_RTL)) > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	test -f build/cosim/.so || { tail -n 30 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# controller lint, bench in Icarus and in Verilator, then the library in ngspice
test-controller: build/weirlane_ctrl.so
	mkdir -p $(CONTROLLER_BUILD)
	$(YOSYS) -q -l $(CONTROLLER_BUILD)/yosys.log \
		-p "read_slang --top weirlane_ctrl $(CONTROLLER_RTL); synth -top weirlane_ctrl" \
		> /dev/null || { tail -n 30 $(CONTROLLER_BUILD)/yosys.log; exit 1; }
	$(IVERILOG) -g2012 -s weirlane_ctrl_tb -o $(CONTROLLER_BUILD)/weirlane_ctrl_tb.vvp \
		$(CONTROLLER_RTL) $(CONTROLLER_BENCH)
	$(VVP) -n -N $(CONTROLLER_BUILD)/weirlane_ctrl_tb.vvp > $(CONTROLLER_BUILD)/icarus.log 2>&1; \
		status=$$?; cat $(CONTROLLER_BUILD)/icarus.log; test $$status -eq 0 \
		&& tail -n 1 $(CONTROLLER_BUILD)/icarus.log | grep -qx '[0-9]* passed, 0 failed'
	rm -rf $(CONTROLLER_BUILD)/verilator
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -j 2 --Mdir $(CONTROLLER_BUILD)/verilator \
		--top-module weirlane_ctrl_tb $(CONTROLLER_RTL) $(CONTROLLER_BENCH) \
		> $(CONTROLLER_BUILD)/verilator_build.log 2>&1 \
		|| { tail -n 30 $(CONTROLLER_BUILD)/verilator_build.log; exit 1; }
	$(CONTROLLER_BUILD)/verilator/Vweirlane_ctrl_tb +verilator+quiet \
		> $(CONTROLLER_BUILD)/verilator.log 2>&1; \
		status=$$?; grep -E '^(FAIL|[0-9]+ passed)' $(CONTROLLER_BUILD)/verilator.log; \
		test $$status -eq 0 && grep -qx '[0-9]* passed, 0 failed' $(CONTROLLER_BUILD)/verilator.log
	$(NGSPICE) -b -n tests/controller/cosim_smoke.sp > $(CONTROLLER_BUILD)/cosim_smoke.log 2>&1; \
		grep -E '^(wrong|cosim_smoke)' $(CONTROLLER_BUILD)/cosim_smoke.log; \
		grep -qx 'cosim_smoke_failures = 0' $(CONTROLLER_BUILD)/cosim_smoke.log

# controller logic bench around the model, and the reset test, in Icarus
test-logic:
	tclsh tests/logic/run.tcl

# measurement scripts against records with known answers
test-measure:
	tclsh tests/run_measure.tcl
	tclsh tests/run_bench_scripts.tcl
	tclsh tests/run_bench_cpu.tcl

# controller synthesis, place and route in the stock OpenROAD flow, the routed netlist's leakage view
# with power-down levels, and its power in fine tuning
NUM_CORES ?= $(shell nproc)

flow:
	NUM_CORES=$(NUM_CORES) tclsh flow/controller.tcl
	tclsh flow/spice_netlist.tcl build/flow
	tclsh flow/power.tcl build/flow

# timing of the routed controller, as the flow bench takes it
flow-report: flow
	tclsh flow/report.tcl build/flow

# the flow's power in fine tuning against the routed netlist's cells in the kit's cell SPICE, outside CI
# (see doc/controller_power.rst)
controller-power-check: flow
	tclsh flow/spice_power.tcl build/flow

# flow scripts against inputs with known answers
test-flow:
	SPICE_USERINIT_DIR=$${SPICE_USERINIT_DIR:-$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice} tclsh tests/run_flow.tcl

# model measurements against records with known answers, and the model in Icarus and Verilator lint
MODEL_RTL := $(CONTROLLER_RTL) model/weirlane_model.sv

test-model:
	tclsh tests/model_measure.tcl
	mkdir -p build/model
	$(IVERILOG) -g2012 -s step_tb -o build/model/step_tb.vvp $(MODEL_RTL) model/step_tb.sv
	$(IVERILOG) -g2012 -s record_tb -o build/model/record_tb.vvp $(MODEL_RTL) model/record_tb.sv
	$(VERILATOR) --lint-only --timing --no-sched-zero-delay -Wno-TIMESCALEMOD --top-module weirlane_model \
		$(MODEL_RTL)

test: test-controller test-measure test-model test-logic test-flow

# model tables from one corner's header and cell netlist, as sign-off gives them to a command bench
model-tables:
	test -n "$(MODEL_HEADER)" && test -n "$(MODEL_NETLIST)" \
		|| { echo "set MODEL_HEADER and MODEL_NETLIST"; exit 1; }
	tclsh model/tables.tcl $(MODEL_HEADER) $(MODEL_NETLIST) build/model/tables
	cp build/model/tables/array.txt build/model/tables/comparator.txt build/model/tables/window.txt \
		build/model/tables/output.txt build/model/tables/powerdown.txt model/tables/

# load step on the model from the committed tables
model-step:
	tclsh model/step.tcl model/tables

# long records on the model, written to doc/model_records.rst whatever their outcome
model-records:
	tclsh model/records.tcl model/tables doc/model_records.rst

# main job: wake-up at the typical corner
wake: all flow
	signoff sim signoff/weirlane.toml wake --corner tt

# both sign-offs (the drawn array alone, then the macro), the open items and the cpu time of each bench
check: all test layout extract flow
	mkdir -p build
	status=0; \
	set -o pipefail; \
	signoff run signoff/power_array.toml 2>&1 | tee build/signoff_power_array.log || status=1; \
	signoff run signoff/weirlane.toml 2>&1 | tee build/signoff.log || status=1; \
	echo; echo "open items (signoff/pending):"; cat signoff/pending; echo; \
	tclsh scripts/bench_cpu.tcl build/signoff/power_array || status=1; \
	tclsh scripts/bench_cpu.tcl build/signoff/weirlane || status=1; \
	exit $$status

# each block's shortest bench at the crossings of the specification's ranges, the wake-up with the
# high MIM value and regulation at VREF 0.7 V at every corner, outside sign-off
CROSSING_CORNERS := ss_cold_high_vin,ff_hot_low_vin,ss_fast_passives,ff_slow_passives

crossings: all layout extract flow
	mkdir -p build
	signoff sim benches/crossings.toml wake --corner ss_hot_high_mim --samples 0 --out build/crossings_mim \
		> build/crossings_mim.log 2>&1 & mim=$$!; \
	signoff sim benches/crossings.toml regulation --corner tt,ss_cold,ss_hot,ff_hot --at vref_level=0.7 \
		--samples 0 --out build/crossings_vref_07 -j 4 > build/crossings_vref_07.log 2>&1 & low=$$!; \
	signoff sim benches/crossings.toml comparator window array reset_release powerdown \
		--corner $(CROSSING_CORNERS) --samples 0 --out build/crossings -j 3 > build/crossings.log 2>&1; \
	status=$$?; wait $$mim || status=1; wait $$low || status=1; \
	cat build/crossings.log build/crossings_mim.log build/crossings_vref_07.log; exit $$status

# datasheet figures from the last sign-off run, through gnuplot
plots:
	tclsh scripts/plots.tcl

# drawn power array, from the kit's device generators
layout:
	mkdir -p build/layout
	rm -f build/layout/power_array.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/power_array.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -n 30 build/layout/magic.log; exit 1; }
	test -s build/layout/power_array.gds

# the drawn array with its fingers merged, for the whole-circuit runs
extract: layout
	rm -f build/layout/power_array.extracted.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1 \
		|| { tail -n 30 build/layout/extract.log; exit 1; }
	test -s build/layout/power_array.extracted.spice

# generated datasheet figure of the drawn array, committed as a PNG
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/power_array.gds \
		$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/figures/power_array_layout.png

clean:
	rm -rf build
