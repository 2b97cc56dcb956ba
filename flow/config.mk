# hilock logic on sky130hd

export DESIGN_NAME = hilock_ctrl
export DESIGN_NICKNAME = hilock
export PLATFORM = sky130hd

# sources, read with slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(HILOCK_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(HILOCK_ROOT)/rtl
export SYNTH_SLANG_ARGS = --single-unit
export SDC_FILE = $(HILOCK_ROOT)/flow/constraint.sdc

# Keep Yosys's fast adders, and leave full adders to ABC, because the kit's fa cells are slow at the slow corner
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=

# slow and fast corners of the kit
# The kit has no views at the lane's 1.71 V and 1.89 V, so the standard 1.60 V slow and 1.95 V fast views bound them.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50

# Keep a free site on each side of every cell
# Pin access then checks each cell on its own rather than every row of abutting cells, which took most of its time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing
# The floorplan step reads the layer adjustments, so they go in the flow's own routing script.
export FASTROUTE_TCL = $(HILOCK_ROOT)/flow/fastroute.tcl

# Reuse the access points that global routing stored
# The router's first iteration found the same 2,928 violations with them as with its own pin access, which cost 4 CPU minutes.
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export PRE_DETAIL_ROUTE_TCL = $(HILOCK_ROOT)/flow/detail_route_pre.tcl

# repeatable runs
export OR_SEED = 1
