# dtc: the INL bow (in-band Fourier component over 0.5 ps) [DR-6]

**Seen.** After the bit-pattern DNL was removed (doc/notes/dtc-nand-miller-dnl.md), the dtc bench
(`signoff sim signoff/tanktune.toml dtc --corner C`, commit f60ede7) gave inl_fourier 0.752 ps at tt,
0.231 at ss and 0.873 at ff, all of it the first harmonic: a smooth bow, the INL +2 ps at code 0,
-0.7 ps mid-scale and +1 ps at 255 at tt (the LSB grows with the code).

**Cause (measured in a scratch run at tt, code 255).** The ramp's slope falls from 1.57 to
0.95 V/ns along the conversion, and the mirror gate ibf jumps 14 mV when the sink starts (the
126 mirror units' gate charge as x rises from 0 to 0.73 V) and droops 1.2 mV during the ramp as x
follows r down below ~0.9 V. The extra time of a higher code is spent at the end of the ramp,
where the current is lower; a low code crosses soon after the sink's start transient. Both grow as
the threshold inverter's trip rises: coarse sweeps (every eighth code, tt, rtrim 3), INL
peak-to-peak over codes 8-248 against the threshold inverter's n/p widths (um, L 0.15):

| T1 n/p | 1/2 | 1/1 | 2/1 (was) | 4/1 | 8/1 | 12/1 | 16/1 | 4/0.5 | 8/0.5 |
|---|---|---|---|---|---|---|---|---|---|
| INL pp, ps | 7.06 | 4.67 | 2.31 | 1.74 | 1.18 | 1.08 | 1.13 | 1.23 | 1.01 |
| vdd current, uA | | | 409 | 413 | 419 | 423 | 426 | | |

and at ff (rtrim 7): 2.86 (2/1), 1.74 (8/1), 1.52 (12/1). Tried and not kept: the 14 pF decap
tripled (INL 1.32 ps with 8/1: the kick is not the bow's cause); the fixed ramp cap CF cut from
20.5 to 18 um square (power -9 %, INL back to 2.32 ps) or 16 (INL 7.2 ps).

Also at ff: the cascode MSW 40/0.3 (INL 1.88 ps, supply -5 %) or 96/0.3 (1.37 ps, +6 %) with
T1 8/1; a slower sink-chain inverter (I3s at L 0.3: no change to the residual 0.2-0.4 ps short
steps at the bit-4 carries, which stay open).

**Fix.** T1 8/1 first (commit 103478b: inl_fourier 0.419 ps at tt, 0.045 at ss, 0.549 at ff), then
12/1 (trip ~0.5 V), at the cost of about 190 ps more offset than 2/1 and +3 % supply current.
`signoff sim signoff/tanktune.toml dtc --corner C` with 12/1: inl_fourier 0.361 ps at tt, 0.050
at ss, 0.494 at ff (inl_pp 1.21, 0.63, 1.80 ps). ff is met by 0.006 ps only; a wider cascode is the
next knob, paid in power.
