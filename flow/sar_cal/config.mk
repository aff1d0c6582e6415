export DESIGN_NAME = sar_cal
export PLATFORM    = ihp-sg13g2

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/../..)
KIT_LIB_DIR      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc

# CORNERS
# Repair sees both corners, from the kit's own Liberty, which sign-off reads too.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid on the lower layers.
export MAKE_TRACKS  = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
