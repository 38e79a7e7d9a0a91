# Model bench: CPU time a corner

**Aim.** About 5 minutes a corner in CI's ngspice (3-4x slower), so 75-90 CPU-s in this session's,
the noise budget included (common brief; issue 6 part 5).

**Seen.** The first cut's bench (oscillator ramps in all 16 bands, pump at all 16 codes with two pumps
on one ib, filter) took 127 s user at tt (116a15e's bench, run this session) for three blocks.
This session's bench (`signoff sim signoff/tanktune.toml model --corner tt`, session ngspice):
69.3 s user + 2.7 s sys without the noise budget (c5fab80), 116.9 s user + 4.1 s sys with it
(5e066c9); ss 66.9 s, ff 84.4 s without noise (ff needs a second DTC deck at rtrim 7).

Decks alone at tt (this session's ngspice, one at a time): vco ramp 4.5 s a band (four bands),
band-step run 6.3 s, DTC sweep 13.0 s, detector 9.1 s, divider chain 5.4 s, sign flop 5.1 s,
start-up 1.1 s, pump codes 1.0 s, filter 0.4 s; the logic bench's Verilator build about 10 s once
and 0.1-0.5 s a lock run.

**What was cut.** 4 of 16 bands ramped (the tank law for the rest), the ramp 0.36-1.44 V, the pump
codes by superposition (6 of 16), the pump and detector in separate decks (one pump each), the
DTC at 19 codes with 10 ps steps (5 ps cost 23 s), the trim predicted so ff runs two DTC decks,
not four.

**Open.** Over the aim by about 30 s with noise at tt. Next steps, each to be checked against the
figures it feeds: the detector deck's 12 warm-up cycles (one cycle of settling read 20 % off, so
fewer need a settledness check), the DTC's first 0-255-0 cycles, three ramped bands (bandwidth
moved up to 3 % at tt in the offline check against all 16).
