# bias: bench printed started = 1 from an aborted run

**Seen.** In a scratch run of bench/bias.sp whose transient aborted (the model fatal in
bias-startup-bin.md), every `meas` failed, yet the deck printed `started = 1`. After a rewrite with
`let inside = (s0 > lo) & ...` the normal run failed instead: "vector inside is not available".

**Cause.** The first form set `ok = 1` and cleared it only inside `if` tests, so a test that could not
be evaluated left it at 1. In the second form, `>` inside a `let` line is taken by the ngspice
front end as output redirection (it wrote files named `lo)` and `0.8)`), so the vector was never made.

**Fix.** `ok` starts at 0 and is set to 1 only after one `let` built with `gt`, `lt` and `and` has
been evaluated and is true; a missing measure is then an error (the run is void), never a pass.
A scratch run with the start-up device removed prints `started = 0` with the other figures.
