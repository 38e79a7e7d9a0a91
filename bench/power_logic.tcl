# OpenSTA power of the synthesised logic (logic_syn.v) with the kit's sky130hd Liberty at tt.
# Clocks: fb (port fb, or clk in a lone fb-domain block; the DTC output) at 120 MHz; a ref-domain
# clock, when the top has one, at 120 MHz. Activity: every input toggles in 0.1 of the clock
# cycles (the configuration words are quasi-static; 0.1 is an upper bound on them), the sign of
# phase error in 0.5 (in lock it is a coin toss each cycle), propagated through the netlist by
# OpenSTA; ideal clocks (no clock tree).
read_liberty sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog logic_syn.v
link_design $::env(LOGIC_TOP)
foreach p {fb clk} { if {[llength [get_ports -quiet $p]]} { create_clock -name fb -period 8.3333 [get_ports $p] } }
if {[llength [get_ports -quiet ref_clk]]} { create_clock -name ref -period 8.3333 [get_ports ref_clk] }
set_power_activity -input -activity 0.1
if {[llength [get_ports -quiet sign]]} { set_power_activity -input_ports [get_ports sign] -activity 0.5 }
report_power -digits 6
exit
