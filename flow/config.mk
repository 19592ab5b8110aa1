export DESIGN_NAME     = hanvex_cal
export DESIGN_NICKNAME = hanvex_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(HANVEX_ROOT)/rtl/hanvex_cal.sv
export SDC_FILE      = $(HANVEX_ROOT)/flow/hanvex_cal.sdc
export SYNTH_HIERARCHICAL = 0

export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.50

# Repair both corners, with hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Liberty fanout of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair runs after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HANVEX_ROOT)/flow/post_cts.tcl
export HANVEX_SDC   = $(SDC_FILE)

# Tracks on the cells' grid
export MAKE_TRACKS   = $(HANVEX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HANVEX_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
