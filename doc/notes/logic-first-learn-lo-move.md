# Logic: the first learn from the reset word moved the LO after the lock flag (issue 25)

**Seen.** From reset with only the channel written, the LO at ss came within 10 ppm up to 41.5 µs
after reset against the specification's 40 µs, several µs after the lock flag (issue 25, on an
own closed loop of the RTL and a behavioural model). The logic bench's lock-time mode had read the
flag's time: its 10 ppm rule ran on fb's phase against ref, and in lock fb follows ref whatever
the DTC's delay does. With the rule moved to the oscillator model's own phase (4db089b: LO cycles
at each divider edge against the channel's ideal, the mean of the last 128 edges against the 128
before, every alignment), a scratch sweep of the lock-time mode on main's logic (16000 cycles;
the model bench's 15 lock channels, the band-gap midpoints + 0.3 MHz and 1758.72, 1762.0,
1783.40 MHz; phases 0, 90, 180, 270°; the committed parameter files) read worst lock_us 43.53 µs
at ss (19 of 100 runs over 40), 43.68 at ff (5 of 112), 39.49 at tt (0 of 104).

**Cause.** The code is r g / 16, so the DTC's mean delay is g / 32 codes. The first learn starts
after the flag from the reset word at range trim 7 (39 % over the DTC's word at ss, 26 % under at
ff), and its 64, 128, 256 LSB steps moved that mean by 15-60 ps a 64-cycle window; the LO takes
the move up. A second part: while the word is wrong the residue's pattern is not cancelled, and
its slow part (a beat of a few hundred edges) is a fractional spur that the LO carries, ±10-16 ps
a window at 39 % (1839.786 MHz, ss). On a split (near-integer) channel each doublet's edge is off
by the word's error over a period (220 ps at ss), and the split's gear walked to 256 LSB steps.
A last part at the range trim search: the rtrim pin changed one edge before the restarted word
reached the code, so one DTC edge ran the old word's code on the new trim (about 380 ps at ss,
seen as a 6 ps window), on top of the step's own move (the law's error and the INL over each
trim's codes, up to about 8 ps).

**Attempt 1 (left out).** Cap the first learn's step at 2^cap(g) <= g / 64 a window (16 LSB on
the reset word), so the mean moves at most T / 64 over 128 edges. ss worse: 48.66 µs (29 of 100
over 40); the slow walk left the wrong word's spur in the LO for 15 µs. ff met (38.21).

**Attempts 2 and 3 (kept, then mended).** The mean held on learning channels only: the split
channel 1795.728 MHz at ss still read 40.79 µs (doublets with the wrong word, the split's gear
at 256 LSB). Held on splits too, with the upward cap on them as well: the ff split channel
1797.986 MHz read 42.28 µs (a capped walk kept the doublets' error longer); with d_w released and
the trim search at once, the release's last window and the search's step added up (66 µs once at
ss). Then in `make logic` write_while_locked (a channel write at 50 µs, inside the first learn)
ended 7.3 LSB (tt) and 8.7 LSB (ff) off the word, against 7: conv had counted its reversals while
d_w was released (the sigma-delta's pattern meets a fraction of 1/4 in step), and a second hold
and release after the trim search took the run's last µs.

**Fix.** Hold the mean instead of slowing the walk (lms, "The mean delay held"): each step's LSBs
go into d_w (1/32 code), which accum adds to every code (whole codes in the error row's spare
bits on the step's own edge, the fraction by a first-order sigma-delta), so the word walks fast
(256 LSB steps from reset on a learning channel) and the spur goes within a few windows while
the mean stays; once the walk has turned, d_w is released at max(1, g / 1024) LSB each 8 cycles
(at most 4.4 ps a window), and the trim search waits for d_w 0 for 255 cycles, conv's reversals
counted from then. The hold ends at the search (on a split a held offset would leave a short trim
no codes for a doublet); on a learning channel a step the hold does not take (upward beyond d_w,
or any step of the relearn after the search) keeps attempt 1's cap, and a split is not capped.
The trim pins follow the working registers one edge later (rtrim on the edge the restarted
word reaches the code), from flops reset to constants.

**Timing (setup at the slow corner, a listed miss at -2.932 ns).** `make flow` and the flow bench
on the changing RTL read -6.804 ns first (lms: the word's step through the saturation test and a
three-way sum into g_off in one cycle; now g_off's candidates come from registers and the tap's
late decision only picks one), then -4.184 (band_search's decision behind the count's Gray
decode; the decoded count is now registered), then -3.719 (the sequencer's cal_mode through the
choice of N into gain_scale's product; gain_scale now takes its inputs at start) with the fast
corner's rtrim pin at -0.002 (a flop loaded from the presets at reset; now reset to constants).
A post-CTS repair of 1000 moves in place of 300 read -3.928 at 4320154 (not kept). At 26c9bf8:
-2.501 ns slow, +0.154 fast, hold 0.408 / 0.193, no routing violation.

**Runs at 26c9bf8.** The lock-time sweep above: worst lock_us ss 38.62 (1752.621 MHz, 180°,
flag 37.59 after a pair step), ff 38.21 (1773.369 MHz, 90°, the walk up capped), tt 38.47 (its
flag), none over 40; learnt at most 121 µs at ss (a split channel), 94 at ff, 77 at tt. The model
bench (`signoff sim`, three corners): lock_us 38.467 / 38.625 / 36.933 µs, frac_spur -64.45 /
-55.91 / -56.83 dBc. `make logic`: failures 11, the ten listed misses (learn_eighth_1755 at 3713
against 3723.6, 3716 before; 3713-3715 over ten start phases against 3716 at all ten on 4db089b's
logic) and drift_past_rail at ss: after the drift the relock's search reads a tie between bands 4
and 5, the tie rule takes band 5, whose vctrl ends at 1.382 V against the case's 1.34 V; 4db089b's
logic reads the same tie at start phases 1000, 2000 and 3000 ps and passes only at the case's
0 ps. It passed at e2b6ee7 and missed again once the count was registered (a cycle later).
