# sar_logic on sky130hd, for the stock OpenROAD flow scripts
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow would read clk's 200 ns period as 200 ps for abc, so abc gets rdy's cycle instead.
export ABC_CLOCK_PERIOD_IN_PS = 8800

# SDC_FILE is unset by the time POST_CTS_TCL runs
export SAR_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# A cloned input buffer would add its load to cmp.
export SKIP_GATE_CLONING = 1

# Floorplan and placement
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.6

# Left to itself, buffer_ports picked a delay cell for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Clock trees of clkbuf_2 alone, whose small input keeps rdy's load within the ready detector's
# 10 fF, and whose slower levels move the rdy registers' sampling later, where cmp's short lead
# needs it.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# The stock arguments without dummy loads, which the tree adds to balance its leaves. They toggle on
# every rdy edge and cost about 14 uW at tt, and the leaves meet timing without them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# Timing repair after the clock trees, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
