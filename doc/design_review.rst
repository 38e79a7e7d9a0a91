Second review of the plan: cases taken
======================================

Cases from the second reading of the plan and the specification (tracker issue "Cases from a
second review of the plan"). Nothing in them was simulated by the reviewers; each entry says
whether the case held for the plan, in this project's words, and what answers it.

Case 1: gain calibration near the integer channel
-------------------------------------------------

Held for the plan. Near an integer channel (1.8001 GHz: fraction ≈ 1/1200) the residue sweeps at
about 100 kHz, far inside the ≈ 1.9 MHz loop bandwidth, so the loop itself follows the converter's
gain error and the sign flop sees it only just after each wrap; on the remaining cycles
sign(r − ½) is constant while the flop reports noise and residual offset. A small bias in the
mean sign then walks the gain word by percent, worth −36 dBc in band against the −42 dBc row; on
the integer channel itself the residue never moves, so the word can drift to saturation, step the
range trim and raise a false calibration failure. A spur run on a mid-range fraction would not
show it.

Answer: the rule "gain calibration away from the integer channel" in doc/logic.md (calibrate on
a fixed fraction, scale to the channel's LO period, freeze the gain tap within 0.05 of an
integer). State: not built yet (the LMS comes with the logic issue); listed in signoff/pending as
review2-case1.

Case 2: the band search's short first windows
---------------------------------------------

Held for the plan. One count in a 64-cycle window is ≈ 56 MHz at the oscillator; the budget
counted only the final 512-cycle error, and no rule settled a count equal to the expected one. A
phase-dependent early decision can exclude the right band; the final comparison of two neighbours
then picks a band ≈ 40 MHz away, whose lock point needs ≈ 1.7 V of control against the 1.5 V
range. Because the outcome depends on start-up phase, a single lock-time run can pass.

Answer: the rule "band-search windows" in doc/logic.md (256-cycle windows for the first three
decisions, 512 for the last two measurements, a stated tie rule). State: not built yet (the band
search comes with the logic issue); listed in signoff/pending as review2-case2.
