FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = artsig_logic
export PLATFORM    = ihp-sg13g2

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/artsig_logic.sv)
export SDC_FILE           = $(FLOW_DIR)/artsig_logic.sdc

# SYNTHESIS
# Booth encoding of the trim's 19 x 17 bit product with area mapping takes 40 % off the cell
# area of the default mapping. The 500 ns period needs no fast adders.
export ABC_AREA              = 1
export SYNTH_OPERATIONS_ARGS = -booth

# The flow drops SDC_FILE after synthesis, and the hook after the clock tree reads the SDC again.
export ARTSIG_SDC = $(SDC_FILE)

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.62
export IO_CONSTRAINTS    = $(FLOW_DIR)/pins.tcl

# Tracks on the cell grid, and the layer adjustment that goes with them.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the mean clock arrival at the registers, which exists only once the
# tree is built, so timing is repaired in the hook after the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Filler placed after detailed routing is never checked by the router, so it goes in just before.
# The platform's list holds decap cells, which are left out.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
