# power: the closed run does not start in lock

Seen: `signoff sim signoff/tanktune.toml power --corner tt` (commit d10fade, session ngspice,
271 CPU s): the open runs put the lock voltage of band 10 at 0.735 V, but the closed run's mean
vctrl over its ten reference cycles was 0.063 V; its supply power 14.49 mW (analog) plus 2.66 mW
(logic, OpenSTA) = 17.15 mW is therefore not a figure in lock, and the bench now fails on it.

Cause (not yet confirmed): the `.ic v(vctrl)` of the closed run holds only vctrl during the
operating point (which needed gmin and source stepping); the filter's other nodes and the
detector are left as that operating point puts them, and the pump pulls vctrl to ground, the
failure the loop bench met and fixed with its preset state (tanktune loop bench, its header).

Fix (next): start the closed run from the loop bench's kind of preset state (operating point with
the filter at the lock voltage written as .ic of every node, run with uic), or hold preset high
until the reference's first edge. Until then the power row stays pending.

Second attempt (commit 1c664eb, same command, 249 CPU s): vctrl held at 0.732 V by a switch through
the operating point and until the reference's first edge, then released: mean vctrl 0.143 V over
the window, still not in lock (14.50 mW). So the preset of the filter is not the cause alone: the
loop pulls vctrl down after release, most likely because the reference's first edge, placed on
fb's second edge after 12 ns of the open run, is not on the closed run's fb grid (the detector then
sees a large lag and the pump sinks). Next: place the reference from the closed run's own fb
edges (as the loop bench's place_reference does) and check the detector's state at release.

## Third attempt: in lock (fixed)

Seen first, in the new one-run deck before its last fix (session ngspice, tt): the fb edges came
8.11 ns apart four times and 9.27 ns once, the accumulator's pattern at N = 14.8, so the DTC
stepped 7.4 ps a code, three times its 2.4 ps: the sawtooth was not cancelled and fb wandered by
1.4 ns against any fixed reference grid. Same symptom as doc/notes/dtc-bias-filter-startup.md.

Causes:
- the DTC's bias filter (four triode nfets into 14 pF, tens of microseconds) was not at its DC
  value after the operating point, so the ramp current, hence the LSB, was wrong through the
  whole run; no reference grid could then be in lock;
- with the reference absent while the IP starts, every fb edge leaves the detector with dn set.
  A reference edge placed just before an fb edge then meets dn already set: it resets the
  detector, the fb edge sets dn again, and the detector stays one edge ahead, which the loop
  reads as fb leading by nearly a period (dn on most of every cycle): vctrl falls;
- a hold on vctrl alone lets the pump's current during the open phases charge C1 through R1.

Fix (bench/power.sp, one run in phases, steered by its .control section with stop, alter and
resume): vctrl, the pump node and C1 held together through 1 Ohm switches; the DTC's filter nodes
tied to its ib pin while held (the start-up bypass the architecture asks of the DTC, here on the
bench; released with the hold); the lock voltage measured in the same run (holds at 0.6 and
0.9 V, the interpolated voltage, one secant step); the reference's first edge 15 ps after an fb
edge on the grid at that voltage, so the edge that meets a detector left with dn set clears it;
the hold released 0.5 ns after that edge. bench/power.py judges lock over the ten-cycle window
(one fb edge per reference edge, every |error| < 30 ps, mean vctrl within 20 mV of the lock
voltage, LO at that voltage within 300 ppm of the channel).

Result: `signoff sim signoff/tanktune.toml power --corner tt` (session ngspice, on 686aec0 with
this change): lock voltage 0.7807 V (LO 1775.85 MHz there, -84 ppm), mean vctrl 0.7755 V over the
window, phase errors -13.4 to +2.5 ps (mean -6.1 ps); analog 14.975 mW, logic 2.659 mW, ip_mw
17.635 mW (limit 32, stretch 20); 139 s user CPU for the whole bench.

Since 4ff4cdf the deck also measures the DTC's step on the IP as wired in the same run (delay from
div to fb against the code held, four divider edges of the open phases, least squares) and sets
the accumulator's gain word from it before the secant phase, so a change of the DTC's current or
capacitors does not leave the sawtooth uncancelled: 2.4235 ps, word 3717 at tt (was a fixed 3707
from the dtc bench's 2.43 ps); phase errors -13.5 to +1.9 ps over the window.
