FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pictil_ctrl
export DESIGN_NICKNAME = pictil_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pictil_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The block runs at 100 MHz with ns to spare, so synthesis maps for area.
export ABC_AREA = 1

# CORNERS
# The flow repairs every corner that it has loaded, so both ends go in.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Pins go on the top and bottom edges. On the left and right, the ring's via stacks to the cell rows
# sit closer to the pins' tracks than Metal3 spacing, which cost eight more router iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The platform's tracks miss the cells' grid. On them the flow took twice the CPU time, most of it
# in detailed routing.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FINISH
# Filler without decap cells, which stay clean only when placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
