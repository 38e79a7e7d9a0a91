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
