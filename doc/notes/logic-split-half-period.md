# Logic: a half-period split leaves fb half a period off on every other edge

**Seen.** The first form of near-integer learning for issue 13 (DR-20): while the gain word is
not learnt, a channel within 0.05 of an integer runs the accumulator's step as frac + 1/2 and
frac − 1/2 in turn, so that successive residues lie half a period apart and sign(r − 1/2)
alternates at f_ref/2. Built in a scratch copy of the logic of 58460c7 (its accumulator replaced
by that split, carry −1..2; lms and tt_logic as committed) and run in a scratch copy of the logic
bench's testbench (no host write but the channel, and the rms of fb's error against ref over the
last 2000 cycles added) at 1800.1 MHz with the tt parameters (30 000 cycles): the
loop locked, but fb's error against ref was 160 ps rms over the last 2000 cycles (3 ps with no
split), the control voltage alternated between 1058 and 1074 mV at the sampling times, the gain
tap's window sums swung between +25 and −29 with no trend, the word walked to 4095 at range trim
7 (cal_fail) and the offset trim to 0. The least-squares word there is 3625 at trim 4.

**Cause.** The divider moves only by whole LO periods. Adding 1/2 to a step moves the residue
by 1/2 but the carries by 0 or 1, so the divider's edge stays where it was (or moves a whole
period) while the DTC's code moves by half a period: on every other edge fb lands T/2 (280 ps)
away from its target, whatever the DTC's gain. The sign flop then reads the parity of the edge,
not the DTC's error, and the pump sees a ±T/4 square wave at 60 MHz. No DTC code can take the
half period back: the delays needed would span 1.5 T, the DTC's full scale about 1.06 T.

**Fix.** Move whole periods instead (rtl/accum.sv, "Period doublets"): on one edge the division
is one LO period shorter and the DTC's code one period (gain / 16 codes) larger, and the next
division one longer. With the right gain fb does not move at all; with a gain error δ, the
doublet's edge is off by δT and its return edge is not, so the sign of one against the other is
the sign of δ, edge by edge. A doublet fits only where the code plus a period stays within 255,
so the code's centre moved from 128 to gain / 32 (x = r · gain / 16: first while the split
runs, at e572d4a on every channel, note logic-first-learn-trim7) and
the doublets take the residues below 255 / (gain / 16) − 1 (about 0.06–0.08 of the period): at
least one residue class of a fraction of denominator 16 or less (1805 MHz is 15 + 1/24: in a
scratch form with doublets both ways about the usual centre, each side holding 0.036 of the
period, no class fell inside one side and the word never moved).
lms takes only the doublet's and the return edge's signs and ends a window when it holds K of
each. The same scratch bench with 58460c7 as committed, same channel: locked, fb error 3 ps rms,
the word 3630 against 3624.6 (+0.15 %); the logic bench on that tree (case reset_1800p1): +0.15 /
+0.18 / +0.02 % at tt / ss / ff, learnt at 78 / 177 / 127 µs. The cost: a doublet is possible only
near the sweep's ends, once a residue sweep (1200 edges at 1800.1 MHz), so the first learn there
takes 64–177 µs over 1799.9–1805 MHz and the three parameter files, against 54–107 µs at 1776 MHz;
lock is reported as before (the word learns in lock). At 4beb123 (the reset word moved to range
trim 7, note logic-first-learn-trim7) case reset_1800p1 gives +0.04 / +0.21 / −0.11 %, learnt at
117 / 88 / 68 µs; at e572d4a +0.01 / +0.32 / +0.02 % of the bench's least-squares word (+0.16 % at
ss on the codes the logic sends), learnt at 97 / 87 / 77 µs.
