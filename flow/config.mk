# Conversion control on ihp-sg13g2
export DESIGN_NAME = conversion_control
export DESIGN_NICKNAME = conversion_control
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/conversion_control.sv
export SDC_FILE = $(FLOW_DIR)constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# Give synthesis a period by hand
# The platform reads it from a literal -period in the SDC, and this SDC's periods are variables.
export ABC_CLOCK_PERIOD_IN_PS = 1600

# Time and repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Size a small die
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Keep the derate past the floorplan
export LAYER_PARASITICS_FILE = $(FLOW_DIR)parasitics.tcl

# Keep clock tree leaves within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the trees from small buffers
# Left to itself, CTS drives each cluster of eight sinks with a sg13g2_buf_16, whose own internal
# power was a third of the logic's.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# Put tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Use two threads and a fixed seed
export NUM_CORES = 2
export OR_SEED = 1
