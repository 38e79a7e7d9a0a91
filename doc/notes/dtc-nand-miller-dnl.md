# dtc: each stepping DAC bit delayed the ramp's start (bit-pattern DNL)

**Seen.** The rewritten dtc bench's sweep at tt (cell as at 686aec0, `signoff sim
signoff/tanktune.toml dtc --corner tt`, commit 8fc955a): code steps of 1.75 ps from even to odd
codes and 2.3, 2.9, 3.6, 4.0 and 4.75-4.97 ps at the carries of bits 1, 2, 3, 4 and 5-7, against a
2.43 ps mean (dnl_max 1.05 LSB, inl_pp 6.4 ps). A least-squares fit of the delay on the code bits
gave bit weights of 0.76, 0.89, 0.95, 0.98 of binary for bits 0-3; each bit that steps took a
near-constant 0.6 ps (more for bits 5-7). A scratch run holding each code for two conversions
showed the same delay after a change and after a hold (within 0.06 ps), so it is static, not
settling.

**Cause.** inb2 drove both the eight bottom-plate NANDs and the sink chain (I4, I5, the cascode
NOR). A NAND whose output switches when inb2 falls (its code bit 0, plate stepping) loads inb2 by
its Miller charge, about 1 fF of some 40 fF, so every stepping bit slowed inb2 and with it the
sink's start by about 0.6 ps; a lower code started its ramp later, which shrank every bit's weight
by a constant.

**Fix.** The sink chain has its own minimum inverter from ind (inb2s, I3sn/I3sp, about I3's delay),
so the NANDs' load no longer moves the sink's start. Same bench at tt after the change (the
start-up bypass in the same cell): dnl_max 0.165 LSB, inl_pp 2.85 ps, inl_fourier 0.75 ps (its
first harmonic: what is left is the smooth bow of the low codes, doc/notes/dtc-step-before-ramp.md).
