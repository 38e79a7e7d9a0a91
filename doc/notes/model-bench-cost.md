# Model bench: CPU time a corner

**Aim.** About 5 minutes a corner in CI's ngspice (3-4x slower), so 75-90 CPU-s in this session's,
the noise budget included (common brief; issue 6 part 5).

**Seen.** The first cut's bench (oscillator ramps in all 16 bands, pump at all 16 codes with two pumps
on one ib, filter) took 127 s user at tt (116a15e's bench, run this session) for three blocks.
This session's bench, whole (`signoff sim signoff/tanktune.toml model`, session ngspice, 3ac68a2,
the machine loaded near 9 on 8 cores): tt 145.5 s user + 5.0 s sys, ss 117.3 + 4.2, ff 208.9 + 4.9.
Of that at tt: the block decks 75.7 s (62 s in a quieter run at a2edf6b), the noise budget's
decks 52.8 s (100-110 s at ff), the logic bench's Verilator build about 10 s and its
six lock-time runs 1-3 s.

Decks alone at tt (session ngspice, the bench's own log): vco ramp 4.9-6.8 s a band (four bands),
band-step run 6.3-8.3 s, DTC (trim search and sweep) 16-19 s, detector 5.8-7.0 s, divider chain
5.6-8.7 s, sign flop 6-8 s, start-up 1.0-1.6 s, pump codes 1-2 s, filter 0.4-0.9 s.

**What was cut.** 4 of 16 bands ramped (the tank law for the rest), the ramp 0.36-1.44 V, the pump
and detector in separate decks (one pump each), the detector's run 12 cycles instead of 20, the DTC
at 19 codes with 10 ps steps (5 ps cost 23 s), the DTC's range trim found inside its deck by short
runs (ff: one deck, not four).

**Open.** Over the aim: the whole bench is 120-210 CPU-s a corner here, 8-14 minutes with CI's
ngspice. The block decks alone (about 75-90 s with the logic build) sits at the aim the whole
bench was given. Next steps, each to be checked against the figures it feeds: the DTC's first
0-255-0 cycles (the trim search's short runs read the same full scale), three ramped bands
(bandwidth moved up to 3 % at tt in the offline check against all 16), and the noise decks.
