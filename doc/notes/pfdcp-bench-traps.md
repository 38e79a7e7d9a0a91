# pfdcp: bench traps met while writing the bench

**Seen.** (1) ngspice stopped with "device already exists" on the pump netlist. (2) The bench
read "Doing" as a number. (3) The oscillator's measures failed with "no such vector as
'v(xp,xn)'". (4) The first filter fit gave complex poles.

**Cause.** (1) Two instances named MPb and MPB: ngspice names are case-insensitive. (2) A regular
expression with `\s+` ran over the end of an echoed line into the next. (3) `meas ... when`
takes a vector, not a differential node pair. (4) Above about 100 MHz the resistors' lumped
substrate capacitance adds poles that the third-order form cannot follow, and unscaled powers of
s (up to 1e29) made the least-squares problem ill-conditioned.

**Fix.** (1) Renamed to MPVB. (2) Match blanks only (`[ \t]+`) and anchor the line. (3) `let vd =
v(xp) - v(xn)` and measure vd. (4) s normalised to 1 MHz and the fit kept to 20 kHz–100 MHz; the
bench prints the fit's largest relative error to stderr and fails above 5 %.
