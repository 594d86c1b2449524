# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the encoder
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = tdc_encoder
export PLATFORM           = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/tdc_encoder.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# The platform reads the period out of the SDC with a pattern that misses a
# period taken from a variable, so ABC gets it here.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The power ring needs a core of 100 um or more and 20 um outside it. The
# core's edges lie on the site (0.48 um) and row (3.78 um) grid.
export DIE_AREA           = 0     0     141.12 147.42
export CORE_AREA          = 20.16 22.68 120.96 124.74

export MAKE_TRACKS        = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------

# Fill goes in ahead of detailed routing, so the router sees it. Decap cells
# are left out of the list.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

export OR_SEED            = 1
export NUM_CORES          = 2
