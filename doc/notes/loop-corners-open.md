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
started in lock, plus the settling run (bench/loop_settle.py).

Runs of bench/loop.py at signoff's headers of tt, ss and ff (session ngspice-45, this machine
under the load of nine sessions; channel 1776 MHz, N = 14.8; fb 60 ps late at release; commit
1bd5cb1's decks, the DTC's bias filter held at its DC value, doc/notes/loop-rshunt-dtc-filter.md;
the leaves as netlisted at 686aec0, before the pump and filter changes 9fa2dcb, 30111ef and
ad2700c: these runs predate them):

| corner | band | rtrim | gain word | lock V | LO at release | count | phase error first 3 / last 3 | dvctrl | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 4 | 3750 | 0.7810 | +15.3 ppm | 15,15,15,14,15,15,15,15,14,15,15 as the sequence | 58.7 / 43.5 ps | +28.7 mV | 280 |
| ss | 10 | 4 | 3202 | 1.0404 | +39.8 ppm | as the sequence | 54.1 / 28.3 ps | +44.6 mV | 284 |
| ff | 12 | 7 | 3767 | 0.9260 | -18.1 ppm | as the sequence | 60.5 / 37.9 ps | +31.3 mV | 358 |

count_ok = 1 and sign_ok = 1 at all three. The alignment of counts and sequence: each division
counts the mod that the logic sets at the division's own first fb edge (the DTC's 0.8-1.5 ns and
the logic's 0.3 ns come before pscnt takes it); a first alignment one edge earlier missed by one
division at tt. The settling run (bench/loop_settle.py) with these presets: at tt
locked (static error 4.1 ps, 1.20 ps rms, settled in 433 ns, step_agree_pct 10.8, 403 CPU s), so
the bench printed locked = 1; at ss not locked: it settles to a static error of -70.0 ps (4.9 ps
rms, step_agree_pct 27.6), outside lockcheck's 30 ps, so locked = 0; at ff not locked: static
error -1.1 ps and 2.0 ps rms, inside 30 ps from 733 ns, but its drift over the window 3.9 ps
against lockcheck's 2 ps (step_agree_pct 30.6, 457 CPU s), so locked = 0. Whole bench: tt 675 s,
ss 663 s, ff 806 s user CPU (ff with eight DTC runs: the range trim walks 4 to 7).

**At the leaves of 4099f31 (after the pump changes), tt:** `make loop` (signoff sim signoff/tanktune.toml
loop --corner tt, session ngspice): band 10, rtrim 4, LSB 2.450 ps, word 3677 (the settling run's
in-loop word 3692), lock 0.7810 V, +11.8 ppm; count as the sequence (15,15,15,15,14,15,15,15,15,14,15),
error 59.8 -> 30.7 ps, dvctrl +32.3 mV, dC1 +8.1 mV: count_ok 1, sign_ok 1, tr_cpu_s 254; settling
run locked (-4.3 ps, 1.51 ps rms, drift 1.42 ps, settled in 417 ns), step_agree_pct 17.75, 388 CPU s:
locked = 1; rows loop_lock, loop_lock_tt and step_agreement met at tt; 638 s user CPU, 602 s wall.
The ten transistor cycles at the same leaves at ss and ff (bench/loop.py at signoff's ss and ff
headers with the leaf netlist of that tt run, session ngspice): ss band 10, rtrim 4, LSB 2.908 ps,
word 3098, lock 1.0405 V, +33.7 ppm, count as the sequence, 58.8 -> 19.7 ps, +45.9 mV: count_ok 1,
sign_ok 1, tr_cpu_s 331; ff band 12, rtrim 6, LSB 2.233 ps, word 4035, lock 0.9261 V, -15.9 ppm,
count as the sequence, 60.1 -> 23.0 ps, +30.9 mV: count_ok 1, sign_ok 1, tr_cpu_s 414. The ss
settling run (loopset's, same bench run): static error -36.0 ps (3.03 ps rms, drift 0.16 ps),
outside lockcheck's 30 ps, so locked = 0; step_agree_pct 15.68; 440 CPU s; the bench 764 s user.
The ff settling run: locked (-3.79 ps, 1.20 ps rms, drift 0.58 ps, settled in 458 ns), so the
bench printed locked = 1; step_agree_pct 26.98 (over the 20 % of step_agreement); 484 CPU s; the
bench 889 s user.

**Open.** ss: the settling run's -70 ps static error (fb early); whether the transistors give it
too is what the full transistor run at ss answers (make loop-full CORNER=ss). ff: the settling
run's drift over its last 32 cycles. Both are in the settling run; the ten
transistor cycles show the right count and sign at all three corners.

**Since.** The ss static error was the pump's (its up switches' charge growing with vctrl), and
the full transistor loop at ss gave it too (-32.05 ps): fixed in cp.sch, the loop bench locks at
tt, ss and ff (doc/notes/loop-ss-static-error.md); step_agree_pct at ff in
doc/notes/loop-step-agreement.md.
