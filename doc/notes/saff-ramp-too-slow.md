# saff: ramp too slow for the latch clock

**Seen.** First sizing of the ramp stage (PMOS 0.42/0.5 um into a 3 x 3 um MIM, about 20 fF): in a
scratch transient at tt the ramps reached mid-rail 1.2 ns after the d edge and never reached 90 %
before the StrongARM clock, which rises 212 ps after the d edge. The latch fired with both input
gates near 0 V, so its input pair was off and the decision came from its own imbalance.

**Cause.** About 20 uA into 20 fF is 1 mV/ps; the intended ramp is about 150 to 200 ps for
0 to vdd, i.e. 7 to 10 mV/ps.

**Fix.** PMOS 1.0/0.15 um into a 2 x 2 um MIM: 10 to 90 % in 193 ps, mid-rail 216 ps after the
d edge, with the latch clock at 212 ps (tt), so the latch samples both ramps mid-rail with about
+/-90 ps of margin; slope 7.5 mV/ps, about 17 mV for the 2.3 ps row.
