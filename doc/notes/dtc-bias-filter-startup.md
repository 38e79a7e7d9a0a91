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

**Fix in the design.** A self-timed start-up bypass in the dtc leaf, with no new port: a sensor
inverter on ib (strong nfet against a 0.42/10 pfet) tells that the bias current is there; while it
is absent a pfet holds a timing node tm at vdd; once it is there a 0.42/10 nfet on the diode's gate
(about 0.8 uA, so the time follows the bias current) discharges tm's 2.5 pF MOS cap, and until tm
passes an inverter's trip an nfet and a pfet in parallel tie ibf to the diode. The 14 pF then
settles through the diode instead of the filter. A first version with the nfet switch alone left
ibf 110 mV low at ss (near its threshold at ~1.0 V with body effect); a 1.7 pF timer left ibf
0.64 mV off at ss because the diode node itself had not settled when the switch opened.

**Measured** by bench/dtc_start.sp in the dtc bench (20 uA stepped into ib at 10 ns; ready = ibf
within 0.2 mV, 0.1 % of the DTC's gain, of its final value for good), `signoff sim
signoff/tanktune.toml dtc --corner C`: ready_ns 2020 at tt, 2204 at ss, 1648 at ff; the
bypass opens at 2742, 2720, 2680 ns; 0.015-0.021 mV left at 8 us. That is within the lock-time
budget (40 us, band search 14.3 us before the DTC's gain is used) but over its 1 us line "reset,
bias settle": the diode node's own settling on 14 pF sets it. Whether the loop deck's 200 us
`optran` can now be shortened was not run here (it is the loop bench's).
