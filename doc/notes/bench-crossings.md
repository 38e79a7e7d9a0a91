# benches: the DTC and the oscillator at the crossings, fed by the bias block

**Seen.** With each block's ib from the bias block as pll_top wires it (the dtc and vco benches at
e402552; `signoff sim signoff/crossings.toml BENCH --corner C`, and `signoff/tanktune.toml` at tt,
ss and ff; this session's ngspice), the rows of issue 21 miss at the crossings:

| corner | bias µA | DTC full scale at range trims 0-7, ps | trim (rule) | full scale, ps | fmin / fmax, GHz | Kvco ratio (min-max MHz/V) | overlap % |
|---|---|---|---|---|---|---|---|
| tt | 20.2 | 495.3 ... 786.4 | 4 | 624.9 | 3.384 / 3.770 | 1.39 (41.1-68.7) | 61.3 |
| ss | 21.8 | 592.8 ... 925.6 | 0 | 592.8 | 3.338 / 3.812 | 1.31 (45.3-84.4) | 57.2 |
| ff | 19.8 | 384.3 ... 620.3 | 7 | 620.5 | 3.433 / 3.751 | 1.77 (32.2-66.7) | 64.4 |
| tt_cold | 16.2 | 605.3 ... 970.2 | 0 | 605.3 * | 3.376 / 3.763 | 1.96 (31.2-75.4) | 61.1 |
| ss_cold | 13.9 | 886.0 ... 1419.7 | 0 | 885.7 * | 3.312 / 3.766 * | 1.71 (36.0-82.3) * | 57.5 * |
| ff_cold | 19.3 | 361.6 ... 581.1 | 7 (none) | 581.1 * | 3.450 / 3.788 | 1.38 (45.4-74.0) | 68.7 |
| ss_lowrc | 35.9 | 244.3 ... 362.6 | 7 (none) | **362.6** * | **3.512** / 3.869 | 1.49 (38.3-71.1) | 61.4 |
| ff_highrc | 12.8 | 1022.0 ... 1665.5 | 0 | 1022.6 | 3.298 / 3.736 | **5.01** (11.8-79.9) | 48.2 |
| ff_hot | 31.0 | 243.0 ... 370.0 | 7 (none) | **370.1** * | 3.488 / 3.834 | 1.41 (39.9-69.6) | 63.6 |

Bold: a row missed (dtc_range 572 ps, vco_low 3.50 GHz, kvco_ratio 2.0). "none": no trim meets
the logic's rule (full scale at least 587.6 ps); the bench then sweeps trim 7. Starred: the bench
also failed its start-up check there, so signoff records no value; the figure is from the bench's
log (each is measured from the operating point, the rest of the bench runs on). In band 14 at
ff_highrc the 80 mV slopes run from 12 MHz/V at 0.42 V to 60 at 1.38 V; the smallest differential
peak over the bands (amp_v) is 0.63 V there, against 1.00 V at tt.

Start-up checks that fail at the crossings:
- DTC (bias filter within 0.1 mV of ib 8 µs after its bias current arrives): 2.26 / 74.5 / 3.46 mV
  at tt_cold / ss_cold / ff_cold, and 0.48 / 0.11 mV at ss_lowrc / ff_hot. Scratch copies of
  bench/dtc_start.sp with the old ideal 20 µA at the same corners: 5.07 / 78.0 / 3.61 mV cold, and
  ready (0.021 / 0.043 mV) at ss_lowrc / ff_hot. At ss_cold the filtered gate ibf was 0.845 V
  against ib's 0.965 V 2 µs after the current arrived, with the bypass still closed, and 0.906 V
  at 30 µs.
- Oscillator (tail within 0.1 % of its operating point for good, within 30 µs): ss_cold, 0.656 %
  off at 30 µs; with the old ideal 20 µA (scratch copy of bench/vco_start.sp) 3.16 % off.

**Cause.** The bias's spread (issue 21): 35.9 and 31.0 µA hot with low resistors shorten the DTC's
ramp until trim 7 spans 363-370 ps, and raise the oscillator's tail until band 15 starts at 3.512
GHz; 12.8 µA cold with high resistors cuts the tank swing and peaks the varactors' gain. The two
hot start-up misses come from the same current: the DTC's bypass timer runs on ib, so it opens
1.60-1.70 µs after the current arrives instead of 2.47-2.70 µs, before ibf has settled. The
cold start-up misses do not come from the bias (the ideal 20 µA misses too): the start-up bypass
switches sit at their threshold cold (the notes "dtc: the start-up bypass near its threshold cold
left the bias filter millivolts off" and "vco: the oscillator's tuning over the bias current's
spread", where each is mended).

**Fix (benches).** The dtc and vco benches take ib from the bias leaf.
A failed start-up check still fails the bench, but now after the bench has measured and printed
its other figures, with the reason on its last line. The design is not changed here (issue 21,
part 2). The misses and the corners with no value are rows in signoff/pending.
