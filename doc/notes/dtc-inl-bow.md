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

**Fix.** T1 8/1 (trip ~0.5 V): at the cost of 130 ps more offset and +2.5 % supply current. Bench
at the commit that makes it: inl_fourier 0.419 ps at tt, 0.045 at ss, 0.549 at ff.
**Open:** ff stays 0.05 ps over 0.5.
