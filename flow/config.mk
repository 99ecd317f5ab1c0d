export DESIGN_NAME = sirdll_ctrl
export PLATFORM    = sky130hd

SIRDLL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SIRDLL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES AND CONSTRAINTS
export VERILOG_FILES = $(sort $(wildcard $(SIRDLL_FLOW)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SIRDLL_FLOW)/sirdll_ctrl.sdc
# ABC takes the period in ps, and the flow would otherwise read the SDC's 10 ns as 10 ps
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The flow unsets SDC_FILE before CTS, and the hook after the tree reads the SDC again
export SIRDLL_SDC := $(SIRDLL_FLOW)/sirdll_ctrl.sdc

# CORNERS
# The kit has no view at 125 C, so slow is its hottest view below the 1.71 V supply, and fast is cold above 1.89 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SIRDLL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SIRDLL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SIRDLL_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(SIRDLL_FLOW)/corners.tcl

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(SIRDLL_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SIRDLL_FLOW)/padding.tcl
export PRE_CTS_TCL = $(SIRDLL_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SIRDLL_FLOW)/padding.tcl
