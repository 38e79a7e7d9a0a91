# pfdcp: small-signal detector gain below Icp (open)

**Seen.** The bench's open-loop transfer (detector and pump into the drawn filter, fb delay
-30 to +30 ps) gives a slope of 77 % of Icp per unit time at tt; into an ideal 0.9 V source it was
97 %.

**Cause (as far as run).** Around lock only one source drives out for a few ps, cpout moves by
Icp·Δt/C2, and the dump node, held by a buffer of about 160 MHz bandwidth, lags it; the large
cascode drains on the switch nodes (PMOS 16 × 20 µm, NMOS 16 × 10 µm) then share charge with out
at each switching. Halving both cascodes' widths gave 83 %; a faster buffer (Miller capacitor
50 fF instead of 0.2 pF) became unstable (17 %).

**Status.** Not fixed in this cut. The loop model should take the measured pd_gain_pct as the
detector gain near lock; a faster class-AB dump buffer and smaller cascodes are the next step.
