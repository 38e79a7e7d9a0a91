# CI: the stop of e074c23 failed its sign-off, most likely on the loop bench's 50-minute bound

**Seen.** CI of e074c23 (the stop of issues 29 and 30) ended with exit 2 after 7174 s: `make
check` 7 passed, 1 failed; `tanktune` SIGNOFF FAIL, "failed: spec", after 4564 s of wall time.
The part of CI's output that reaches the project shows the notes and the faults check (the same
figures as the lead's CI-form run of 5e6fd5c, which read SIGNOFF OPEN with only pending rows
missed), not the spec row that failed. In that CI-form run the loop bench at ff took 2923 s
(48.7 minutes) against its bound of 50 (`minutes = 50` in signoff/tanktune.toml; a run past its
bound is a failed check), and CI's tanktune run took 4564 s against that run's 4405.

**Cause (inferred, not shown by CI's output).** The loop bench ran its sections one after the
other: the DTC and band presets, the grid run, the ten closed transistor cycles (415 CPU s at
ff), then the settling run (1816 CPU s with its fit, open-loop and pump runs). On a machine some
5-8 % slower than the lead's, ff passes 50 minutes. The rows that only the loop bench measures
(loop_lock, loop_lock_tt, step_agreement) then fail; loop_lock is not on the pending list.
Two other candidates were ruled out here: the flow's results do not depend on the core count
(`make flow` of the same logic on 2, 4 and 8 cores: the same routing iterations and the same
flow bench figures), and no bench or tool reads the core count (a search of the project for
nproc and cpu_count finds only flow/config.mk's thread count).

**Fix.**
- bench/loop.py (a1a4c9e): the settling run needs only the grid run's lock voltage, so it now
  runs beside the ten closed cycles (two ngspice processes at most, as in the band preset).
  `signoff sim signoff/tanktune.toml loop --corner ff` on a clean copy: the same figures as the
  CI-form run of 5e6fd5c, 2215 s of wall time against 2923.
- The flow on up to 8 threads (a76c134): 1145 s of wall time against 1574, the same block.
- `make check` runs `make flow` beside the crossings and vco_core sign-off runs, which read no
  routed block (a76c134; tools/check.sh).
The CPU time is not cut: the flow takes more on 8 threads (5882 CPU s against 5119), and the
whole run stays over the 200 CPU-minutes of the CI-time document (pending ci-two-core-time).

**The other clocks, read from the same runs.** Against their `minutes`, the longest run of each
bench in the CI-form run of ef7bb26: power 823 s of 20 minutes (69 %), model 576 s of 20, div 499
of 20, logic 251 of 10, vco 360 of 20, dtc 443 of 50, pfdcp 166 of 20, saff 108 of 10. The power
bench's clock is now 40 minutes; the others stay.
