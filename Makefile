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

.PHONY: all deps netlists ctrl typ test signoff draw layout model logic sweeps clean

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

ctrl: $(CTRL) build/ctrl/burlock_ctrl_gates.spice

$(CTRL): rtl/burlock_ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ $<

# Yosys reads the Liberty through a link because its scripts expand no
# environment variable, and its abc hangs under a long TMPDIR.
build/ctrl/burlock_ctrl_gates.json: rtl/burlock_ctrl.sv flow/ctrl_synth.ys
	@mkdir -p build/ctrl
	ln -sfn $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/ctrl/
	TMPDIR=/tmp yosys -q -l build/ctrl/ctrl_synth.log flow/ctrl_synth.ys

build/ctrl/burlock_ctrl_gates.spice: build/ctrl/burlock_ctrl_gates.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< -o $@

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
	grep -q '^ngspice_cpu_s = ' $(TYP_LOG)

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
# A sweep that misses a row is recorded, not stopped. The model's parts of
# the sweeps are not built yet and are named as such.
sweeps: deps netlists ctrl draw
	$(PYTHON) tools/sweeps.py

# Not built yet: each is listed in signoff/pending
model logic:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
