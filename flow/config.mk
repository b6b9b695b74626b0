# ORFS design configuration for cal_ctrl on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners
# Recursive assignments, because PLATFORM_DIR is only set once the platform is read.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired with some margin, which the RC spread of the final timing eats into.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# floorplan
# 24 flops and about 90 gates. The platform's 17.5 um core margin holds the power ring.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# tracks and global routing
# The platform's tracks miss the cells' 0.48 x 0.42 grid, so both files are our own.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill after detailed routing. They are clean only when placed
# before routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
