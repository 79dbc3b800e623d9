# Controller flow on asap7

# Locate the project from this file
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

# Read the sources in the order of the file list
export VERILOG_FILES := $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/pll_ctrl.f))
export SDC_FILE := $(FLOW_CONFIG_DIR)/constraint.sdc

# Yosys' own Verilog reader stops on the counter's window function, so take slang
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(FLOW_CONFIG_DIR)/canonicalize.tcl

# Map at the slow library, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Keep to one core, since the sign-off scheduler counts the bench as one
export NUM_CORES = 1
