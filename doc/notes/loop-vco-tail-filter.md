# Loop bench: the oscillator's new tail filter under the whole-IP shunt

**Seen.** After the oscillator's tail gate filter landed (07bf213), the loop bench at c795813
(`CHANNEL_MHZ=1776 LOOP_JOBS=1 signoff sim signoff/tanktune.toml loop --corner C`, session
ngspice) still locked, but its two runs no longer agreed on the oscillator: at ss the ten
transistor cycles ran in band 9 locked at 0.881 V, while the settling run's oscillator, fitted
on the same band with no shunt, met the channel at 0.609 V and settled at 0.606 V (step_agree_pct
19.67, settled only at 1017 ns; 600 CPU s). At ff: 0.871 V against 0.831 V (locked, 11.49 %;
770 CPU s).

**Cause.** bench/loop_tr.sp sets `rshunt=1e9` for the whole IP's operating point
(doc/notes/loop-op-floating-nodes.md). The new filter (four triode nfets of about a MOhm each
into 3.6 pF, node ibf) carries no DC current, so the 1 GOhm shunts pull it down, as they did the
DTC's bias filter (doc/notes/loop-rshunt-dtc-filter.md). Operating point of the bias block and
the oscillator at ss (scratch deck): ibf 0.7335 V with the shunt, 0.7464 V without (the ib
diode's gate 0.7464 V); tail current 2.26 mA against 2.42 mA. The band preset and the ten cycles
ran an oscillator with its tail 6.5 % low, about 8 MHz off at the LO.

**Fix.** As for the DTC: bench/loop_vco_op.sp, an operating point of the bias block and the
oscillator with no shunt (0.4 CPU s), gives the filter's four nodes; bench/loop.py passes them
and bench/loop_tr.sp holds them by `.ic` through the whole deck's operating point. Read at ss:
0.7458 V along the filter.

**After** (the same command on c795813 with this fix, session ngspice):

| corner | ten cycles: band, lock V, count, sign | settling run: vctrl, locked, e0, rms, drift, settled | step_agree_pct | bench CPU s |
|---|---|---|---|---|
| ss | 10, 1.0044 V, 1, 1 | 1.0037 V, 1, -11.60 ps, 3.75 ps, 1.39 ps, 608 ns | 12.01 | 645 |
| ff | 12, 0.8301 V, 1, 1 | 0.8371 V, 1, +5.57 ps, 1.60 ps, 0.54 ps, 317 ns | 10.16 | 839 |

The two runs now agree on the lock voltage within 1 mV (ss) and 7 mV (ff).

At 746e60b (this fix, pll_top's new ports, the logic's later changes), same command: tt band 11,
ten-cycle lock 1.0415 V, settling run 1.0408 V, locked 1, e0 -0.63 ps, 1.56 ps rms, drift 0.47
ps, settled at 417 ns, step_agree_pct 15.60, 717 CPU s; ss band 10, 1.0044 / 1.0039 V, locked 1,
e0 -11.69 ps, 3.64 ps rms, drift 1.00 ps, 558 ns, step_agree_pct 16.83, 722 CPU s. ff was not
rerun there. The model bench at tt on the same tree (`signoff sim signoff/tanktune.toml model
--corner tt`): every row met, jitter 0.516 ps, frac_spur -52.24 dBc, bw 1.779-2.376 MHz, pm 59.8
deg, lock 36.66 us; 257 CPU s.
