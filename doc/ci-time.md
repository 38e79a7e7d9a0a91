# CI time: CPU minutes of each sign-off bench at tt

The whole `signoff run signoff/tanktune.toml` must stay within 200 CPU-minutes and about 30 minutes
of wall time on 8 cores (issue 6, part 10; design review DR-8, DR-18). `tools/check.sh` prints
each configuration's wall and CPU time (user + system of its children) when CI runs it. This table
gathers the per-bench figures known at this cut; a bench with no tt figure here was not measured
by this track, and its row says where a figure is to come from. Other corners (ss, ff) cost about
as much again each for the benches that run at every corner.

| bench | corner | CPU min measured | run |
|---|---|---|---|
| power | tt | see the power row of the README (this track's run) | `signoff sim signoff/tanktune.toml power --corner tt`, session ngspice |
| dtc | tt | 5.9 | `signoff sim ... dtc --corner tt`, commit 580de05 (its message) |
| loop (full transistor settling, 2 us) | tt | about 29 (871 CPU s per simulated us, stock ngspice) | README, the CI-form run of the previous cut; the two-run form replaces it in CI |
| vco, div, pfdcp, bias, saff, model, logic | tt | not measured by this track | their tracks' commit messages and notes |

Not done here: the sum over benches and corners against the 200 CPU-minute budget, since most
rows have no tt figure at this cut; the lead's one whole CI run at the end gives it, printed by
tools/check.sh.
