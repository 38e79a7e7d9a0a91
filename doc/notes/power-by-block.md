# power: the analog supply by block, against the budget lines

**Run.** bench/power.sp as at 4ff4cdf (tt, session ngspice, 154 s user CPU), with one change in a
scratch copy outside the tree: spice/pll_top.spice with a 0 V source in series with each block's
vdd pin (`Vs<inst> vdd vdd_<inst> 0`), each source's current averaged over the same ten
reference cycles in lock. pll_top is track looptr's file, so the committed bench cannot print
this split; the sum of the blocks equals the bench's own supply current (8.3196 mA) to the
last digit, and the run locked as the bench's does (phase errors -13.9 to +1.9 ps).

| block (instances) | mW | budget line, mW (architecture, Budgets) |
|---|---|---|
| vco (core and coil) | 4.701 | VCO core 5.5 |
| div2 | 3.016 | divide-by-2 3.2 |
| lobuf: I+, I-, Q+, Q- into 100 fF | 4 x 0.953 = 3.812 | |
| lobuf: prescaler feed, dummy | 0.497 + 0.370 | LO, feed, dummy buffers 6.0 (all six: 4.679) |
| presc23, pscnt | 0.199 + 0.093 | prescaler, counter 1.5 (0.292) |
| dtc | 0.710 | |
| cp | 1.198 | |
| pfd, saff, bias | 0.095 + 0.052 + 0.234 | DTC, PFD, CP, SAFF, bias 1.6 (all five: 2.289) |
| analog, whole | 14.975 | 17.8 |
| logic (OpenSTA, rtl at 6142650) | 3.640 | logic 1.5 |
| IP | 18.615 | 19.3 (limit 32, stretch 20) |

**Misses.** Two budget lines, no row: the group DTC, PFD, CP, SAFF, bias takes 2.29 mW against
1.6 (the pump's class-A dump buffer, 1.2 mW, and the DTC, 0.71 mW against its own 0.6:
signoff/pending rows budget-pump-power and budget-dtc-power), and the logic 3.64 mW against 1.5
(doc/notes/power-logic-budget.md). The oscillator, divider, buffers and prescaler leave 3.2 mW
of their lines unused, so the IP stays under the 19.3 mW total and the 20 mW stretch, with
1.4 mW to spare at tt.

**Open.** A 0 V source on each block's supply in spice/pll_top.spice (track looptr) would let the
power bench print this split on every run.
