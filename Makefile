# ------------------------------------------------------------------
# Makefile  --  netlists, benches and tests of burlock
# ------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/burlock.toml
XSCHEM  := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)
CTRL    := build/ctrl/burlock_ctrl.vvp
CTRL_FLOW  := build/ctrl/orfs
CTRL_SYNTH := $(CTRL_FLOW)/results/sky130hd/burlock_ctrl/base/1_2_yosys.v
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
MODEL   := build/model/burlock_model.vvp
MODEL_SV := model/burlock_files.sv model/burlock_table.sv model/burlock_pfd.sv model/burlock_window.sv \
            model/burlock_pump.sv model/burlock_filter.sv model/burlock_vco.sv model/burlock_divider.sv \
            model/burlock_model.sv

.PHONY: all deps netlists ctrl typ test signoff draw layout model model-build logic sweeps clean

all: netlists ctrl

# ------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# ------------------------------------------------------------------
# Netlists and controller
# ------------------------------------------------------------------
netlists: $(NETLIST)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

ctrl: $(CTRL) build/ctrl/burlock_ctrl_gates.spice $(MODEL)

$(CTRL): rtl/burlock_ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ $<

# The power-down bench simulates the gates of the flow's own synthesis, so
# the routed controller and the one in ngspice come from one netlist. Yosys
# only converts it, under a short TMPDIR because its abc hangs under a long one.
$(CTRL_SYNTH): rtl/burlock_ctrl.sv flow/config.mk flow/ctrl.sdc flow/ctrl_flow.py
	@rm -rf $(CTRL_FLOW)
	$(PYTHON) flow/ctrl_flow.py --synth $(CTRL_FLOW)

build/ctrl/burlock_ctrl_gates.json: $(CTRL_SYNTH)
	TMPDIR=/tmp yosys -q -l build/ctrl/gates_json.log -p 'read_liberty -lib $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib; read_verilog $<; hierarchy -check -top burlock_ctrl; check -assert -noinit; write_json $@'

build/ctrl/burlock_ctrl_gates.spice: build/ctrl/burlock_ctrl_gates.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< -o $@

# ------------------------------------------------------------------
# Loop model
# ------------------------------------------------------------------
# The package of burlock_files.sv must be compiled first.
model-build: $(MODEL)

$(MODEL): $(MODEL_SV) rtl/burlock_ctrl.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SV) rtl/burlock_ctrl.sv

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
# signoff sim shows a bench's output only once the bench ends, and counts the
# rows that synth cannot print yet as failed. typ therefore follows the bench's
# own log as it grows, and passes when synth has printed its last figure.
TYP     := build/signoff/typ
TYP_LOG := $(TYP)/spec/synth/tt/command.log

typ: deps netlists ctrl draw
	@rm -rf $(TYP)
	@signoff sim $(CONFIG) synth --corner tt --out $(TYP) > build/typ.log 2>&1 & sim=$$!; \
	until [ -f $(TYP_LOG) ] || ! kill -0 $$sim 2> /dev/null; do sleep 2; done; \
	tail -n +1 -F $(TYP_LOG) 2> /dev/null & follow=$$!; \
	wait $$sim; sleep 1; kill $$follow; \
	cat build/typ.log; \
	grep -q '^total_cpu_s = ' $(TYP_LOG)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists ctrl
	signoff run $(CONFIG)

# ------------------------------------------------------------------
# Pump core layout
# ------------------------------------------------------------------
# Drawing judges nothing, so a planted layout slip still builds.
draw:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/cp_core.tcl < /dev/null > build/layout/draw.log 2>&1
	@test -s build/layout/cp_core.gds || { tail -20 build/layout/draw.log; exit 1; }

layout: netlists draw
	signoff run signoff/cp_core.toml
	signoff extract signoff/cp_core.toml cp_core
	@echo "cp_core drawn: the layout key of cp_core in $(CONFIG) takes build/layout/cp_core.gds into every bench of the synthesizer"

# ------------------------------------------------------------------
# Sweeps, recorded in runs/
# ------------------------------------------------------------------
# A sweep that misses a row is recorded, not stopped.
sweeps: deps netlists ctrl draw
	$(PYTHON) tools/sweeps.py

# ------------------------------------------------------------------
# Model and controller
# ------------------------------------------------------------------
# model fits the loop model at each corner, runs its wake-ups and spur, and
# compares it with the transistors: the skew run where VCTRL travels, and
# the closed loop of synth, which alone takes about 30 CPU minutes a corner.
# signoff sim ends non-zero on any missed row, and synth prints an open row
# (first_edge_skew), so the target fails only where a run did not finish.
MODEL_RUNS := build/signoff/model

model: deps netlists ctrl draw
	@rm -rf $(MODEL_RUNS)
	-signoff sim $(CONFIG) model loop_skew synth --corner tt,ss_cold,ff_hot --out $(MODEL_RUNS) -j 8
	@for bench in model loop_skew synth; do for corner in tt ss_cold ff_hot; do \
		grep -q '^total_cpu_s = ' $(MODEL_RUNS)/spec/$$bench/$$corner/command.log || \
			{ echo "make model: $$bench did not finish at $$corner"; exit 1; }; \
	done; done

logic: deps ctrl
	$(PYTHON) tb/run.py ctrl_bench
	$(PYTHON) tb/run.py ctrl_reset
	$(PYTHON) flow/ctrl_flow.py build/ctrl_flow

clean:
	rm -rf build
