export DESIGN_NAME = conversion_control
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/conversion_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The post-CTS hook sources the SDC again, and SDC_FILE is no longer set by then.
export CONVERSION_CONTROL_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Pins stay off the left and right edges. There the Metal1 rails meet the vertical power ring in
# via stacks, and a Metal3 pin beside one left a spacing violation that detailed routing cleared
# only after about 20 iterations and 6.5 CPU minutes.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too, so leaves take at most 8 sinks and the root
# gets a buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair runs in the post-CTS hook instead, after the SDC has propagated the clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without the platform's decap cells. They hold transistors, and the flow's netlist leaves
# physical-only cells out, so the layout would carry devices that the netlist lacks.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
