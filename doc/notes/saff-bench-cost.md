# saff bench: past its 60 minutes at tt in CI

**Seen.** Two clean-clone CI-form runs at the review of the first cut (tanktune design review,
DR-18) had the saff bench at tt run past signoff's 60 minutes with CI's ngspice (35.8 minutes at ss
in another run). After a first repair (set-up and test edges 4 ns apart, nine bisection steps) one
eighteen-flop deck still took about 79 s, about 20 CPU-minutes a corner.

**Cause.** Three things. (1) Eighteen flops in one deck: the cost grows faster than the count
(this session's ngspice at tt, one 6.9 ns run at a 1 ps ceiling: 1 flop 1.8 s, 4 flops 8.3 s,
18 flops 59.6 s). (2) A 1 ps ceiling on the time step through nanoseconds of idle time. (3) A new
ngspice process, reloading the kit's models, for every bisection step.

**Fix.** One plain deck, bench/saff.sp, with one flop, which runs its bisections itself in
ngspice's control language (alterparam and reset between steps; bounded by count: 9 steps for the
two trim-8 jobs, 8 for each of the 15 other trim codes, 4 check and clock-to-sign runs, 1 power
run). The time step has no 1 ps ceiling: trap with reltol 1e-4, trtol 1 and a 20 ps ceiling. Checked
against a 0.3 ps ceiling at default tolerances at tt (flip brackets of the bisection at trims 8
(both signs), 0 and 15, 9 steps of 0.078 ps): the same bracket at trim 8 (+0.234..+0.312 ps) and
15 (+8.05..+8.13 ps), one bracket off at trim 0 (-8.75..-8.67 against -8.67..-8.59 ps), at
9.6 s against 183 s of CPU. The sign is now read 1.7 ns after the test edge (fb's earliest
falling edge [DR-15]) rather than 1.9 ns.

**Measured** (`signoff sim signoff/tanktune.toml saff --corner C`, this session's ngspice, one
process, CPU of the whole bench):

| corner | CPU s | resolve ps | offset ps | trim step ps | trim range ps | ck-to-sign ps (10 / 0.5 ps in) | power uW |
|---|---|---|---|---|---|---|---|
| tt | 38.2 | 0.312 | 0.273 | 1.115 | 16.72 (-8.95/+7.77) | 536 / 595 | 54.7 |
| ss | 37.0 | 0.391 | 0.352 | 1.875 | 28.13 (-15.12/+13.01) | 726 / 807 | 52.5 |
| ff | 42.9 | 0.312 | 0.273 | 0.708 | 10.63 (-5.66/+4.96) | 412 / 452 | 57.5 |

About 160-170 s a corner with CI's ngspice (3-4x), inside the aim; signoff's minutes for the
bench lowered from 60 to 10. The sign is valid at 1.7 ns after ck at 0.5 ps input at every corner.
