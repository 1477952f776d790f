REPO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(REPO_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE      = $(REPO_ROOT)/flow/sar_ctrl.sdc

# SystemVerilog through the read_slang command built into Yosys
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Slowest and fastest libraries of the kit around the 1.71 to 1.89 V supply
# and the -40 to 85 C range of the converter.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Two threads, beside the ngspice runs of CI
export NUM_CORES = 2

# Worst slack of each corner on the extracted parasitics
export POST_FINAL_REPORT_TCL = $(REPO_ROOT)/flow/corner_slack.tcl
