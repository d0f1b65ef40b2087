# Noise-cancellation logic on ihp-sg13g2
NCF_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
NCF_ROOT := $(abspath $(NCF_FLOW_DIR)/../..)

export DESIGN_NAME = ncf
export DESIGN_NICKNAME = ncf
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NCF_ROOT)/rtl/ncf.sv
export SDC_FILE = $(NCF_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired before detailed routing, whose parasitics took 18 ps of it back
# in a run with a 50 ps margin.
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(NCF_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(NCF_FLOW_DIR)/fastroute.tcl

# Decap cells are left out because they carry wide Metal1 in their body and the filler
# step runs after detailed routing, where that metal would meet routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
