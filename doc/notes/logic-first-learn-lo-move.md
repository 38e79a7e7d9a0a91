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

**Fix.** Hold the mean instead of slowing the walk (lms, "The mean delay held"): each step's LSBs
go into d_w (1/32 code), which accum adds to every code (whole codes in the error row's spare
bits on the step's own edge, the fraction by a first-order sigma-delta), so the word walks fast
(256 LSB steps from reset on a learning channel) and the spur goes within a few windows while
the mean stays; d_w is then released at one LSB each 8 cycles (3.8 ps a window at ss's smallest
word), and conv and the trim search wait for d_w 0 for 255 cycles. An upward step d_w cannot give
keeps the cap of attempt 1 on a learning channel (ff's walk up). On a split the mean is held
until the trim search (after it a held offset leaves no codes for a doublet on a short trim), and
the cap does not apply there (with it the ff split channel 1797.986 MHz read 42.28 µs: the
doublets' error stayed longer). The rtrim pin now follows rtrim_w one edge later, on the edge the
restarted word reaches the code. The same sweep at 13e53b9: worst lock_us ss 38.61 (1752.621 MHz,
180°, flag 37.58 after a pair step), ff 38.21, tt 38.44 (its flag), none over 40;
learnt at most 122 µs at ss (a split channel), 80 at ff, 74 at tt.
