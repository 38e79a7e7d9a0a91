# Logic: a split channel's first learn moved the LO after the lock flag at ss (issue 29)

**Seen.** On near-integer channels (split: the gain learnt on period doublets), from reset with
only the channel written, the LO at ss came within 10 ppm up to 40.7 µs after reset against the
specification's 40 µs (issue 29, on an own closed loop of the RTL with `ready` at 4.6 µs). The
repair of issue 25 held on learning channels only. With the committed parameter files the logic
bench showed it once its cases reached split channels whose flag comes late (4821998,
`make logic`): lock_time_split_1803p85 (a pair step, flag 38.07 µs) 40.96 µs, and
lock_time_split_1798p15 93.22 µs, both at ss. A scratch sweep of the lock-time mode on the logic
of 9ad003c (1794.05-1805.95 MHz in 0.1 MHz steps, 24 000 or 20 000 cycles, start phases 0-270° at
ss and 0, 180° at tt and ff) read 5 of 480 runs over 40 µs at ss (40.66-93.2 µs) and 6 of 240 at
ff (40.23-40.74 µs, 1796.05-1796.55 MHz at 180° and 1800.35 MHz at 0°, all after a pair step),
none at tt; 1799.505-1800.495 MHz in 0.01 MHz steps at ss, 4 of 400 (47.1-63.8 µs).

**Cause.** Four parts, read on a scratch trace (LO phase window means, word, d_w at each divider
edge):
1. The split's walk was slow: its windows take K = 16 doublets and 16 returns (32 edges at least)
   and the gear starts at 64 LSB, so the walk down from 1656 (39 % over ss's word at range trim 7)
   took 3-4 µs after the offset tap settled, while the lock flag came with it; the 10 ppm time
   then comes two windows (2.1 µs) after the LO's last move.
2. The mean was held by half: on a split a doublet's code carries a whole period (g / 16 codes)
   on every other edge, so the codes' mean is (r + 1/2) g / 16 and a word step of s moves it by
   s / 16 codes, where the hold took s / 32. The LO moved about 80 ps during the walk (1798.15 MHz).
3. Steps the mean takes as they are came too often: with doublets on every other edge a split's
   window can end every 32 cycles, so the tap's small steps (under the hold's threshold), a
   gear that climbed again on three windows the same way, and an upward step with nothing held
   (d_w 0) moved the LO 11-25 ps within a window; after the range trim search a split's relearn
   was not capped at all (a 128 LSB step at range trim 0 moved the LO 10.8 ps at 93 µs, 1798.15
   MHz).
4. The range trim's step itself: near an integer the residue crawls, so the predicted word's
   error (1.5 % over the relearnt word at ss) acts on the codes of one residue for microseconds;
   at residues near 1 (0.92-0.94 read) the step moved the LO 10.9-12.5 ps (1799.965 and
   1800.05 MHz at ss).

**Attempt 1 (kept, not enough).** On a split, windows of K / 4 while the step is 8 LSB or more,
and the relearn after the search capped at g / 64 as on learning channels: at ss 1798.15 MHz
93.2 → 33.28 µs, 1800.27 MHz 35.17 → 33.79, 1803.85 MHz 40.96 → 39.975.

**Attempt 2 (kept, not enough).** The split's hold doubled (2 s in d_w, held from 16 LSB):
1803.85 MHz 39.54 µs, the LO held through the walk. The same grid with 2 phases at tt and ff
(960 runs): two over, 1800.05 MHz at 90° at ss (116.4 µs, part 4) and 1801.85 MHz at 180° at tt
(46.0 µs, an upward 64 LSB step with nothing held). The held offset takes twice as long to
release (learnt at ss 53 of 480 runs past 166.7 µs).

**Attempt 3 (kept).** A split's window lasts at least 128 cycles (64 after the search) unless
its step is held; K / 4 only while the step is held and the walk has not yet turned; an upward
step takes what d_w holds even where that is less than the step; after the turn an upward step
that d_w does not hold is capped at g / 128. Grid at all three corners, 4 phases (1440 runs,
24 000 cycles): none over 40 µs. 1799.505-1800.495 MHz at ss (400 runs): 5 over, all part 4
(105.7-110.1 µs).

**Release rate (two runs, left out).** d_w released twice as fast on a split (the same ps rate as
a learning channel's doubled: 7.6 ps a 128-edge window at ss): learnt at ss in 116 µs median
against 146, but the release read 10.8 ps in one window at 1799.905 MHz, 90° (53.7 µs), where
the crawling residue's own motion adds to it; 3 of the 400 near-integer runs over 40 µs. One and
a half times as fast: 5 of 400 over. The release stays at one LSB each 8 cycles (3.8 ps at ss).

**Attempt 4 (kept).** On a split the range trim's step waits (at most 4096 cycles) until the
residue is below 1/8 (accum's new `rlow`, from the register of the residue two updates on):
there the doublets fit at the new trim too, the relearn starts at once, and the step read 0.1 ps
at 1800.05 MHz. 400 near-integer runs at ss: none over 40 µs; the 1440-run grid: none over.

**Fix.** Attempts 1-4 together (lms, "The first learn", "The mean delay held", "The pace", the
range trim search; accum `rlow`; tt_fb's wire). Learning channels' steps are unchanged (every new
rule is gated by `split`). Figures on the committed logic: doc/logic.md, "Lock time".

**Timing.** The first build of attempts 1-4 read setup -4.09 ns at the slow corner (TNS -1042)
on lms's acc_sh through the split's held test and K into the window's end, the tap's decision
and accum's product. K, the held flag and the trim step's go are now registers loaded on every
edge (they change only where a window restarts): -2.645 ns (the inputs' reset into tt_fb's
configuration; accum's mod to its port -2.45), against -2.501 at 26c9bf8, within a tenth.

**Cost.** `learnt` comes later on split channels at ss (the held offset is twice as large; the
windows are counted; the trim step waits for a small residue): the median over the 480 ss runs
of the grid 145 µs against 109 on 9ad003c (its runs 20 000 cycles), tt 77 against 72, ff 90
against 80. Five ss runs and one tt run of the grid end their 200 µs unlearnt: 1796.25 MHz at 0
and 90° and 1803.75 MHz at 180° at tt (fractions 1/32 from 15, where the relearn's sums read zero
window after window; 9ad003c ends unlearnt there too, at all four phases at ss and at 180° at
tt), 1799.85 MHz at 0 and 180° and 1799.95 MHz at 180° (the relearn waits for doublets, which fit
at range trim 0 only at residues below 0.1, once a sweep of 800-2400 edges there).
