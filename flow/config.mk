# stile_seq through OpenROAD-flow-scripts on ihp-sg13g2 (flow/run.sh sets WORK_HOME under build/flow)
STILE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = stile_seq
export DESIGN_NICKNAME = stile_seq
export PLATFORM        = ihp-sg13g2

# every SystemVerilog file of rtl/: the one list of the sequencer's sources
export VERILOG_FILES      = $(sort $(wildcard $(STILE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(STILE_ROOT)/flow/stile_seq.sdc

# repair at both corners; synthesis maps for the slow one
export CORNERS   = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)

# small die: the core grows with the cell count, the platform's ring sits in CORE_MARGIN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# liberty's fanout limit of 8 binds the clock tree: leaves of 8 at most, buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold repaired 50 ps beyond zero at the fast corner, setup 100 ps beyond zero at the slow one
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# the platform's tracks miss the cells' grid: 0.48 by 0.42 on Metal1 to Metal5
export MAKE_TRACKS   = $(STILE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(STILE_ROOT)/flow/fastroute.tcl

# fill without decaps, placed before detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(STILE_ROOT)/flow/fill.tcl
