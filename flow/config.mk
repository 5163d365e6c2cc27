# ------------------------------------------------------------------------------
# config.mk   ORFS configuration of mastic_cal on sky130hd
# ------------------------------------------------------------------------------

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_RCX_DIR := $(PDK_ROOT)/sky130A/libs.tech/openlane

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = mastic_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/mastic_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit has no view at 1.62 V or 1.98 V, so the views at 1.60 V and 100 C
# and at 1.95 V and -40 C stand for the slow and fast corners. The flow repairs
# against both at once. The extraction rules are read only by the timing script
# that follows the flow, with maximum RC at slow and minimum RC at fast.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(KIT_RCX_DIR)/rules.openrcx.sky130A.min.calibre

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Only the gated clock gets a tree. The free clock reaches just the clock gate
# and the two flops of the sleep synchroniser, and every kit clock buffer on it
# would draw about 3 uA in sleep, more than the logic's whole standby budget.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gate.gated_clock

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100
