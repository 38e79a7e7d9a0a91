# Loop: the whole deck's operating point needs a DC path at every node

**Seen.** The transistor loop's operating point (the whole of `pll_top` with the logic through
d_cosim) failed Newton, dynamic and true gmin stepping and source stepping at every corner, and
ngspice's transient fallback (`optran`, 10 us of pseudo-transient) found it in about 40 CPU s at
tt, stalled at ss (past 12 CPU-min) and stalled at ff in bands 0 and 15 of the band preset
(doc/notes/loop-corners-open.md). The regression at tt of the CI-form run of df38049 ("operating
point failed, see op.log") came out of the same path; it did not come back in this session: the
same op deck at tt (band 10, 0.76 V) ran through the transient fallback in 38 CPU s, in the
session's environment and under `env -i` with an empty HOME as the CI-form run has it, with
ngspice-45 (the only build on this machine).

**Cause.** Nodes with no DC path of their own: the dynamic flops of the detector and the TSPC
prescaler and counter hold their state on gate capacitance, and nodes behind switches that are off
at DC (the filter's preset switches, the DTC's select gates) float. The Jacobian is then singular
or nearly so, and only a transient gets through it.

**Fix.** The loop bench's decks (bench/loop_tr.sp, bench/loop_dtc.sp) set `.options rshunt=1e9`:
1 GOhm from every node to ground. With it the operating point of the whole deck converges by
dynamic gmin stepping in 2.5 CPU s at tt (38 s before); at ss it converges the same way, where the
fallback stalled. What it costs the circuit: 1.8 nA at most a node, which is 0.04 ps of static phase
offset against the pump's 190 uA, and a droop of microseconds on a dynamic node of a few fF, against
clock periods of nanoseconds. The filter's state no longer comes from the operating point: switches
in the deck hold vctrl, the pump node and C1 at the lock voltage until release (the preset's part;
the preset switch itself cannot hold them against the pump, doc/notes/loop-preset-against-pump.md).

Tried first and dropped: no operating point at all (`uic`, every node from 0 V, the bias, DTC
filter and filter stated by `.ic`). The beta-multiplier bias then starts from a state that the
supply step throws above vdd (pb at 2.37 V) and creeps out of its zero-current state over tens of
ns; the tank does not oscillate in that time.
