export PLATFORM            = asap7
export DESIGN_NAME        ?= rx_logic
export DESIGN_NICKNAME     = $(DESIGN_NAME)

RTL := $(FLOW_ROOT)/../rtl
export VERILOG_FILES       = $(RTL)/$(DESIGN_NAME).sv $(RTL)/ser16to8.sv $(RTL)/des8to16.sv $(RTL)/prbs_gen.sv \
                             $(RTL)/prbs_check.sv $(RTL)/lane_repair.sv $(RTL)/training_pattern.sv \
                             $(RTL)/clock_detect.sv $(RTL)/deskew_search.sv $(RTL)/train_seq.sv $(RTL)/slice_regs.sv
export SDC_FILE            = $(FLOW_ROOT)/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND  = slang

# synthesis on the slow libraries, timing repaired at both corners
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION    = 50
export PLACE_DENSITY       = 0.60
export NUM_CORES           = 4
