# presc/pscnt: TSPC first stage lost a state to charge sharing

**Seen.** First run of the prescaler and counter chain at tt, 1.84 GHz (bench/presc_chain.py):
the counter gave 12, 13 and 14 ck periods per div period instead of 15, 16 and 14. Probing the
Johnson counter showed six states instead of seven: 0001 went straight to 1000. At the ckin edge
that leaves 0001, q3 falls; while ckin was still high, F0's first-stage node x (NOR(q2, q3)) rose
from 0 to about 0.97 V, stage 2 then discharged y and q0 was set.

**Cause.** In the first stage the clock pmos sat next to vdd with the data pmos (series for the
NOR, parallel for the NAND) below it, next to x. While the clock is low the inner nodes of that
stack charge to vdd; when a data input falls during the clock-high phase, its pmos joins those
charged nodes to x, and charge sharing lifts x by about half the supply although the clock pmos is
off. The dynamic second stage reads that as a 1. The same order was in the prescaler's NAND stages.

**Fix.** The clock pmos is now the device next to x in every first stage (data pmos above it,
towards vdd), so x is cut off from the stack while the clock is high. In the third stage the
y-gated nmos is now next to the output and the clock nmos at the bottom, so the output does not
share charge with a node discharged during the low phase. After the change all three ratios are
right at tt, ss and ff (figures in the report of this block's bench).
