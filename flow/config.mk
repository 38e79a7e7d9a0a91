# tanktune's logic (rtl/, top tt_logic) through the stock OpenROAD flow (ORFS in $FLOW_HOME) on
# sky130hd. flow/run.sh calls: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk, with the
# work under build/flow/ (WORK_HOME). doc/flow.md, "The logic's flow", gives the settings' reasons.
TT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = tt_logic
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(sort $(wildcard $(TT_ROOT)/rtl/*.sv))
export SDC_FILE        = $(TT_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the post-CTS repair reads it under this name
export TT_SDC          = $(TT_ROOT)/flow/constraint.sdc

# Liberty of the two corners the flow repairs and times (the stock flow repairs one corner
# otherwise): ss 100 C 1.60 V and ff -40 C 1.95 V, the kit's outermost sets at and beyond the
# specification's supply (1.71-1.89 V) and temperature (-40 to 125 C; the kit has no ss above 100 C)
TT_LIB_DIR             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(TT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(TT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Yosys's own ABC inside `synth` is skipped on sky130hd (the flow maps with its ABC script after)
export SYNTH_ARGS      = -noabc

# registers mapped by hand (flow/cells_dff_hd.v): the stock mapping leaves the flops that load a
# preset at reset (an asynchronous load) unmapped
export DFF_MAP_FILE    = $(TT_ROOT)/flow/cells_dff_hd.v

# a small block: 40 % of the core in cells leaves room for the hold buffers and the clock trees
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2

# repair margins: hold repaired to 0.1 ns, setup to 0.05 ns, so that the routed block's
# parasitics (against placement's estimate) keep both slacks above zero at both corners
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# timing repair after the clock tree runs in POST_CTS_TCL (flow/post_cts.tcl), after the SDC is
# read again with the tree built; the stock repair there is skipped
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(TT_ROOT)/flow/post_cts.tcl
# no second repair after global routing: the post-CTS repair's hold margin covers the routed
# parasitics, and an unbounded setup repair there would grind on the accumulator's path again
export SKIP_INCREMENTAL_REPAIR = 1

# conb_1 (the tie cell) beside some cells breaks the kit's npc.2 rule: padded before each
# legalisation (flow/pad.tcl)
export PRE_DETAIL_PLACE_TCL = $(TT_ROOT)/flow/pad.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(TT_ROOT)/flow/pad.tcl
export PRE_CTS_TCL     = $(TT_ROOT)/flow/pad.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TT_ROOT)/flow/pad.tcl

# threads: the machine's cores (nproc), at most 8 (make flow of 5676910's logic on 2, 4 and 8 cores
# gave the same routing iterations and flow bench figures; on 8, 1145 s wall against 1574 on 4)
export NUM_CORES      := $(shell n=$$(nproc); echo $$(( n < 8 ? n : 8 )))
