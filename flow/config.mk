# hyarin_ctrl on asap7
HYARIN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = asap7
export DESIGN_NAME = hyarin_ctrl

export VERILOG_FILES          = $(sort $(wildcard $(HYARIN_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS   = $(HYARIN_ROOT)
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_CANONICALIZE_TCL = $(HYARIN_ROOT)/flow/async_load.tcl
export SDC_FILE               = $(HYARIN_ROOT)/flow/constraint.sdc

# Synthesise on the slow library and repair at both ends
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN  = 20

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# One thread, because two took more CPU in pin access (104 s of global routing against 82 s)
export NUM_CORES = 1
