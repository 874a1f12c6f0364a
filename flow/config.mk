# ==============================================================================
# config.mk           OpenROAD flow settings of threshold_search
# ==============================================================================

export DESIGN_NAME     = threshold_search
export DESIGN_NICKNAME = threshold_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SASWUR_ROOT)/rtl/threshold_search.sv
export SDC_FILE           = $(SASWUR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's clock gate module becomes sg13g2_lgcp_1 with this define.
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The stock flow repairs one corner unless both are listed, so hold is
# repaired at the fast Liberty and setup at the slow one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# The stock list ends with decap cells, which leak about 60 pW/um2 and
# would take most of the receiver's power row in a block this size.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Port buffers leak about 0.11 nW each and drive nothing that needs them
# at 32.768 kHz.
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too. At 32.768 kHz the tree
# needs no drive, and the two smallest buffers draw 5 nW less than the
# stock choice of sg13g2_buf_4.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 200
export CTS_BUF_LIST     = sg13g2_buf_1 sg13g2_buf_2

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The platform's tracks miss the cells' grid of 0.48 by 0.42 um.
export MAKE_TRACKS   = $(SASWUR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SASWUR_ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# The 32.768 kHz period leaves every path idle, so mapping aims at area,
# which is leakage here. The platform reads the period only from a number
# in the SDC, which names it by a variable, so it is given here in ps.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 30517578
