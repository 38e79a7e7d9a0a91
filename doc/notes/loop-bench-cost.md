# Bench cost: CI's ngspice is about three times slower than the session's

**Seen.** On this machine `ngspice` is a wrapper: sessions run a faster build, and CI runs the stock
build (as `FARM_NGSPICE=0` does). The same DTC deck (three reference cycles at a 2 ps step) took
3.8 s with the session build and 11.8 s with the stock one; loading the kit's models costs the
same (0.3 s) in both. `signoff sim … saff --corner ss` took 35.8 minutes with the stock build
against about 5 with the session's, and `dtc --corner ff` 28.5 minutes.

**Cause.** The two builds differ in speed, not in the deck; the kit's model load is not the cost.

**Consequence.** Timings measured in a session understate CI by about three times. The whole
transistor loop costs 210–250 CPU s per simulated µs at tt with the session build (bench/loop.py
runs of this session) and 871 with the stock build (`signoff sim … loop --corner tt`), so its
2 µs run takes about 33 minutes a corner in CI, over the specification's 30 minutes past which the
two-run form stands in (signoff/pending: loop-two-run-form). The benches'
`minutes` in signoff/tanktune.toml are set from stock-build timings (saff 60, dtc 50, loop 90),
and CI is timed with the stock build (tools/check.sh prints the time of each configuration).
The saff and dtc benches do more runs than they need (a bisection of many steps; a full 256-code
sweep twice at ff) and are the first to trim for the CI-time aim [DR-8].

**Two-run form (this session).** The loop bench now runs ten reference cycles on transistors plus
the settling run (bench/loop.py header). On this machine's ngspice-45 (/usr/local/bin/ngspice, the
only build here; no wrapper seen), with eight other sessions running, the transistor part cost at
tt 207 CPU s (`signoff sim signoff/tanktune.toml loop --corner tt`), at ss 217 and at ff 282
(bench/loop.py at signoff's ss and ff headers, ff with six DTC runs for the range trim): band
preset 3-4 runs of 19 ns (about 17 CPU s each, operating point 2.5 s of it), DTC two or six runs
of 18 ns (6 s each), the grid run 48 ns (42 s), the closed run 128 ns (100 s). That is 785-900 CPU s
per simulated us, the stock build's figure of the previous session: if CI's ngspice is no slower
than this one, the transistor part takes 4-5 CPU-min a corner in CI; at 4x it would take 14-19.
The whole transistor settling run (make loop-full, 2 us after a 40 ns hold) comes to about 27-29
CPU-min at tt at the closed run's rate (figure full_run_cpu_min).
