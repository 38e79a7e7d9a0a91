# Logic: mid_fraction's band-gain count a count and a little off on the extracted core's curves

**Seen.** `python3 bench/logic.py --params model/params/tt_params_tt.sv` (and `signoff sim
signoff/tanktune.toml logic`) at fe766df, on the parameters refitted from the extracted,
re-centred core: failures 1, case mid_fraction (1776 MHz): "band gain count 9 not within 1 of
7.92". The loop locks (band 8, vctrl 938 mV, pump code 8 from that count), the gain word is
learnt back, no cal_fail. On the schematic's parameters (3964315) the same case chose band 7 at
753 mV and read gdev 8 against its curves: pass.

**Cause.** The one of the pending row band-gain-count-phase: gdev is the difference of two whole
counts of fb edges in 512 reference cycles (at the 0.42 V and 1.38 V presets), each window
starting at whatever phase fb has against ref then, so each count is the true figure rounded
either way and their difference can be up to two counts off. The case asks for one. The extracted
core moved 1776 MHz into band 8, whose curves give 7.92 counts; the two windows' phases read 9.
The pump code is round(dn / gdev) - 8: 8 here, against 9 from 7.92 (about 12 % less pump current
than the count's true figure asks for).

**Open.** A count that starts each window on the same fb phase (for example the first reference
edge after a slip of the sampled count) would bound the error to one count; that is a change in
rtl/band_search.sv for the from-reset issue (its band-search part), with the logic bench and the
units test run again. Until then the case stays in as a listed miss (pending tanktune:spec:
logic_bench), and the fault on the LMS gain sign, which the logic bench judges, cannot be shown
caught while the clean bench misses.

**Fix (issue 13).** rtl/band_search.sv starts each of the two level windows on a slip of the
synchronised fb count (an fb edge crossing the ref sampling instant, the same fb phase for both
windows) and removes the one edge a window started on a slow slip counts more, so each window
reads floor(512 x) and gdev lies within one count of its true figure. Over 8 channels (1750-1840
MHz) x 8 start phases at tt, ss and ff (from reset, 5000 cycles, a scratch sweep of the bench's
binary against the curves' 512 (F(1.38 V) - F(0.42 V)) / (2 N f_ref)): gdev error -0.81..0.73
counts, rms 0.29 / 0.28 / 0.46 at tt / ss / ff, none over one count, against -1.17..1.53, rms
0.50-0.59 and 15 of 191 runs over one count with windows at random phases. mid_fraction reads
gdev 8 against 7.92 at tt and passes at every corner (logic bench at the commit that brings the
change). Cost: the wait for a slip, up to 256 cycles a window: lock time 1.2 us later on
average, 3.2 us at most, over the lock-time sweep (doc/logic.md, Lock time).
