# noise: the oscillator's phase noise is set by the tail mirror's flicker

Seen (model bench's noise decks, `make model CORNER=...`, commit 925f09e): the oscillator in
band 5 at 0.78 V (3.596 GHz) gives L = -103.1 dBc/Hz at 1 MHz at tt, against -116.5 dBc/Hz from
its white sources alone (device thermal noise and the coil's loss, with Γ_rms 0.74); the flicker
part stays above the white one up to about 10 MHz. At ss it is -95.1 dBc/Hz and the oscillator's
share of the jitter 1.02 ps, just over its 1.0 ps budget line (ff: -111.9 dBc/Hz, 0.15 ps). The
jitter row holds all the same (1.38 ps at ss, the worst corner, against 2.5 and the 2.0 stretch:
the loop's 1.8-1.9 MHz high-pass removes most of it), but the oscillator is 13 dB off what its
tank allows at tt.

Cause: with xp and xn held at a peak of the cycle (1.81 V and 0.80 V), `.noise` of the tank's
differential current at 10 kHz reads 3.62 nA/√Hz, of which the tail mirror's diode MB0 (4/0.5 µm,
20 µA) gives 3.61 nA/√Hz: its flicker reaches the 2.6 mA tail through the 130:1 mirror with no
filter on the tail's gate, and the pair steers it into the tank, the side changing with the sign
of v(xp) - v(xn). Through the dc part of Γ·sgn(v_d) it becomes frequency noise (the tail's
"pushing"). The DTC's sink had the same fault and fix (dtc-sink-flicker).

Fix (open: the leaf `vco_core` is not this track's): an RC between MB0 and the tail gates (long
triode nfets and a MIM decap, a corner below 10 kHz), and a larger, longer diode; then rerun the
model bench and compare `jit_vco_ps`. The budget's sgn(v_d) weighting of the low-frequency noise
is the estimate's own approximation (model/noise.py header); it holds here because one device
gives nearly all of that noise.
