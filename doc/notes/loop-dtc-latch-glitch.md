# loop: behavioural DTC made extra fb edges at 1750 MHz

**Seen.** The behavioural loop at 1750 MHz (gain word 1950) had fb edges 3.7
to 4.7 ns apart after the first 26 ns: extra rising edges, cycle slips, and
vctrl driven to -10 V by the ideal pump. At 1776 MHz the same deck locked.

**Cause.** bench/behav/dtc.sp held the code in latches that reopened 0.7 ns
after `in` fell. The line's longest path is t0 + fs = 250 + 600 ps plus the
select gates, so with high codes the falling edge was still inside the last
stages when a new code reached the select gates; switching a select between a
path already low and one still high made a short high pulse at `out`, that
is, an extra fb edge, which also clocked the accumulator once more.

**Fix.** The latches reopen only when `in` has been low for t0 + fs + 0.3 ns
(1.15 ns), after the falling edge has left every path. A transistor DTC needs
the same property, stated in DR-3 as "the code is taken only at the next input
edge or is harmless while the ramp is reset": a code change must not reach the
ramp before the falling edge has reset it.
