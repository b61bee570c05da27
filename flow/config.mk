FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = sendclock_logic
export DESIGN_NICKNAME = sendclock_logic

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# slow library for synthesis, both corners for repair
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# ps, as the Liberty files
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# repair after the tree runs from post_cts.tcl, with the SDC read again for a built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export SENDCLOCK_SDC = $(SDC_FILE)
export NUM_CORES = 2
