# tt_logic's constraints (the stock flow's SDC_FILE; read again after the clock tree by
# flow/post_cts.tcl, and by flow/report.tcl on the routed block). Ports and clocks only: sign-off
# reads the layout flat. Units ns and pF. doc/flow.md, "The logic's flow", gives the contract.

set period 8.333                 ;# 120 MHz: the reference, and fb in lock (N x T_LO = T_ref)

# ---- clocks ----
# ref: the 120 MHz reference (ref_clk), rising edge the timing edge (block contract)
create_clock -name ref -period $period [get_ports ref_clk]
# fb: the DTC's output, the fb domain's clock (tt_fb), rising edge the timing edge. It is high
# 1.7-2.5 ns on the transistors (design review DR-15): the falling edge that takes `sign` comes
# 1.7 ns after the rising one at the earliest
create_clock -name fb -period $period -waveform {0 1.7} [get_ports fb]
# ref_d, fb_d: ref and fb through the analog IP's delay line (two dlygate4sd3_1, the lock
# detector's window d: 0.72 ns at ff to 2.00 ns at ss, rtl/tt_logic.sv); each clocks one flop of
# pe_ok. Taken at the longest d, 2.0 ns, which leaves ref the least time to retime pe_b (rtl:
# "retimed by ref 7.3 ns later", 6.3 ns at d = 2.0)
create_clock -name ref_d -period $period -waveform {2.0 6.1665} [get_ports ref_d]
create_clock -name fb_d  -period $period -waveform {2.0 3.7}    [get_ports fb_d]

# 5 % derate on every cell and net delay, early and late (the specification's timing rows)
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# drives and loads: the analog IP's outputs and the host are taken as a kit buf_2 (assumed: a
# finite drive for the flow's sizing); every output into 10 fF (a DTC code switch's gate, or a
# short wire to the host)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- the analog boundary (tanktune flow, "Electrical contract between blocks") ----
# sign: the sign flop fires about 0.21 ns after fb and settles 0.3-0.6 ns later (DR-15): valid
# 0.81 ns after fb's rising edge at the latest; tt_fb takes it on fb's falling edge [DR-15], and
# it cannot change before fb rises again
set_input_delay -clock fb -max 0.81 [get_ports sign]
set_input_delay -clock fb -min 0.0  [get_ports sign]
# code, mod: settled within 1.5 ns after fb's rising edge at the logic's fb pin, clock tree,
# clock-to-output and wiring together [DR-16] (the fb-to-mod budget); with propagated clocks the
# clock tree counts in the path, so the output delay is the period less 1.5 ns. trim (sign flop)
# and rtrim (DTC range trim) are fb-domain controls of the same kind and take the same rule. They
# must not change before fb's edge: -min 0
set fb_ctl [get_ports {code[*] mod[*] trim[*] rtrim[*]}]
set_output_delay -clock fb -max [expr {$period - 1.5}] $fb_ctl
set_output_delay -clock fb -min 0.0 $fb_ctl
# the ref-domain controls of the analog blocks (en, preset, pre_lvl, band, icp) are static
# levels to them: settled within half a reference period
set ref_ctl [get_ports {en preset pre_lvl[*] band[*] icp[*]}]
set_output_delay -clock ref -max [expr {$period / 2}] $ref_ctl
set_output_delay -clock ref -min 0.0 $ref_ctl
# ready: the leaves' start-up timers (asynchronous), taken by a sync2 on ref; bounded below
set_input_delay -clock ref 0.0 [get_ports ready]

# ---- the register port and status (host on the 120 MHz reference) ----
# we, addr, wdata from the host's flops: valid 2.0 ns after ref's edge at the latest, held 0.3 ns
# at the earliest (a flop's clock-to-output)
set host_in [get_ports {we addr[*] wdata[*]}]
set_input_delay -clock ref -max 2.0 $host_in
set_input_delay -clock ref -min 0.3 $host_in
# rst_n: asserted at any time, released by the host in step with ref like its other inputs
# (the ref-domain flops take it with no synchroniser in rtl/tt_logic.sv)
set_input_delay -clock ref -max 2.0 [get_ports rst_n]
set_input_delay -clock ref -min 0.3 [get_ports rst_n]
# rdata and status to the host's flops: settled 2.0 ns before its next ref edge
set host_out [get_ports {rdata[*] lock cal_fail learnt retries[*]}]
set_output_delay -clock ref -max 2.0 $host_out
set_output_delay -clock ref -min 0.0 $host_out

# ---- crossings (each bounded, never a full false path) ----
# fb and ref are asynchronous (they meet only in lock); the logic crosses only through sync2
# flops, a Gray-coded count, configuration words taken while tt_fb is held in reset, and the
# reset synchroniser (rtl/tt_logic.sv's header). Each crossing path is bounded to half a period
# from its launch, clock latencies aside: the Gray bits' skew stays well inside the destination's
# period and each first stage keeps more than half a period to resolve. Hold is not checked
# across the domains (no common edge).
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks {ref ref_d}] -to [get_clocks {fb fb_d}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks {fb fb_d}] -to [get_clocks {ref ref_d}]
set_false_path -hold -from [get_clocks {ref ref_d}] -to [get_clocks {fb fb_d}]
set_false_path -hold -from [get_clocks {fb fb_d}] -to [get_clocks {ref ref_d}]
# within the ref family, the one path from ref to ref_d is rst_n into pe_b's reset: pe_b samples
# fb asynchronously, so the instant its reset is released does not matter; bounded the same way
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks ref_d]
set_false_path -hold -from [get_clocks ref] -to [get_clocks ref_d]
# ready is asynchronous to every clock: the same bound from the pin, no hold check
set_max_delay 4.0 -from [get_ports ready]
set_false_path -hold -from [get_ports ready]
