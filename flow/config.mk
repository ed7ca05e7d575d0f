# ==========================================================================
# config.mk   ORFS design configuration of tcam_cal (ihp-sg13g2, 200 MHz)
# ==========================================================================
# run_flow.sh copies this folder and rtl/tcam_cal.sv into a run folder and
# passes DESIGN_CONFIG as an absolute path; every other file is found beside it.

CAL_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = tcam_cal
export DESIGN_NICKNAME = tcam_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CAL_DIR)/tcam_cal.sv
export SDC_FILE      = $(CAL_DIR)/constraint.sdc
# the flow unsets SDC_FILE before CTS; post_cts.tcl reads it under this name
export CAL_SDC       = $(CAL_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# both Liberty corners of the kit, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(CAL_DIR)/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 40
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(CAL_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# routing
export FASTROUTE_TCL = $(CAL_DIR)/fastroute.tcl

# fill without decaps; no metal density fill for a block inside the macro
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0
