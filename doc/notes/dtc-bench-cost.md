# dtc bench: past its 50 minutes at ff in CI

**Seen.** Two clean-clone CI-form runs at the review of the first cut (tanktune design review,
DR-18) had the dtc bench at ff run past signoff's 50 minutes with CI's ngspice.

**Cause.** About 336 reference cycles of transistor transient (trim, 256-code sweep, eight
separate DR-3 decks each with its own operating point and four warm-up cycles) at a forced 2 ps
time step: 4200 steps a cycle whether the converter moved or not.

**Fix.** The cost is bounded by count: 12 trim cycles, 260 sweep cycles (a second sweep only if
the range trim must step), and one deck of 40 random code jumps (fixed seed) with four warm-up
cycles, which replaces the eight DR-3 decks and also tests DR-16's large jumps. The time-step
limit is 5 ps (trap still refines the ramp and the output edge by its truncation-error control).
CPU time a corner is printed by the bench on stderr.

**Measured, and still open.** `signoff sim signoff/tanktune.toml dtc --corner tt` at commit
580de05: 350 s user + 3.5 s system of ngspice (this machine's ngspice), against an aim of 200 s
(5 CPU-minutes a corner with CI's ngspice, kept 1.5x under). The 260-cycle sweep is most of it.
ss and ff were not run in this session. Next step: the one-code-step sweep at a shorter bench
cycle (a one-code step needs little settling; the jump run at the loop's timing then shows any
difference), or the sweep split over two single-thread runs.
