# saff bench: under mismatch, its power run fails once the flop's offset passes 10 ps

**Seen.** `make sweep-mismatch SEEDS=20` (started at 43389ea; `signoff sim signoff/tanktune.toml
saff --corner tt --samples 20 -j 1`): the saff bench failed three of the twenty mismatch samples,
seeds 5, 7 and 18, with "ngspice failed or a measure was not read"; saff.log holds `Error: measure
tfall when(WHEN) : out of interval` and the same for trise. Their bisections had all completed:
flip points at trim 8 of +12.07, +13.63 and -13.95 ps (the deck's RES BR lines). The other
seventeen samples passed, their offsets -10.0 to +6.7 ps. No row takes samples of the saff bench,
so CI runs it without mismatch and never meets this.

**Cause.** The deck's last run (bench/saff.sp, "power at the reference period") clocks the flop
10 ps late, then 10 ps early, then 10 ps late, and measures the sign's fall and rise. That assumes
the flip point lies within 10 ps of zero. Under the kit's mismatch the flop's flip point at trim 8
spreads -13.9 to +13.6 ps over the twenty seeds, with a standard deviation of 7.2 ps. Where it
lies beyond 10 ps the sign does not change, the measures find no edge, and the bench fails the
whole sample.

**Fix (not made here).** bench/saff.sp and bench/saff.py belong to the saff track. Centre the
power run on the flip point that the trim-8 bisections have just found, at offset ± 10 ps.
Alternatively, say that the bench is nominal-only and fail it with that reason under
SIGNOFF_SEED. Until then the sweep (bench/sweep_mismatch.py) lists these samples as failures and
reads their flip points and trim reach from the deck's own RES BR lines (column `saff.from` of
doc/sweeps/mismatch_tt.csv).
