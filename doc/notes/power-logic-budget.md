# power: the logic takes 2.7 mW against its 1.5 mW budget

**Seen.** The power bench's logic part (Yosys onto sky130_fd_sc_hd tt_025C_1v80, OpenSTA
report_power, both clocks at 120 MHz, inputs at activity 0.1 and the sign at 0.5; method in
bench/power.py's header) gives 2.659 mW on the logic at 686aec0 and 2.765 mW on the logic at
d6ca0fd, against the 1.5 mW line of the architecture's power budget (section Budgets). The whole
IP still meets its row and the stretch (17.6 mW at tt, `signoff sim signoff/tanktune.toml power
--corner tt` on 05a6ff1), because the analog part, 14.98 mW, sits 2.8 mW under its 17.8 mW of
budget lines.

**Cause.** 93 % of it is the flops' internal power (Sequential: 2.58 of 2.77 mW at d6ca0fd):
526 sky130_fd_sc_hd__dfxtp_1 clocked every cycle at 120 MHz, about 4.9 uW each, whatever their
data does; the combinational part is 0.18 mW. By module (Yosys stat before flattening, d6ca0fd):
regs 122 flops, lms 78, band_search 42, lockdet 37, accum 34, seq 19, tt_fb 17, tt_logic 17 plus
the synchronisers. The fb domain (tt_fb, accum, lms: 129 flops) must run every cycle; most of the
ref domain (regs, band_search, seq) holds still once the loop is locked.

**Open (logic track's files).** Gate the ref-domain clock of the register block and of band search
once locked (sky130_fd_sc_hd__dlclkp cells: their 164 flops are about 0.8 mW by the count above), or keep the
quasi-static configuration in latches written only by the host. Not done here; the budget line is
missed, the row is not.
