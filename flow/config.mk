# ============================================================================
# config.mk: ricfir_taps in the stock ORFS ihp-sg13g2 flow
# ============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- Design ----------------------------------------------------------------
export DESIGN_NAME     = ricfir_taps
export DESIGN_NICKNAME = ricfir_taps
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(FLOW_DIR)../rtl/ricfir_taps.sv
export SDC_FILE        = $(FLOW_DIR)constraint.sdc

# ---- Corners ---------------------------------------------------------------
# The kit's own Liberty, one release newer than the platform's copies.
# Synthesis maps against the slow view.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# ---- Floorplan and placement -----------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)fastroute.tcl

# ---- Clock tree and repair -------------------------------------------------
# Liberty limits fanout to 8, on the clock too. At a buffer distance of
# 100 um the root drove all 16 leaf buffers.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# ---- Fill ------------------------------------------------------------------
# Fill cells alone, without the decap cells of the platform's list
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The flow's own make lvs fails as installed, so the run stops at finish and
# leaves LVS out.
