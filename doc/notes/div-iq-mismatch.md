# div2 + lobuf: I/Q error under mismatch far over 3°

**Seen.** Row iq_error_mismatch (5 fixed seeds, tt): the first complete design gave 7.8–23°
(nominal 0.7°). Per-stage edge timing on the worst seed showed every buffer stage adding its own
skew, the input inverter most (±5° between buffers), and div2 alone up to 3°.

**Cause.** (1) lobuf: the AC-coupled input inverter works at its trip point with about 0.25 V of
overdrive and a slow input (the CML sine after the coupling divider, about 3 mV/ps); at minimum
size (0.42/1.26 µm, σVt ≈ 13 mV) its drive, hence its delay, differs by several percent between
buffers, and the 190° of chain delay turn that into degrees. Each single-ended threshold after it
adds a little more. (2) div2: lvt clock pair (larger Vt mismatch constant) and the buffers'
input impedances, which differ with their own mismatch, load the four div2 outputs unequally.

**Fix, partial.** Regular-Vt clock pair (W = 10 µm), input inverter 4 × minimum (1.68/5.04 µm),
stage 2 0.8/2.4 µm: now 2.7–6.8° (3 of 5 seeds outside), div2's own share 0.7–2.5°. Tried and not
kept: input inverter 6 × (2.5/7.5 µm, 3-stage chain): 2.4–5.6° at 1.05–1.07 mW a buffer; a shared
source under the two input inverters: worse; clock pair 20 µm: div2 share 2.6 → 2.2° only, tank
load over 25 fF; wider latch pairs: worse. Each change also redraws the random numbers of every
device, so five seeds compare designs only roughly. Unmet; the remaining levers are in the report.
