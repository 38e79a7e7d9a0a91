# VCO bench: oscillator gain from 120 mV steps hid its local slope [DR-10]

**Seen.** The vco bench gave Kvco and its within-band ratio from frequencies at eleven fixed
vctrl points 120 mV apart (one settled transient a point, 176 runs a corner). Design review
DR-10 found the gain between points is an average: a varactor's slope peaks inside such a step,
so kvco_ratio and the gains the loop model used could be optimistic.

**Cause.** Point-by-point transients are costly (each one settles the tank from a kick), so the
bench used few points; the gain was the chord between neighbours, not the local slope.

**Fix.** One slow vctrl ramp a band (bench/vco_ramp.sp: 0.30 to 1.50 V in 100 ns, about 3.3 mV
a cycle) gives every cycle's frequency at that cycle's vctrl; bench/vco.py fits the frequency
every 20 mV and the gain from least-squares slopes over 80 mV windows at 40 mV steps. The 16
bands run in one ngspice process (the kit's models load once), the band bits altered between
runs. The vctrl capacitance run is a deck of its own (bench/vco_cin.sp). Figures keep their
names. Runs of `signoff sim signoff/tanktune.toml vco --corner C` at commit 50aa811, this
machine's ngspice, CPU (user + sys of signoff and its children): tt 75 s, ss 68 s, ff 71 s.
Local slopes read lower than the old chords at the ends of the range: kvco_min 39.7 (tt),
42.6 (ss), 31.8 (ff) MHz/V; kvco_ratio 1.43, 1.36, 1.85 (limit 2.0).
