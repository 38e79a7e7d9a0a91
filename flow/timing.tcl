# One corner's timing of the routed logic (OpenSTA, one Liberty in the session, as sign-off times
# a corner): the netlist and parasitics that `make flow` wrote, flow/constraint.sdc with the
# clocks propagated (5 % derate in the SDC). bench/flow.py runs it once for each of the flow's
# corners, from its run folder, with TT_LIB, TT_NETLIST, TT_SPEF and TT_SDC set.
read_liberty $::env(TT_LIB)
read_verilog $::env(TT_NETLIST)
link_design tt_logic
read_spef $::env(TT_SPEF)
source $::env(TT_SDC)
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
# the worst paths and the electrical limits, for the reader (the bench reads the lines above)
report_checks -path_delay max -group_path_count 3 -format full -digits 3 -fields {fanout cap slew}
report_checks -path_delay min -group_path_count 3 -format full -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
