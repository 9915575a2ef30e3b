# Wake-up sequencer on the stock ihp-sg13g2 platform, run by scripts/flow.tcl
LEGWAKE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LEGWAKE_ROOT := $(abspath $(LEGWAKE_FLOW)/..)
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = legwake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LEGWAKE_ROOT)/rtl/legwake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LEGWAKE_FLOW)/constraint.sdc

# The kit's own Liberty at the ends of VDDL, slow for setup and fast for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty's fanout limit of 8 holds on the clock too, so the leaves are clustered by 8.
# Timing is repaired after the tree in POST_CTS_TCL, once the SDC has been read against it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LEGWAKE_FLOW)/post_cts.tcl
export LEGWAKE_SDC = $(SDC_FILE)

# Routing
export MAKE_TRACKS = $(LEGWAKE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LEGWAKE_FLOW)/fastroute.tcl

# Fillers without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(LEGWAKE_FLOW)/pre_route.tcl
