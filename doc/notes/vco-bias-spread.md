# vco: the oscillator's tuning over the bias current's spread

**Seen.** With ib from the bias block as pll_top wires it, the vco bench (`signoff sim
signoff/tanktune.toml vco` at tt/ss/ff, `signoff/crossings.toml` at the crossings, extracted
core of d016793) gave a kvco ratio of 2.55 at ff_highrc (ib 17.8 uA; 22.7 against 68.0 MHz/V),
and at ss_cold (ib 18.5 uA) it failed: the tail was 2.76 % off its operating point 30 us after
ib arrived. With an ideal ib no current held every row at every corner: ss_cold needed at most
about 19.4 uA, ff_highrc at least 20.2 (the note "vco: the oscillator's rows hold in no common
window of bias current").

**Cause, tuning.** The varactors see p less their anodes, and p is vdd less the tail current
(130 units of ib) through the PMOS triode network MP0/MP1. Where the PMOS is strong and ib low
(ff, high R and C) p sat high (up to 1.72 V at 12 uA) and the bells lay above 0.42 V: 22.7 against
68.0 MHz/V at 17.8 uA. Where the PMOS is weak and ib high (ss, -40 C) p was low and fell steeply
as the 18 um MP1 turned off, and band 0's gain peaked at low vctrl (157 MHz/V at 0.42 V; the
note "vco: the oscillator's rows hold in no common window of bias current", its cause).

**Cause, start-up.** The start-up bypass SBY (nfet 0.42/0.15, gate at vdd while the timer runs)
ties ibf to the diode's gate, which sits at 0.80 V at ss_cold: with 1.71 V on its gate, its
source at 0.80 V and that much body bias, the standard nfet at ss, -40 C is near its threshold.
The bypass hardly closed, and ibf crept up through the filter, whose triode nfets (gate at vdd)
see the same gate drive: the tail was 10.7 % low when the bypass opened (5 us) and 3.0 % low at
30 us (the bench's start-up deck, bench/vco_start.sp, in a scratch run folder with the bias
block).

**Fix.** In xschem/vco_core.sch, drawn in layout/vco_core.tcl:
- MP1 18 to 12 um: p moves only 40-80 mV over the control range, so the bells, not p's slope,
  set the gain; MP0 25 to 30 um holds p up where the PMOS is weak.
- R0 12 to 24 um (ah = a + 0.6 V at 20 uA) and MV0p/n 1.1 to 4.4 um: the ah bell gives the gain
  at 0.42 V where p is high. MC1/MC2 stay at 4.75 um; the range stays centred.
- SBY and its dummy SBX on nfet_01v8_lvt, same size: the bypass closes at every corner, and the
  dummy still matches it. The tail is within 0.1 % 0.5-4.1 us after ib at all nine corners.

Tried first, on the extracted netlist of d016793 with devices resized in place and an ideal ib,
bands 0 and 14 (worst kvco ratio over ss_cold 19/23, tt_cold 27, ff_cold 27, ff_highrc 15/19,
ss 27, ff 15 uA): the track C change (R0 30 um, MV0 3.3 um, MC 4.9 um) 2.61 (ss_cold, 23 uA); on
top of it, MP0 40 um 2.23 (ss, 27); MP1 26 um 3.79 (ss_cold, 23); MP1 12 um 2.45 (ss_cold, 27); a
tail of 115 units 2.14 (ff_highrc, 19); MP1 12 and MP0 30 um 1.98 (ff_highrc, 19); the same with
R0 24 um 1.76 (ss, 27), and with MV0 4.4 um 1.74. The last, with MC back at 4.75 um to centre the
range, is the fix.

**Runs.** vco bench on the extracted core of d8738f9, ib from the bias block (`signoff sim
signoff/tanktune.toml vco --corner tt|ss|ff`, `signoff sim signoff/crossings.toml vco --corner X`);
every corner passes, tail ready within 0.1 %:

| corner | ib uA | fmin GHz | fmax GHz | overlap % | kvco ratio (MHz/V) | tail ready us |
|---|---|---|---|---|---|---|
| tt | 19.97 | 3.366 | 3.743 | 60.5 | 1.22 (44.6-64.2) | 3.91 |
| ss | 19.10 | 3.312 | 3.758 | 52.1 | 1.47 (38.2-66.4) | 4.13 |
| ff | 22.04 | 3.412 | 3.727 | 66.9 | 1.33 (44.7-66.7) | 3.32 |
| tt_cold | 20.08 | 3.367 | 3.744 | 62.1 | 1.26 (45.3-68.1) | 3.69 |
| ss_cold | 18.49 | 3.314 | 3.768 | 57.6 | 1.41 (43.5-77.5) | 4.06 |
| ff_cold | 21.58 | 3.434 | 3.761 | 68.1 | 1.43 (43.1-73.3) | 2.97 |
| ss_lowrc | 23.55 | 3.454 | 3.796 | 68.4 | 1.18 (51.7-73.0) | 3.50 |
| ff_highrc | 17.81 | 3.290 | 3.720 | 51.8 | 1.50 (37.6-64.6) | 3.83 |
| ff_hot | 22.05 | 3.439 | 3.764 | 64.4 | 1.12 (45.0-61.0) | 0.51 |

At tt / ss / ff: band step 27.2 / 33.0 / 22.3 MHz, core power 4.98 / 4.37 / 5.91 mW (27.9 / 34.2 /
22.9 MHz and 4.9 / 4.3 / 5.8 mW before). `signoff run signoff/vco_core.toml`: SIGNOFF PASS,
core_range 71.1 / 89.8 / 58.9 MHz (97.6 / 126.8 / 61.1 before), area 21707 um2. Model bench at tt
(`signoff sim signoff/tanktune.toml model --corner tt`): jitter 0.513 ps (oscillator 0.180), bw
1.75-2.34 MHz, phase margin 59.4 deg, lock 38.2 us. pfdcp bench at tt: reference spur -111.7 dBc.

Window, ideal ib into the extracted core of d8738f9 (the bench's ramp deck, bands 0, 14 and 15
only), at every corner above: the kvco ratio at most 1.75 (ss, 27 uA) and 1.74 (ff_highrc, 27) over
15-27 uA; at 12 uA 1.68 (ff_highrc) and 1.47 (ss_cold); at 30 uA 1.36 (ss_lowrc). Band 15 at 0.3 V
at most 3.469 GHz (ss_lowrc, 27 uA; 3.479 at 30); band 0 at 1.5 V at least 3.706 GHz (ff_highrc,
27 uA). All 16 bands at ss 27, ff_highrc 15 and 27, ss_cold 15 and 27 and tt_cold 27 uA: the
worst band is 14 or 15 at each, as sampled above (1.75 at ss, 27 uA).
