# Transistor loop at ss and ff: brought up in the two-run form

**Seen (previous sessions).** In the stock-ngspice runs of `signoff sim signoff/tanktune.toml loop
--corner tt,ss,ff`, the band preset failed at ss in bands 7-15 (the LO edge measure ran out of its
window) and stalled at ff in bands 0 and 15, whose operating point (ngspice's transient fallback)
was still running after ten minutes of CPU; at ss the closed loop's operating point then stalled
(past 12 CPU-min). At tt the CI-form run of df38049 failed in the same operating point.

**Cause.** The whole deck's operating point: nodes with no DC path (dynamic flops, nodes behind
switches that are off) leave Newton, gmin and source stepping nowhere to go, and only ngspice's
transient fallback got through, slowly at tt and not at all at ss and ff
(doc/notes/loop-op-floating-nodes.md).

**Fix.** The loop bench's decks (bench/loop_tr.sp, bench/loop_dtc.sp) set `rshunt=1e9`, and the
operating point converges by dynamic gmin stepping at tt, ss and ff (no stall). The band preset is
a search bounded by count (at most 8 runs of 18 ns; 3-4 runs at tt, ss, ff) instead of 16 bands
plus two. The bench runs the specification's two-run form: ten reference cycles on transistors,
started in lock, plus the settling run of track loopset (bench/loop_settle.py).

Runs of bench/loop.py at the signoff headers of tt, ss and ff (session ngspice, this machine under
the load of nine sessions; channel 1776 MHz, N = 14.8; ten cycles after release with fb 60 ps late,
40 ps at the first tt run):

| corner | band | rtrim | gain word | lock V | LO at release | count | phase error first 3 / last 3 | dvctrl | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt (offset 40 ps) | 10 | 4 | 3127 | 0.781 | +14.7 ppm | see below | 40.0 / 31.0 ps | +18.6 mV | 238 |
| tt (signoff sim, 60 ps) | 10 | 4 | 3127 | 0.781 | +15.4 ppm | 15,15,15,14,15,15,15,15,14,15,15 as the sequence | 59.8 / 43.6 ps | +26.0 mV | 207 |
| ss | 10 | 4 | 1909 | 1.041 | +33.3 ppm | 15,15,15,15,14,15,15,15,15,14,15 as the sequence | 58.3 / 26.1 ps | +48.5 mV | 217 |
| ff | 12 | 6 | 3856 | 0.926 | -16.7 ppm | 15,15,15,14,15,15,15,15,14,15,15 as the sequence | 57.5 / 37.5 ps | +30.7 mV | 282 |

At tt the count matched the sequence shifted by one division: the first alignment of the bench
took each division's mod from the fb edge before it; the counts say that each division counts
the mod that the logic sets at the division's own first fb edge (the DTC's 0.8-1.5 ns and the
logic's 0.3 ns come before pscnt takes it), and the bench now aligns them so (ss and ff above).

**Open.** The settling run (bench/loop_settle.py) was not there when these runs were made, so the
bench printed the ten-cycle figures and then failed (no `locked`): row loop_lock stays open until
it is.
