# flow: the accumulator's one-cycle path misses the fb period by 15.8 ns at the slow corner

**Seen.** The stock flow on the logic (make flow, flow/ at commit 9cdcbf6; bench flow through
`signoff sim signoff/tanktune.toml flow --corner tt`) routes clean but reads a worst setup slack
of -15.782 ns at the slow corner (ss 100 C 1.60 V Liberty, 5 % derate; total -767 ns over 336
endpoints) and -0.119 ns at the fast one. The worst paths at ss run from `u_fb.u_accum.acc[0]`
to `mod[1]` and `e[6]`, `e[4]` of accum: about 24 ns of logic against 8.33 ns. Before placement
the same path measured 12.8 ns at tt (OpenSTA on the flow's synthesised netlist, ideal clocks).
The ref domain misses too: band_search's band decision from the Gray count's synchroniser,
-3.6 ns at ss.

**Cause.** rtl/accum.sv forms, in one fb cycle, the sum acc + frac, the product (r - 1/2) x gain
(17 x 12 bits), the sum v with the error e, the doublet test v + per <= 65535 and the clamp, and
mod depends on that test (sn). Its header takes the flops' 0.33 ns as the logic's delay and
never budgets the path into them.

**Fix (not made here: rtl is not this track's).** frac is static and gain moves by one LSB at a
time, so the residue and its product can be formed one or two fb edges ahead (acc + 2 frac,
registered, then the product registered), leaving in the last cycle only the 8-bit error loop
(v = x + e), the doublet test on a registered v + per, and the clamp; band_search's decision can
take the decoded count one ref cycle later. Then the logic bench (python3 bench/logic.py) and
the flow again. The flow's setup repair is bounded by count (300 moves after the clock tree,
none after global routing) so that it does not spend CI's time on this path: unbounded, it ran
1250 moves in 100 CPU s with the worst slack unmoved.
