# dtc bench: its CPU time

**Seen.** Two clean-clone CI-form runs at the review of the first cut (tanktune design review,
DR-18) had the dtc bench at ff run past signoff's 50 minutes with CI's ngspice; the first rewrite
(580de05: 12 trim, 260 sweep and 44 jump cycles at a 5 ps step limit) took 354 CPU s at tt in this
session's ngspice against an aim of about 50 (200 s with CI's, 4x slower).

**Cause.** About 1700 time points a conversion (the 5 ps limit over the 8.3 ns cycle), at about
0.65 ms each: the cell's ~130 BSIM4 devices and 630 equations take four Newton iterations a point.

**Fix.** One plain deck (bench/dtc.sp) with reltol 1e-4 and a 100 ps limit, so trap's truncation
control puts the points on the edges (about 450 a conversion: the in edges' gate cascades and the
ramp's crossing). Measured against a 2 ps, reltol 1e-5 run of the same 44 conversions at tt:
delay error sd 0.054 ps (offset 0.29 ps, common to all codes), 15 s against 91 s. Tried and not
taken: reltol 1e-5 (sd 0.009 ps, 1.9x the time), xtrtol 7 (XSPICE forces trtol 1; sd 0.17 ps),
gear (slower), bypass=1 (sd 1.7 ps), KLU (no gain); on the cell of 72683f0 against a 5 ps, reltol
1e-5 run of the same 44 conversions (59 CPU s): reltol 1e-4 as taken 18.6 s, sd 0.051 ps; vntol
1e-5 or abstol 1e-9 no faster; xtrtol 2 15.8 s, sd 0.066 ps; a 200 ps limit no faster. Trims bounded to three runs of five
conversions, then 265 sweep and 42 jump conversions, and an 8 us start-up run (about 1 s).

**Measured** (`signoff sim signoff/tanktune.toml dtc --corner C`, this session's ngspice): with the
sink chain's own inverter and the start-up bypass (commit f60ede7) 125 CPU s at tt, 114 at ss, 133
at ff; with the threshold inverter at 12/1 (commit 72683f0, its slower crossing) 155 at tt, 130 at
ss, 155 at ff: about 9 to 10 CPU minutes a corner with CI's ngspice, 30 for the three.
**Still open:** 3x over the 50 s aim. The floor is about 0.45 s a conversion and the INL needs all
256 codes. The one step left that would halve it is fewer sweep codes with the DAC's bit weights
fitted, which would judge the INL on a model of the cell rather than the cell, and was not done.
