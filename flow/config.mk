# ============================================================================
# config.mk     unamux_cal through the ORFS flow on SG13G2
# ============================================================================

UNAMUX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
UNAMUX_ROOT := $(abspath $(UNAMUX_FLOW)/..)

export DESIGN_NAME        = unamux_cal
export DESIGN_NICKNAME    = unamux_cal
export PLATFORM           = ihp-sg13g2

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(UNAMUX_ROOT)/rtl/unamux_cal.sv
export SDC_FILE           = $(UNAMUX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# The platform reads the period from the SDC with sed, which misses a period
# given through a Tcl variable.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 70
export PLACE_DENSITY      = 0.80
export MAKE_TRACKS        = $(UNAMUX_FLOW)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing repair waits for the tree, so that the port delays are measured
# from the registers' mean clock arrival (see post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(UNAMUX_FLOW)/post_cts.tcl
export UNAMUX_SDC         = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing and finishing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(UNAMUX_FLOW)/fastroute.tcl

# Fillers only: the platform's own list also holds decap cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(UNAMUX_FLOW)/pre_route.tcl

export POST_FINAL_REPORT_TCL = $(UNAMUX_FLOW)/corner_slack.tcl
