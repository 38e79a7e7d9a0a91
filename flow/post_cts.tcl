# After the clock tree (ORFS's POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the SDC read again
# with the tree built, the clocks propagated, then setup and hold repaired at both corners and the
# cells legalised. SDC_FILE is unset by now: flow/config.mk passes the path as TT_SDC.
# Setup repair is bounded by count (300 moves): on the accumulator's path, which no sizing closes
# at the slow corner (doc/notes/flow-accum-setup.md), an unbounded repair ran 1250 moves in
# 100 CPU s with the worst slack still -15.8 ns. Hold repair runs to its margin.
set ::clock_tree_built 1
source $::env(TT_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper -setup -max_iterations 300
repair_timing_helper -hold
source [file join [file dirname [info script]] pad.tcl]
detailed_placement
check_placement -verbose
