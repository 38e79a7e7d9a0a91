# dtc: a full-scale code jump leaves 0.8 ps in the next conversion at tt

**Seen.** The dtc bench's jump run (40 random codes, fixed seed, each code arriving 0.3 ns after the
previous out edge, in low 4.571 ns as on /14 at 1.75 GHz) at tt, `signoff sim
signoff/tanktune.toml dtc --corner tt` at commit 580de05: worst error against the swept delay of
the same code +0.799 ps, at code 255 after code 0 (dr3_shift_ps). One code step is 2.42 ps, so it
is inside a code at tt; ss, where the design review (DR-16) found the cell asking for 4.8 ns, was
not run in this session.

**Cause.** The capacitor DAC's plates and the ramp node settle during in's low time only, and the
counter holds div high for 6 LO periods, leaving 8 (4.45-4.57 ns) on /14.

**Fix (open).** The counter's output as a short pulse (about 4 LO periods, or fewer) gives the DAC
the rest of the cycle; that change in the pscnt leaf and the div bench was not made in this
session. The bench's in_high follows the counter as it stands (IN_HIGH in the bench), so it
shows the present settling error at every corner it runs.
