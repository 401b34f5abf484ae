FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME     = ilcm_logic
export DESIGN_NICKNAME = ilcm_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/ilcm_logic.sdc

# corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# Cells are spaced by a site or two because neighbouring pins left met1 shorts that the router's
# last iterations did not clear.
export CORE_UTILIZATION                  = 40
export PLACE_DENSITY                     = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Pin access costs about 4 CPU minutes each time it runs on this design. Timing is repaired after
# the clock tree only, so that the router can reuse the access points of global routing.
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -no_pin_access -drc_report_iter_step 5 -verbose 1

# per-corner slack for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corners.tcl
