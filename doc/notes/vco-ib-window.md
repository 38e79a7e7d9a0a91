# vco: the oscillator's rows hold in no common window of bias current

**Seen.** The vco bench's ramp deck (bench/vco_ramp.sp, fitted as bench/vco.py fits it) on the
extracted core of c61d47b, run from scratch copies with the ideal ib set to 12-38 uA and a 0 V
source between the core's p and the coil's centre tap to read the tail current (session ngspice;
at ss and 20 uA it gives fmin 3.3300 GHz and kvco_ratio 1.235 against 3.3298 and 1.237 from
`signoff sim signoff/tanktune.toml vco --corner ss`). Corners as signoff writes them; ff_hot is
ff, 1.71 V, 125 °C, R and C low. Bold: the row missed.

kvco_ratio (at most 2.0), ib in uA:

| corner | 12 | 14 | 16 | 18 | 20 | 23 | 26 | 30 | 34 | 38 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | **3.05** | **2.38** | 1.90 | 1.59 | 1.41 | 1.25 | 1.52 | 1.66 | 1.46 | 1.38 |
| ss | 1.93 | 1.68 | 1.46 | 1.31 | 1.23 | 1.37 | 1.42 | 1.67 | 1.85 | 1.96 |
| ff | **6.19** | **4.00** | **2.78** | **2.14** | 1.75 | 1.41 | 1.26 | 1.54 | 1.74 | 1.52 |
| tt_cold | **3.82** | **2.57** | **2.02** | 1.68 | 1.45 | 1.39 | 1.97 | **2.06** | 1.55 | 1.47 |
| ss_cold | **2.21** | 1.71 | 1.42 | 1.53 | **2.21** | **2.70** | **2.23** | **2.50** | **2.78** | **2.92** |
| ss_lowrc | 1.75 | 1.44 | 1.26 | 1.18 | 1.31 | 1.56 | 1.65 | 1.59 | 1.52 | 1.53 |
| ff_highrc | **5.75** | **4.14** | **3.18** | **2.52** | **2.02** | 1.64 | 1.41 | 1.37 | 1.56 | 1.29 |
| ff_hot | 1.64 | 1.43 | 1.26 | 1.12 | 1.12 | 1.24 | 1.35 | 1.43 | 1.38 | 1.33 |

vco_low, GHz (at most 3.50): ss_lowrc 3.431 / 3.461 / 3.490 / **3.502** / **3.514** at
12 / 20 / 26 / 30 / 38 uA; ff_hot 3.431 / 3.453 / 3.484 / 3.499 at 12 / 20 / 30 / 38 uA; at most
3.484 elsewhere. vco_high: at least 3.733 GHz (ff_highrc, 12 uA). band_overlap: at least 35.7 %
(ss_cold, 38 uA).

Where each corner holds all four rows (linear between runs): tt 15.6-38, ss 12-38, ff 18.7-38,
tt_cold 16.1-27.4 and 30.5-38, ss_cold 12.8-19.4, ss_lowrc 12-29.4, ff_highrc 20.2-38, ff_hot
12-38 uA. No current holds them all: ss_cold needs at most 19.4 uA and ff_highrc at least 20.2; at
a constant 20 uA both miss (2.21, 2.02). The bias bench gives tt / ss / ff 20.3 / 22.0 / 19.9,
tt_cold 16.3, ss_cold 14.0, ss_lowrc 36.5, ff_highrc 12.8, ff_hot 31.3 uA; there ss_lowrc misses
vco_low (3.512 GHz) and ff_highrc kvco_ratio (5.0), and tt_cold holds by 0.03 (1.97).

**Cause.** The varactors see p minus their anodes, and p = vdd - I_tail x R_on of the triode
network, with I_tail 130 units of ib. At band 15 and 0.3 V, p runs from 1.72 V (ff_highrc, 12 uA:
strong PMOS at 1.89 V, 1.64 mA) to 0.92 V (ss_cold, 38 uA). With p high, p hardly moves as MP1
turns off and the ah group's bell lies above 0.42 V: the gain at 0.42 V falls to 10-16 MHz/V
against 55-80 at 1.38 V. With p low at the cold slow corners, p falls steeply as MP1 turns off
and the tail leaves saturation (2.47 mA at 20 uA, 2.90 mA at 38 uA at ss_cold): band 0 peaks at
157 MHz/V at 0.42 V. At ss_lowrc with a large current p rests on the clamp (1.04 V) with 0.61 V
a side, and band 15 at 0.3 V rises to 3.51 GHz. Resizing the tail does not help: 150 units
scales each window by 1/1.15 (ff_highrc 14 uA: 3.01; ss_cold 18 uA: 2.87). MP1 at 12 um trades
one window's edge for the other's (ss_cold 20 uA: 1.87; ff_highrc 20 uA: 2.11). A clamp MCL
three times wider changes nothing (ss_cold 20 uA: 2.29; ss_lowrc 38 uA: 3.512 GHz).

**Fix (open; scratch runs, the repository unchanged).** Make the ah group give the gain at low
control voltage when p is high, and lower the tank's frequency slightly. Tried on the extracted
netlist, with the devices resized in place: R0 2.5 times as long (30 um, from 12; ah = a +
0.75 V at 20 uA), MV0p/n 3.3 um wide (from 1.1) and MC1/MC2 4.9 um wide (from 4.75). At each
corner's bias current, original -> changed (fmin / fmax GHz / kvco_ratio):

| corner, ib | original | changed |
|---|---|---|
| tt, 20.3 uA | 3.384 / 3.770 / 1.40 | 3.347 / 3.719 / 1.34 |
| ss, 22.0 | 3.339 / 3.812 / 1.32 | 3.303 / 3.760 / 1.34 |
| ff, 19.9 | 3.433 / 3.751 / 1.76 | 3.391 / 3.702 / 1.27 |
| tt_cold, 16.3 | 3.376 / 3.763 / 1.97 | 3.336 / 3.712 / 1.29 |
| ss_cold, 14.0 | 3.312 / 3.766 / 1.72 | 3.275 / 3.715 / 1.35 |
| ss_lowrc, 36.5 | **3.512** / 3.869 / 1.53 | 3.471 / 3.815 / 1.63 |
| ff_highrc, 12.8 | 3.298 / 3.736 / **5.00** | 3.255 / 3.685 / 1.49 |
| ff_hot, 31.3 | 3.487 / 3.833 / 1.41 | 3.448 / 3.781 / 1.36 |

The original column is interpolated between runs except at ss_lowrc and ff_highrc. With the
change the ratio holds down to the lowest current run: 12 uA at tt and ff_highrc, 14 uA at
ff, the bias current elsewhere. Its upper edge is 19.5 uA at ss_cold
(20 uA: 2.06); tt_cold gives 1.99 at 30 uA and ss 1.98 at 38 uA. vco_low holds up to 38 uA (ss_lowrc:
3.473). Band overlap is at least 39.6 %. The fixed capacitance costs vco_high its margin:
ff_highrc reaches 3.683 GHz at 12 uA. MC1/MC2 at about 4.85 um would leave about 17 MHz at each
end (from the runs at 4.75 and 4.9 um; not run). The pll_top deck of the issue reads about 10 MHz
above this bench at ss_lowrc, which takes 10 MHz from the vco_low margin. Not run: the core
bench, start-up, phase noise, band step, pll_top. The change needs the core redrawn (R0's two
halves, vw0, mcw) and extracted again.
