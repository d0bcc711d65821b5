# wta8_ctrl on sky130hd

WTA8_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WTA8_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wta8_ctrl
export DESIGN_NICKNAME = wta8_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(WTA8_ROOT)/rtl/wta8_ctrl.sv
export SDC_FILE = $(WTA8_ROOT)/flow/constraint.sdc

# Corners
# 1.60 V and 1.95 V are the views nearest 1.62 V and 1.98 V, and -40 C is the slower ss view and the faster ff view there.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WTA8_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(WTA8_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# 118 cells of about 1565 um2 fill about 43% of the 60 um core, which leaves the router room on a block
# this small, and the 5 um margin round the core holds the pins.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.55

# Timing repair
# The stock repair after the tree uses constraints read before it, so we skip it and repair in the hook instead.
# The routed hold slack at fast lands within a few ps of the repaired estimate, so 0.1 ns keeps it positive.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WTA8_ROOT)/flow/post_cts.tcl
export WTA8_SDC = $(WTA8_ROOT)/flow/constraint.sdc
