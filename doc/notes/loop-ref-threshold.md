# loop: initial phase error 11 ps short of the request

**Seen.** With --phase-ps 200 the first measured error t_fb - t_ref was
188.7 ps.

**Cause.** The reference PULSE was started --phase-ps before the fb edge's
vdd/2 crossing, but the reference itself crosses vdd/2 half its 20 ps rise
later, 10 ps after the pulse starts (the remaining 1 ps: the open-loop run's
first intervals).

**Fix.** loop_behav.py starts the pulse 10 ps earlier, so the error at the
first comparison is the requested one within about 1 ps.
