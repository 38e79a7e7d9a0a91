# saff bench: past its 60 minutes at tt in CI

**Seen.** Two clean-clone CI-form runs at the review of the first cut (tanktune design review,
DR-18) had the saff bench at tt run past signoff's 60 minutes with CI's ngspice (35.8 minutes at ss
in another run).

**Cause.** Fifteen decks of eighteen flops each, every deck a full reference period (8.33 ns) of
idle time between the set-up and the test edge at a 1 ps step, and twelve bisection steps
(0.01 ps brackets against a 2.3 ps row).

**Fix.** The set-up and test edges are 4 ns apart (ck high 2 ns, as fb's 1.7-2.5 ns, then reset:
the flop holds no state across its reset), and nine bisection steps (0.08 ps brackets, the
brackets' outer ends still reported). The power run keeps the 120 MHz period. Bounded by count:
2 end checks, 9 steps, a check run, the clock-to-sign run [DR-15] and the power run.

**Measured, and still open.** In `signoff sim signoff/tanktune.toml saff --corner tt` (stopped by
hand after the two end checks, for lack of session time) each eighteen-flop deck took about 79 s
of this machine's ngspice, so the fifteen decks come to about 20 CPU-minutes a corner: better than
before, far over the 160 s aim (4 CPU-minutes with CI's ngspice, kept 1.5x under). Next step: fewer
flops a deck (the sixteen trim instances bisect only the trim law: bisect four of them, or the
trim law from one deck of fixed dt), and the 1 ps step limit relaxed where the latch is idle.
The clock-to-sign deck [DR-15] was run alone at tt (scratch, 2 flops, 7 s): 544 ps (sign rising)
and 586 ps (falling) at 0.5 ps either side of dt = 0, sign at a full level 1.7 ns after ck.
