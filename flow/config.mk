# rx_cal on sg13g2_stdcell

export DESIGN_NAME = rx_cal
export DESIGN_NICKNAME = rx_cal
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/rx_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the clock tree step, so the post-CTS script reads this one
export RX_CAL_SDC = $(SDC_FILE)

# Time both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Place the core on the site grid (0.48 um by 3.78 um) inside the supply ring
export DIE_AREA = 0 0 127 128
export CORE_AREA = 17.76 18.9 108.96 109.62
export PLACE_DENSITY_LB_ADDON = 0.2

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Put the routing tracks on the cells' pin grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill with filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report the slack of each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
