# CI time

The whole `signoff run signoff/tanktune.toml` must stay within 200 CPU-minutes and about 30 minutes
of wall time on 8 cores, 45 at most (issue 6, part 10; design review DR-8, DR-18). `tools/check.sh`
prints each configuration's wall and CPU time (user and system of its children).

**Whole run.** The lead's CI-form run of b1a9f32 (clean clone, empty HOME, this machine's
ngspice-45, 8 cores, nothing else running; every bench that holds the oscillator on its extracted
core): `make check` 22.5 minutes; the sign-off run of `tanktune` 1311 s of wall time and 5766 s of
CPU (96 CPU-minutes), its faults included; `vco_core` 28 s and 64 CPU s. A 2-core machine would
take about 48 minutes of simulation for the same CPU, inside CI's 120. The run of 5829e26 beside
one loop-full and one model run: 26.0 minutes, 1523 s and 6971 s (116 CPU-minutes). (The run before it, of 235bc54
on the schematic core: 22.4 minutes, 96 CPU-minutes.)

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
| loop (two-run form, extracted core) | 669-864 (transistor cycles 291-432, settling run 381-437) | signoff sim at 095fe99 (LOOP_JOBS 2) |
| power (tt only, extracted core) | 179 | signoff sim at a39277a |
| core (signoff/vco_core.toml, extracted core) | about 18 at tt | signoff sim, this issue's scratch run on the project's extraction |

Over their aims: the model, dtc and loop benches (signoff/pending: model-bench-cpu, dtc-bench-cpu,
loop-two-run-form-cost). CI's stock ngspice was measured 3-4 times slower than a session's in
earlier reviews; the CI of the last landing (3474 s) took as long as the lead's CI-form run of that
commit (3448 s), so this table's figures are taken as CI's own.
