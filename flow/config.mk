# srr_seq through the kit's stock OpenROAD flow (ORFS, sky130hd); run by flow/flow.tcl.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = srr_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/srr_seq.sv
export SDC_FILE      = $(FLOW_DIR)/srr_seq.sdc
# slang reads SystemVerilog and defines SYNTHESIS (the clock gate cell)
export SYNTH_HDL_FRONTEND = slang

# about 100 cells
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# repair at both corners, not the typical one alone
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

export NUM_CORES = 2
