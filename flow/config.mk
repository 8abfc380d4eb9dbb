# wadtia_seq through the stock OpenROAD flow on sg13g2_stdcell
WADTIA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wadtia_seq
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(WADTIA_FLOW)/../rtl/wadtia_seq.sv
export SDC_FILE      = $(WADTIA_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before the post-CTS step, so that step reads the
# constraints under this name.
export WADTIA_SDC = $(WADTIA_FLOW)/constraint.sdc

# Floorplan
# The core is 60 um square so that it holds a TopMetal1 stripe of the
# platform's grid (75.6 um pitch, 13.6 um offset) for the followpins.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# Both Liberty corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree in our own step, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WADTIA_FLOW)/post_cts.tcl

# Routing on the cells' own grid
export MAKE_TRACKS   = $(WADTIA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(WADTIA_FLOW)/fastroute.tcl

# Filler cells only, because decap cells placed as fill after routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
