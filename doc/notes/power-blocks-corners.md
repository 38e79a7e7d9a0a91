# power: the by-block deck at ss and ff

**Seen.** bench/power_blocks.sp (the power bench's run with a 0 V source on each block's supply,
`make power-blocks`), written for tt like bench/power.sp, failed at the other corners (session
ngspice, 8549bdc):

- ss: phase A found no 17th LO edge after 12 ns (`meas a17` out of interval): the first LO edge
  came at 14.4 ns and the oscillator had not reached full swing by the phase's end at 22 ns
  (33 CPU s).
- ff: the DC operating point failed (gmin and source stepping), and its fallback, a 10 µs
  transient with the sources on (`optran`), had not finished after 924 CPU s; the run was
  stopped. The same deck's fallback finishes within seconds at tt and ss.

**Cause.** ss: the oscillator starts more slowly at 125 °C and 1.71 V, and the phases' times (A
from 12 ns) are those of tt. ff: not found; the band and range trim were the loop bench's at ff
(10 and 6), so the cold, fast oscillator ringing through the fallback's 100 ns steps is the first
suspect, not shown.

**Fix.** ss: a phase delay `tsh` in the deck (30 ns at ss, 0 at tt and ff; Makefile's PB_ss):
locked, 14.095 mW analog, 201 CPU s (cbeb35d). ff: open; not measured. Next to try: the fallback's
transient shorter and with a finer step, or the operating point seeded (`.nodeset`) from a
converged corner.
