# cotter_cal on sg13g2_stdcell

COTTER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIB_DIR      = $(PLATFORM_DIR)/lib

export DESIGN_NAME     = cotter_cal
export DESIGN_NICKNAME = cotter_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(COTTER_ROOT)/rtl/cotter_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COTTER_ROOT)/flow/constraint.sdc

# repair both Liberty corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# clock tree
# Liberty limits every net to a fanout of 8, the clock tree's leaves and root included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(COTTER_ROOT)/flow/post_cts.tcl
export COTTER_SDC             = $(SDC_FILE)

# routing
export MAKE_TRACKS   = $(COTTER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(COTTER_ROOT)/flow/fastroute.tcl

# Leave decap cells out of the fill. The fill is placed after detailed routing, and a decap
# cell carries Metal1 across its inside, where the routes' Metal1 can lie.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# report each corner's worst paths at the finish
export POST_FINAL_REPORT_TCL = $(COTTER_ROOT)/flow/final_corners.tcl
