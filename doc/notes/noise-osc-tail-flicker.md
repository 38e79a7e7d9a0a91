# noise: the oscillator's phase noise is set by the tail current's flicker, through p

Seen (model bench, `make model CORNER=...` at 6ce976f, worst channel 1795.3 MHz):

| corner | oscillator L(1 MHz) at 3.6 GHz | jit_vco_ps (budget line 1.0) | jitter_ps (row 2.5, stretch 2.0) |
|---|---|---|---|
| tt | -94.0 dBc/Hz | 1.087 | 1.166 |
| ss | -91.8 dBc/Hz | 1.470 | 1.575 |
| ff | -100.0 dBc/Hz | 0.497 | 0.614 |

At tt the oscillator in band 5 at 0.78 V gives -94.0 dBc/Hz at 1 MHz against -116.5 dBc/Hz from
its white sources alone (device thermal noise and the coil's loss, Γ_rms 0.74); its low-frequency
part dominates up to about 10 MHz and is the largest share of the jitter at every corner, over the
architecture's 1.0 ps line at tt and ss. The rows are met (a model estimate).

Cause: the tail's current noise moves the frequency through the tank's common mode. With the
tank nodes held at a peak of the cycle, `.noise` of the tank's current at 10 kHz reads 3.6 nA/√Hz
in the differential part (7.2 nA/√Hz of tail current), nearly all of it (3.61 of 3.62) from the
tail mirror's diode MB0 (4/0.5 µm at 20 µA), whose flicker reaches the 2.6 mA tail through the
130:1 mirror with no filter on the tail's gate. A step of 50 µA into the tail node moves p by
9 mV and the frequency by -1.5 MHz (k_s = -30 MHz/mA at tt): the tail's current flows through p's
PMOS network, and p is the node that tunes this oscillator (-128 MHz/V at p, the others held).
The differential kicks of the ISF and the held tank cannot see this path (they estimate the same
noise 9 dB lower, -103.1 dBc/Hz at 1 MHz); the model takes the larger of the two estimates
(model/noise.py). The tuning network's own noise (follower, R0, R1) is 15 dB below the tail's.

The DTC's sink had the same fault and fix (dtc-sink-flicker).

Fix (open: the leaf `vco_core` is not this track's): an RC between MB0 and the tail gates (long
triode nfets and a MIM decap, a corner below 10 kHz, as the DTC's), and a larger, longer diode;
each 10 dB off the tail's flicker takes about 3x off `jit_vco_ps`. Then rerun the model bench.
