# vco: the gain curve slides along vctrl with the corner

**Seen.** A design flat at tt (ratio 1.14) gave ratio 1.6-1.8 at ss or ff: at ss the gain
peaked at the low end of vctrl (up to 113 MHz/V in band 0) and fell at the top; at ff the low end
fell to 38-46 MHz/V.

**Cause.** The varactors see p minus an anode voltage. p is referred to vdd (triode network to
vdd), the anodes to vctrl (ground). p sits at 1.22-1.11 V at ss, 1.39-1.27 V at tt and
1.55-1.45 V at ff: supply (+-0.09 V) and PMOS strength move it together, so the whole gain curve
slides by about +-0.15 V of vctrl. A strong vctrl-driven triode made it worse at ss, where its
turn-off (and the fall of p) crowds into 0.3-0.8 V.

**Fix.** A fourth varactor group on ah = a + 0.3 V (a 20 uA PMOS current up through a 15 kohm
res_high_po tap) widens the flat region at the low end, and the vctrl-driven triode was cut from
30 um to 18 um so p moves 0.11 V, not 0.15 V. Worst-band ratio now 1.15 / 1.32 / 1.29 at
tt / ss / ff. Still open: the absolute gain is 45-85 MHz/V over all bands and corners (50-75
wanted), since the curve still slides and the gain also goes as f^3 across the bank.
