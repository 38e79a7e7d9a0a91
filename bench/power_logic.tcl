# OpenSTA power of the routed logic at tt: the netlist and parasitics that `make flow` writes
# (build/flow/results/sky130hd/tt_logic/base/6_final.v and 6_final.spef, the stock flow's build
# of rtl/*.sv), the kit's sky130hd tt_025C_1v80 Liberty, and flow/constraint.sdc: fb and ref (and
# their delayed copies ref_d, fb_d) at 120 MHz through the built clock trees (propagated).
# Activity (vectorless): every net toggles in 0.1 of the clock cycles, the sign of phase error in
# 0.5 (in lock it is a coin toss each cycle), the clocks at their rate through their trees. A
# statistical estimate, not a simulation of the netlist. With LOGIC_ACTIVITY=propagated (a second
# figure of bench/flow.py) only the inputs are set and OpenSTA propagates their densities through
# the netlist; that figure overstates the adder cells (their toggle rates run to 229 a cycle:
# doc/notes/flow-logic-power.md), so the power bench takes the flat one. Run by bench/power.py and
# bench/flow.py with LOGIC_LIB, LOGIC_NETLIST, LOGIC_SPEF and LOGIC_SDC set.
read_liberty $::env(LOGIC_LIB)
read_verilog $::env(LOGIC_NETLIST)
link_design tt_logic
read_spef $::env(LOGIC_SPEF)
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
if {!([info exists ::env(LOGIC_ACTIVITY)] && $::env(LOGIC_ACTIVITY) eq "propagated")} {
    set_power_activity -global -activity 0.1
}
set_power_activity -input -activity 0.1
set_power_activity -input_ports [get_ports sign] -activity 0.5
report_power -digits 6
exit
