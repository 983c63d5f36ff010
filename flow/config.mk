export DESIGN_NAME     = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_cal.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The flow erases SDC_FILE after synthesis, so the CTS hook reads the SDC under this name.
export SAR_CAL_SDC   = $(SDC_FILE)

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The stock power grid's TopMetal1 straps don't fit in a core 50 um wide.
export DIE_AREA         = 0 0 107.52 107.1
export CORE_AREA        = 17.76 17.64 89.76 89.46
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree too, so leaves get at most 8 sinks.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ROUTING
# The router's passes are bounded by count, so a slow host takes longer but never fails
# where a fast one passes.
export DETAILED_ROUTE_END_ITERATION = 64

# REPAIR
# Hold is repaired with 0.1 ns to spare, for the gap between the flow's timing of both
# corners in one session and a timing of one corner at a time.
export HOLD_SLACK_MARGIN = 0.1

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
