# blendfold_logic on sky130hd
export DESIGN_NAME = blendfold_logic
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the RTL as the project's own synthesis does
export VERILOG_FILES = $(PROJECT_DIR)/rtl/blendfold_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/blendfold_logic.sdc

# The period is read from the SDC in picoseconds otherwise, so give it here
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Map the counter from plain gates. Pin access takes the router about 40 s
# for each full adder cell (fa_1, fa_2), which is most of the flow's time.
export ADDER_MAP_FILE :=

# Buffer the ports with a plain buffer, not the delay buffer picked otherwise
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair at the slow and fast corners together. The slow corner is the cold
# one, because at 1.60 V the cells are slower at -40 C than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# Repair after the tree against the port budgets, which follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BLENDFOLD_SDC = $(SDC_FILE)

# Pad every tie cell before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Route on one thread with a fixed seed, so that every run is the same.
# The router reuses the access points that global routing stored, which
# cover every connected pin and save about 40 s of pin access.
export NUM_CORES = 1
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
