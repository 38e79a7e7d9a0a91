# vco: one varactor bias gives a peaked gain; the ratio limit needs several

**Seen.** With the tuning network (p) and one varactor group on one anode node, the gain over
0.42-1.38 V ran from 8 to 424 MHz/V (tt). With two groups (anodes at vctrl + 0.1 V and
vctrl - 0.6 V) it was 46-84 MHz/V, ratio 1.4 at band 0 but 1.8 at band 15, with a dip near 1 V.

**Cause.** A MOS varactor's capacitance moves over a few hundred millivolts of gate-to-anode
voltage; even smoothed by a 0.45 V swing a side, its gain against control voltage is a bell about
0.6 V wide. Two bells 0.7 V apart leave a dip between them, deeper in the low bands where the
swing is smaller.

**Fix.** Four groups with anodes about 0.3 V apart (ah = a + 0.3 V, a = vctrl + 0.1 V,
am = a - 0.27 V, a2 = vctrl - 0.6 V), sized so the bells sum flat, and a tail of 2.6 mA (1.0 V
differential peak) to widen each bell. Gain ratio over 0.42-1.38 V: 1.15 (tt), 1.32 (ss), 1.29 (ff)
in the worst band (vco bench).
