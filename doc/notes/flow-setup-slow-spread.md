# flow: after the accumulator's pipeline, the slow corner misses by about 2 ns on many paths

**Seen.** `make flow` at commit 23f13ad (flow bench's OpenSTA on 6_final.v and 6_final.spef):
setup -2.747 ns at ss 100 C 1.60 V (TNS -545.1 ns), +0.050 at ff. Worst slack by endpoint group
at ss: band_search's band -2.75, the outputs trim, mod, rtrim, code -2.42 to -2.27, gain_scale
(rem, scaled, p, q) -2.33 to -2.05, lockdet (good, lock, base) -2.32 to -2.07, accum (mod, e,
code, ms, mc) -2.09 to -1.57, lms (tp, w_rnd, ta, gain) -1.97 to -1.21, rdata -1.78. The post-CTS
setup repair stopped at -2.795 on trim[0] after 708 iterations (433 resized, 108 buffers): it
gives up, it is not cut short by its bound.

**Cause.** (1) The outputs: fb's one tree (about 700 sinks) puts 1.6-1.9 ns of latency before
the output flops, which the 1.5 ns contract counts (note flow-fb-tree-code); no sizing helps.
(2) The rest are one-cycle paths of about 10 ns at ss: band_search's decision (the count's
difference, its sign and zero, the pair's |dev| comparisons), gain_scale's restoring division
step (22-bit comparison and subtraction), lockdet's window test on the decoded count, lms's
tap and trim-search arithmetic; the adders map to ha/fa cells of about 1 ns a level at ss.

**Fix (open).** (1) A second clock port (fb_o) on tt_logic for the output flops only, with its
own short tree and the same clock in the SDC; the last cycle of accum then loses the two trees'
difference (about 1.3 ns), so its remaining 1.6-2.1 ns must be won first. (2) Each ref-domain
path one ref cycle longer where the sequence allows (gain_scale has 27 cycles against the 56 the
release waits; band_search's and lockdet's decisions on the count taken a cycle later change the
windows' phase only), and lms's tap decision registered as accum's announcement is. Then the
logic bench again, and the flow.
