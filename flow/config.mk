# paths from this file, so that the flow runs from any folder
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = lockctl
export DESIGN_NICKNAME = lockctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lockctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# the flow unsets SDC_FILE before clock tree synthesis, so the post-CTS step reads this name
export LOCKCTL_SDC = $(FLOW_SOURCE)/constraint.sdc

# Slow is ss at -40 C and 1.60 V, the logic supply at ss_cold. Fast is ff at 1.95 V and 100 C,
# the kit's hottest view at ff_hot's 1.95 V (105 C). Between them lie every corner of the channel.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# conb_1 padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCE)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_SOURCE)/padding.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/padding.tcl
export PRE_FILLCELL_TCL = $(FLOW_SOURCE)/padding.tcl

export OR_SEED = 1
export NUM_CORES = 2
