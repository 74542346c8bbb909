export DESIGN_NAME = chopseq
export PLATFORM    = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/logic/chopseq.sv
export SDC_FILE      = $(FLOW_SOURCE)/chopseq.sdc

# CORNERS
# Timing is repaired at both corners. Every Liberty comes from the kit, because the platform's
# copies are an older revision.
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# Metal1 to Metal5 tracks on the cells' own 0.48 x 0.42 grid, because the platform's pitches
# miss it and slow the router down.
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# FILL
# Filler only, so no decap cell lands in the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
