# DTC: the bias filter takes hundreds of microseconds to settle

**Seen.** In the first whole-transistor loop at typical the DTC stepped 7.4 ps a code instead of
2.43 ps, and its delay sat 1.2 ns above the dtc bench's. The loop deck's operating point had come
from ngspice's transient fallback (Newton, gmin and source stepping all fail on the whole IP), and
the DTC's filtered mirror gate `ibf` started at 0.82 V against 1.016 V at DC. Alone, from a cold
start with the ideal 20 µA into `ib`, `ibf` reached only 0.964 V after 100 µs.

**Cause.** The flicker filter of the ramp mirror (four triode nfets of 0.42/10 µm in series, about
0.5 MΩ, into a 14 pF MOS capacitor; note dtc-sink-flicker) has a time constant of tens of
microseconds and, through the nfets' own falling overdrive near the end, a slow tail. The ramp
current, hence the DTC's gain, is wrong until it has settled.

**Fix in the bench.** The loop deck runs ngspice's transient operating point for 200 µs (`optran`)
so that the loop starts from the settled bias, as the specification's "preset voltages" intend.

**Open in the design.** From a cold start the converter would need far longer than the lock-time
budget (40 µs, band search included) before its gain is right. The filter needs a start-up bypass
(a switch across the filter resistors while the sequencer holds `preset`, which needs a port the
architecture's list lacks) or a shorter filter with a quieter mirror. Listed in signoff/pending as
dtc-bias-start-up until the model's lock-time run covers it.
