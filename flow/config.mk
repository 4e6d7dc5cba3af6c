# pll_ctrl through the stock OpenROAD flow scripts ($FLOW_HOME) for ihp-sg13g2.
# Read by the flow's Makefile as DESIGN_CONFIG; the project's Makefile target flow runs it.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

# SystemVerilog through read_slang, the package first
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/pll_ctrl_pkg.sv $(filter-out $(RTL_DIR)/pll_ctrl_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export PLL_CTRL_SDC = $(FLOW_DIR)/pll_ctrl.sdc

# the flow repairs both corners: slow 1.08 V 125 C and fast 1.32 V -40 C
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# a small block of about 900 cells: room for the tree and the repair buffers
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8, buffers 100 um apart
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# timing repaired after the tree with the design's own constraints, in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid, and a lighter layer adjustment for the global router
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
