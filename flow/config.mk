# ------------------------------------------------------------------
# config.mk  --  OpenROAD flow settings of the controller
# ------------------------------------------------------------------
CTRL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = burlock_ctrl
export DESIGN_NICKNAME = burlock_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/burlock_ctrl.sv
export SDC_FILE           = $(CTRL_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
# The flow repairs both corners at once. Slow is the kit's slowest view at
# the supply's low end, fast the fastest at its high end.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export ABC_CLOCK_PERIOD_IN_PS = 50000
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# One thread keeps the run's CPU time comparable on a shared machine
export NUM_CORES ?= 1
