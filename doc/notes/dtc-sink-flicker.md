# dtc: ramp-current flicker noise set the jitter

Seen: a `.noise` run of the sink alone (mirror, cascode at vdd, ramp node held at 1.3 V, tt),
weighted by the ramp's integration window, gave 1.47 ps rms for the 950 ps window of code 255,
nearly all of it below 40 MHz; the budget is 0.4 ps.

Cause: the reference diode (one 0.5/0.25 µm unit) and the 105-unit mirror (13 µm² in all) have
large flicker noise, and the diode's noise reaches the 2 mA output multiplied by the mirror
ratio; the 14 pF decap on the gates alone filters it only above about 1.5 MHz.

Fix: two triode nfets (0.42/20 µm, gate at vdd, about 1 MΩ) between the diode and the mirror
gates, with the 14 pF decap, filter the diode and the incoming bias noise below about 10 kHz;
mirror units lengthened to 0.5/1 µm (four times the area, half the gm/I). Same scratch run:
1.47 → 0.73 ps with the filter alone, 0.29 ps with both (0.13 ps for the shortest window).
The longer units hold more channel charge, so their start transient needed more ramp margin
(see dtc-step-before-ramp).
