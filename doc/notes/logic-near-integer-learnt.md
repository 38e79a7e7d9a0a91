# Logic: near-integer channels whose `learnt` bit rises late or never

**Seen.** `make sweep-channels` ran at 110f48a (doc/sweeps.md): 24 000-cycle runs (200 µs) from
reset at four start phases on every channel of the raster. On four or five channels of each
corner, some runs ended with `learnt` at 0. All of those channels lie within 0.05 of N = 15.
The same runs were then made longer, to 120 000 cycles (1 ms), by hand with `python3
bench/logic.py --lock-time --cycles 120000` on each corner's parameter file from the sweep:

| channel (frac) | 200 µs sweep | 1 ms runs |
|---|---|---|
| 1800.000 MHz (0, integer) | never, at every corner and phase | never, tt / ss / ff: word 2901 and range trim 7 (the reset values) stay |
| 1800.0018 MHz (1) | never, every corner | learnt at 288-295 µs (tt, ss, ff) |
| 1799.9982 MHz (65535) | tt 197-199 µs; never at ss and ff | learnt at 197-254 µs |
| 1803.75 MHz (2048 = 1/32) | never at 1-3 of 4 phases, every corner | still never at tt 0°, 90° and 180°, ss 0° and ff 90°; ss 180° learnt at 84.9 µs |
| 1796.25 MHz (63488 = 31/32) | never at 1-2 phases at tt and ff | still never (tt 180°, ff 90° and 270°) |
| 1794.375 MHz (62464 = 61/64) | never at tt 270° | still never |

Lock is not delayed on any of these channels (28-39 µs). While `learnt` stays 0, the fractional
spur is the spur of the word not yet learnt. At 1800.0018 MHz that word's spur is -43.7 / -14.8 /
-13.6 dBc at tt / ss / ff, and at 1799.9982 MHz it is -30.3 dBc at ff and -18.7 dBc at ss. Each
tone lies 1.8 kHz from the carrier. On the 1/32 and 1/64 channels the words the runs end on meet
the spur row (-48.8 dBc at worst, ff 1796.25 MHz). The datasheet tells a host that needs the spur row to wait for
`learnt`. On these channels that wait is at least 300 µs, and on some it never ends.

**Cause** (partly found). A near-integer channel learns by period doublets. A doublet fits only on
residues below about 0.06-0.08 of the period, so it fits once in each sweep of the residue
(doc/logic.md, "The gain word from reset").
- On an integer channel the residue never moves, so no doublet fits. The word and trim keep their
  reset values, which does no harm: with no residue the DTC's code is constant and there is no
  fractional spur.
- One word from an integer, a sweep takes 65 536 reference cycles (546 µs), so `learnt` rises only
  after 200-300 µs.
- On the short-period fractions (1/32, 31/32, 61/64) the residue visits only 32 or 64 fixed
  classes. Only two to five of them lie below the doublet's limit. Why some start phases then
  never close a window (K = 16 doublets of each kind) is not traced.

**Fix: open** (the logic track's files). Options:
- An integer channel (frac 0) could be served frozen with `learnt` raised, or the datasheet could
  say that `learnt` never rises there.
- For channels within a few words of an integer, a learn limit could be stated (about 300 µs).
- The window's count on channels of few residue classes needs tracing in rtl/lms.sv and
  rtl/accum.sv.
