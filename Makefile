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

.PHONY: all deps netlists ctrl typ test signoff model layout logic sweeps clean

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
typ: deps netlists ctrl
	signoff sim $(CONFIG) synth --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists ctrl
	signoff run $(CONFIG)

# Not built yet: each is listed in signoff/pending
model layout logic sweeps:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
