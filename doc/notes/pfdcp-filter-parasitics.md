# pfdcp: filter poles moved by resistor parasitics

**Seen.** The drawn filter, with C2 = 0.557 pF and C3 = 82 fF (C3 + 30 fF = 0.11 pF), fitted poles
at 6.6 MHz and 22 MHz against 7.3 MHz and 25 MHz for the same network of ideal parts.

**Cause.** The kit's res_high_po model puts half of its poly-to-substrate capacitance
(0.106 fF/µm²) at each end: R3 (1.41 × 315 µm) adds 24 fF at vctrl and 24 fF at cpout, R1
about 3 fF more at cpout.

**Fix.** C2 drawn 0.531 pF and C3 57 fF, so that with these parasitics and the 30 fF oscillator
input the totals are the planned 0.557 pF and 0.11 pF. The fit now gives 0.396 MHz, 7.29 MHz
and 25.5 MHz at tt. Note that even with ideal parts the DR-9 values give interacting poles at
7.3 and 25 MHz, not at C1/C2 × zero (9.9 MHz) and 1/(2π R3 C3) (19 MHz): the loop model should
take the fitted poles.
