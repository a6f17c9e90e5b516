FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export PLATFORM_TCL      = $(FLOW_DIR)/clear_arcs.tcl

# floorplan
# The core is far larger than the cells need because the stock power grid's TopMetal1
# stripes do not fit in a core narrower than about 54 um.
export DIE_AREA      = 0 0 96 96
export CORE_AREA     = 18 18 78 78
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cell grid, which slows the router, so the thin metals get
# the site pitch in x and the row pitch in y. Global routing takes 30 % off every layer.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# plain fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
