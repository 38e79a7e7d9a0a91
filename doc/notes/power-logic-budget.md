# power: the logic takes 2.7-3.8 mW against its 1.5 mW budget

**Seen.** The power bench's logic part (Yosys onto sky130_fd_sc_hd tt_025C_1v80, OpenSTA
report_power, both clocks at 120 MHz, ideal clocks, inputs at activity 0.1 and the sign at 0.5;
method in bench/power.py's header) gives, on the logic as it stood at each commit:

| rtl at | flops (after flattening) | logic_mw | of it, flops' internal power |
|---|---|---|---|
| 686aec0 | 496 dfxtp + others | 2.659 | 93 % |
| d6ca0fd | 526 | 2.765 | 93 % |
| ec28cc2 | 706 | 3.767 | 93 % |

against the 1.5 mW line of the architecture's power budget (section Budgets). The whole IP still
meets its row and the stretch (17.74 mW at tt with the rtl of d6ca0fd, `signoff sim
signoff/tanktune.toml power --corner tt`, commit a3072df's run; 14.975 mW of it analog, 2.8 mW under
its 17.8 mW of budget lines), but the margin to the 20 mW stretch shrinks with every flop.

**Cause.** Each sky130_fd_sc_hd__dfxtp_1 clocked at 120 MHz costs 4.89 uW (OpenSTA, per instance:
internal power of its clock pin, 41 fJ a cycle) whatever its data does; the combinational part is
0.26 mW. Flops by module at ec28cc2 (Yosys stat before flattening): gain_scale 107, tt_logic 79,
band_search 76, regs 69, lms 66, pump_trim 43, lockdet 37, accum 34, seq 26, tt_fb 17, and the
synchronisers. Only the fb domain (tt_fb, accum, lms: 117 flops, about 0.57 mW) must run every
cycle in lock; gain_scale, pump_trim and band_search act only at a channel change, and regs only
on a host write. Ideal clocks: a real clock tree adds to these figures.

**Open (logic track's files).** Gate the ref-domain clock of gain_scale, pump_trim, band_search
and regs while idle (sky130_fd_sc_hd__dlclkp; their 295 flops are about 1.4 mW by the figure
above), or hold the quasi-static words in latches written only by the host. Not done here; the
budget line is missed, the rows are not.
