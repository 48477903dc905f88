export DESIGN_NAME = todra_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(TODRA_ROOT)/rtl/todra_ctrl.sv
export SDC_FILE      = $(TODRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs both, not only its default typical corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(TODRA_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(TODRA_ROOT)/flow/fastroute.tcl

# FINISH
# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
