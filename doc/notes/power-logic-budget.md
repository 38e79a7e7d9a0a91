# power: the logic takes 2.7-3.8 mW against its 1.5 mW budget (1.85 mW with clock gating)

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

**Fix, in part.** (1) The power bench's synthesis (bench/power_logic.ys) now runs Yosys's
`clockgate` after `synth`: each set of four or more flops sharing a clock and a load enable gets
one sky130_fd_sc_hd__dlclkp_1 integrated clock gate and loses its enable mux, as a synthesis flow
for this IP would. (2) The rtl gives the idle flops load enables: band_search counts and decides
only while it searches; seq's timer holds in LMS on a channel; tt_logic's band, pump code and
freeze copies are written only on a change; the status copies of the gain word and trims (38
flops) run every ref cycle while the LMS is off (the capture in PRESET) and once in 16 while it
runs; tt_fb's static configuration (47 bits) is taken by fb-side registers while tt_fb is held in
reset, in place of 48 two-flop synchronisers running on fb (98 flops), the two LMS enables keeping
theirs; tt_fb's fb count is one Gray register (8 flops fewer). A host write of the LMS window or
step now reaches tt_fb at the next pass through PRESET.

Same method and activity assumptions as above (inputs 0.1, sign 0.5, propagated by OpenSTA; ideal
clocks; Yosys 0.69, OpenSTA 3.1.0), the bench's two steps run by hand on rtl/ as committed here:
3.790 mW at the parent commit (rtl of c4fee54: 735 flops, no gates) -> 2.214 mW with the clock
gating pass alone -> 2.014 mW with the rtl changes (685 flops, 39 clock gates; sequential
1.553 mW, combinational 0.220, clock gates 0.241). Behind the gates OpenSTA still counts two
sets at nearly full rate (44 and 38 flops, 0.41 mW): their enables' activity comes from the 0.1 /
0.5 input assumption propagated through the sequencer's state flops, not from the state in lock,
where they are idle. Ungated: 95 ref flops (0.49 mW: the synchronisers of sign, ready, status and
the Gray count, the lock detector, the sequencer) and 82 fb flops (0.40 mW: accumulator, LMS, the
Gray count, the reset synchroniser).

Then (next commit) gates on sets of two or more flops (`-min_net_size 2`; the logic at 1.862 mW
against 2.014 at 4, 2.225 at 8 and 2.809 at 16: in this estimate even a gated pair pays for its
gate) and the sequencer's lock-loss counter written only on a change: **1.854 mW**, 50 gates.
The whole power bench on that commit (`signoff sim signoff/tanktune.toml power --corner tt` at
9bb537c, schematics): ip_mw 16.848, analog_mw 14.994, logic_mw 1.8541, in lock; 205 s user.
Tried and left: the in-lock state stated in the script's activity (rst_n held high, no host
write) read 2.236 mW, higher, since the statistical propagation then drives the reset loads'
data harder; the headline keeps the bench's assumptions.

**Open.** 1.85 mW is still over the 1.5 mW line. Left ungated: the ref-side synchronisers (sign,
ready, status, Gray count), the lock detector and the fb-domain accumulator and LMS, all working
in lock. Next: the LMS's gain-tap counters on the tap's enable (idle on a frozen channel), a
shared divider for gain_scale and pump_trim, and an activity file from the logic bench in lock in
place of the propagated 0.1, which would price the gated sets at their rate in lock.
