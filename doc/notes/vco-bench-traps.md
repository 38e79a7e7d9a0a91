# vco: bench traps met while building the vco bench

**Seen / cause / fix**, one line each:
- `meas tran ... when v(xp,xn)=0` fails in ngspice ("no such vector"): a meas cannot take a
  two-node voltage. Fix: `let vd = v(xp) - v(xn)` after `run`, measure vd.
- `echo $&cin[0]` after an AC run fails ("no such variable"), so the vctrl capacitance run gave
  no value and the bench exited 1. Fix: `echo $&cin` (a one-point vector).
- In exploration decks, `.param` lines inside a `.subckt` overrode the deck's global `.param`
  lines, so a size sweep silently changed nothing (two sweeps gave the same frequencies). Fix:
  sizes are written into the schematic and netlisted for each trial; the leaf has no .param.
- The kick alone does not prove oscillation: a decaying ring also crosses zero. The bench
  compares the differential peak over the first and second halves of the measured window and
  fails a run below 0.9 of the first half or under 0.2 V.
