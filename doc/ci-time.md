# CI time

The whole `signoff run signoff/tanktune.toml` must stay within 200 CPU-minutes and about 30 minutes
of wall time on 8 cores, 45 at most (issue 6, part 10; design review DR-8, DR-18). `tools/check.sh`
prints each configuration's wall and CPU time (user and system of its children).

**Whole run.** The lead's CI-form run of cef6be8 (clean clone, empty HOME, this machine's
ngspice-45, 8 cores, 2026-12-24): `.ci/run` 4056 s (68 minutes); `make flow` 945 s of wall time
and 2920 CPU s; the sign-off run of `tanktune` 2668 s and 10553 CPU s (176 CPU-minutes against the
200 allowed), its faults included; `crossings` 382 s and 2226 CPU s; `vco_core` 42 s and 93 CPU s.
About 263 CPU-minutes in all: a 2-core machine would take about 132 minutes, over CI's 120
(pending ci-two-core-time). The loop bench grew most: 1400-1720 CPU s a corner (ten transistor
cycles 470-690 s, settling run with its open-loop reading of the in-loop gain word 920-1030 s),
against 850-1030 in the CI-form run of d33498c (flow 2478 CPU s, `tanktune` 6640 CPU s then).

**The loop bench's clock (2026-12-25).** CI of e074c23 failed: the loop bench at ff passed its
50-minute clock (note ci-loop-bench-bound). The lead's CI-form run of 5e6fd5c had read 48.7
minutes there; the run of ef7bb26, on this machine some 30 % slower than that day (the div bench
493 s against 366 at tt, the settling run 1931 CPU s against 1525), read 48.3 / 46.4 minutes at
tt / ss and stopped ff at 50: ERROR on loop_lock and step_agreement. Changes: the closed ten
cycles and the settling run side by side in the loop bench (ff alone on a quiet machine 2215 s
against 2923), the flow on up to 8 threads (1145 s against 1574, the same block), `make flow`
beside the crossings and vco_core sign-off runs (in the run of ef7bb26: flow 1471 s and 5395 CPU s,
crossings 898 s and 4676 CPU s, side by side, against 1574 + 673 s one after the other), and the
loop bench's clock at 90 minutes, a stall guard [DR-19]. The loop bench's CPU is not cut: under the
sign-off run's load a corner costs 3300-3450 CPU s (transistor runs 1080-1130, settling run
2220-2320) and takes 46-49 minutes, well over DR-18's 15 (pending loop-two-run-form-cost).
The CI-form run of ce98538 (the clock at 90): crossings 854 s and 4517 CPU s and vco_core 64 s
beside make flow (1642 s, 6268 CPU s); tanktune's spec check 3484 s, OPEN with the four pending
rows; the loop bench about 41 / 40 / 45 minutes at tt / ss / ff (transistor runs 1178-1223 CPU s,
settling run 1727-1804 at tt and ss). Whole: `.ci/run` rc 0 in 6053 s (101 minutes) and 31752 CPU s;
tanktune SIGNOFF OPEN in 4380 s and 20828 CPU s; `make check` 9 passed, 0 failed.

**Per bench, a corner** (session ngspice, each from the run named; user CPU):

| bench | CPU s a corner | run |
|---|---|---|
| vco (extracted core) | about 104 (68-75 on the schematic) | signoff sim of the re-centred tank, this issue's scratch run before the bypass dummy (schematic: 50aa811) |
| div (tt: nominal and five mismatch samples) | about 300 at tt | div attempts' reference run at 8a3a561 |
| dtc | 123-142 | signoff sim at b69998c |
| pfdcp (tt with five samples) | 81-88; 514 at tt with samples | pfdcp bench at ad2700c |
| saff | 39-53 | signoff sim at fede396 |
| bias | a few | — |
| logic (no corners) | 13-22 | signoff sim at c8b8d04 |
| model (also rerun at every corner by the pump fault) | 196-215 | c3b93f8's deck, lead's runs |
| loop (two-run form, extracted core) | transistor cycles 304-459, settling run 497-569 (120-cycle window before a step at 4.0 µs) | CI-form run of d33498c |
| flow (no corners; reads the routed block) | about 11 after `make flow` (2478 CPU s, 4 threads) | CI-form run of d33498c |
| power (tt only, extracted core) | 179 | signoff sim at a39277a |
| core (signoff/vco_core.toml, extracted core) | about 18 at tt | signoff sim, this issue's scratch run on the project's extraction |

Over their aims: the model, dtc and loop benches (signoff/pending: model-bench-cpu, dtc-bench-cpu,
loop-two-run-form-cost). CI's stock ngspice was measured 3-4 times slower than a session's in
earlier reviews; the CI of the last landing (3474 s) took as long as the lead's CI-form run of that
commit (3448 s), so this table's figures are taken as CI's own.
