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

**Attempts (issue 8 part 1, track R).** Figures of the flow bench's OpenSTA sessions on the
routed block (`make flow`, 3 threads; slow ss 100 C 1.60 V, fast ff -40 C 1.95 V, 5 % derate).
1. rtl/accum.sv with the residue and its carry formed one fb edge ahead (the sum acc + frac out
   of the last cycle), band_search's end count formed at the window's start (dev = fbcnt - ce,
   one subtraction fewer): setup -8.838 ns slow (TNS -692.0), -0.153 fast; hold 0.346 / 0.192;
   the worst paths still the product (accum's mod, e, code at -8.5 to -8.8). Flow run on the
   worktree's sources before commit 23f13ad (rtl/accum.sv then with the product in the last
   cycle; not committed).
2. Commit 23f13ad: the product for the next edge formed in the cycle before it from lms's
   announced next word, in carry-save form (rtl/accum.sv, "Pipeline"), lms's step and its shift
   registered, the Gray count decoded in three XOR levels: setup **-2.747 ns slow** (TNS -545.1),
   **+0.050 fast (met)**; hold 0.462 / 0.176. accum's own endpoints now read -2.09 (mod), -1.98
   (e), -1.83 (ms); the worst is band_search's band at -2.75, and no one path dominates (note
   flow-setup-slow-spread).
The per-case figures of the logic bench (`python3 bench/logic.py`, all three parameter files)
are the same line for line at f322f51 and at 23f13ad (failures 3: cal_integer at ss,
between_bands_gap012 and gap088 at ff, as before), and an Icarus comparison of tt_fb at 23f13ad
against tt_fb at f322f51 (random sign, enables, presets, channels; five seeds of 300 runs of
6000 fb edges, about 8000 word changes a seed, restarts, limits, means and trim searches among
them) found no port differing on any edge (a session run, not a committed test).
