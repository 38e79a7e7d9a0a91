# vco: a PMOS diode does not clamp node p

**Seen.** First cut of vco_core (tt, band 8): with the tuning PMOS turned off at high vctrl, the
centre tap p fell to 0.78-0.87 V, the tail lost headroom and the tail current fell from 2.2 mA to
0.5 mA; the oscillation amplitude collapsed (0.02 V differential at vctrl = 1.5 V).

**Cause.** The clamp was a diode-connected pfet_01v8 (W = 20 um, L = 0.15 um) from vdd to p. In
this kit that device carries 2 mA only at about 1.4 V source-gate voltage (DC sweep, tt), so it
holds p near 0.4-0.8 V, not near the 1.1 V intended. The same weakness made the tuning triode
too small: p reached only 1.49 V at the low end of vctrl.

**Fix.** The clamp is an nfet_01v8_lvt follower with its gate and drain on vdd (p >= vdd - Vgs,
about 1.0 V), and a fixed triode pfet (gate on vss, W = 25 um) sets p once the vctrl-driven triode
(W = 18 um, L = 0.3 um) is off. With these, p moves 1.39 to 1.27 V at tt and stays above 1.11 V at
ss (vco bench).
