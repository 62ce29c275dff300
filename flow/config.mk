# The folder of this file, so that a copy of the project runs its own sources.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM            = asap7
export DESIGN_NICKNAME     = $(DESIGN_NAME)

# sources and constraints
# Every module file is given to the front end, which elaborates only what the top instantiates.
export VERILOG_FILES       = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE            = $(FLOW_DIR)/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND  = slang

# synthesis on the slow libraries, timing repaired at both corners
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# The flow repairs hold with both corners loaded, while the bench times one corner at a time
# with its own parasitics, so the repair aims 20 ps above zero.
export HOLD_SLACK_MARGIN   = 20

export NUM_CORES           = 4

# Clock tree buffers and nets named after a bit of the lane_clk2 bus end in [n], which the timer cannot
# find again in the extracted parasitics; they are renamed before the final database is written.
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/clock_names.tcl

# per top: floorplan, density and repair effort
include $(FLOW_DIR)/$(DESIGN_NAME).mk
