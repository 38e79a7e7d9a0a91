# dtc: code settling after a code jump, at the loop's timing [DR-16]

**Seen (first).** The dtc bench's jump run at commit 580de05 (codes placed from an estimate of the
out edge, 5 ps steps) gave a worst error of +0.799 ps at tt, at code 255 after code 0 (dr3_shift);
ss was not run. The counter holds div high 6 LO periods, leaving 8 (4.571 ns at 1.75 GHz on /14)
for the DAC's plates and the ramp node to settle.

**Now.** The rewritten bench (code register clocked by the DTC's own out edge, 0.3 ns; 40 random
codes with 0 -> 255 and 255 -> 0 among them; each against the drift-corrected sweep delay of the
same code, doc/notes/dtc-bench-drift.md), cell with the sink chain's own inverter and the start-up
bypass, `signoff sim signoff/tanktune.toml dtc --corner C`:
dr3_shift 0.129 ps at tt (code 255 after 255: no jump in it), 0.130 ps at ss (174 after 172),
0.102 ps at ff. Full-scale jumps leave less than that at every corner, so
the figure is the bench's own scatter (about 0.05 ps sd a delay at reltol 1e-4). The 0.8 ps of
the first run was the old bench's (its time step and the filter drift), not the cell's.

At b69998c (threshold inverter 12/1, faster stop): 0.132 ps at tt, 0.225 at ss, 0.083 at ff.

**So.** The code settles within the divider's low time at every corner with the counter as it
stands; the counter's short pulse (pscnt) is not needed for DR-16 and was not made. Should the
loop ever give the DTC less low time (a shorter ratio, or div high longer), IN_LOW in bench/dtc.py
is the one figure to change.
