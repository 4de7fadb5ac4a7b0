export DESIGN_NAME = counter
export PLATFORM    = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(FLOW_CONFIG_DIR)/../rtl/counter.sv)
export SDC_FILE           = $(FLOW_CONFIG_DIR)/counter.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
# the power ring needs 17.5 um between the die edge and the core
export CORE_MARGIN      = 17.5

# TRACKS AND ROUTING
# the platform's own tracks miss the cells' grid, which slows routing
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export OR_SEED       = 1
# Pins on the left and right edges meet the ring's via stacks at every rail, and
# the router spent most of its time on one of them, so pins go on top and bottom.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Plain fill only, as the ihp-sg13g2 section of signoff's closing notes asks.
# The kit's DRC deck passed with the decap cells as well.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
