PQC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PQC_ROOT := $(abspath $(PQC_FLOW_DIR)/../..)

export DESIGN_NAME = pqc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PQC_ROOT)/rtl/pqc_ctrl.sv
export SDC_FILE = $(PQC_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners in every repair step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 96.0 94.5
export CORE_AREA = 19.2 18.9 76.8 75.6
export PLACE_DENSITY = 0.55

# the stock tracks miss the cell grid
export MAKE_TRACKS = $(PQC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(PQC_FLOW_DIR)/fastroute.tcl

# clock tree: the Liberty fanout limit of 8 binds the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, since decap cells are clean only when placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# make lvs is not run, because the flow's LVS fails as installed
