export DESIGN_NAME = amistep_loop
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/amistep_loop.sv
export SDC_FILE           = $(DESIGN_DIR)/amistep_loop.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY CORNERS
# Synthesis maps on the platform's typical Liberty. Every OpenROAD step reads both corners below and
# repairs against the worse, because the flow repairs only the corners that it loads.
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# REPORTS
# The stock final report gives the worst slack over both corners, so each corner's is written too.
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
