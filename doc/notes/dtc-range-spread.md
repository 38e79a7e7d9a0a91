# dtc: no range trim reached an LO period over the bias current's spread

**Seen.** With the DTC fed by the bias block as pll_top wires it, its full scale (code 255 less
code 0) at range trims 0–7 was 243–370 ps at ff, 125 °C, 1.71 V, R and C low, and 244–363 ps at
ss, 125 °C, 1.71 V, R and C low, against the 572 ps of one LO period (issue 21); at ff, −40 °C,
1.89 V, R and C high it was 1021–1665 ps. The search in rtl/lms.sv found no trim, the word
saturated at 4095 and cal_fail was set. At tt, ss and ff the logic also ended one trim above the
rule where its law missed the circuit (pending logic-range-trim-law).

**Cause.** Full scale is the DAC's charge over the sink current, 255 C_u vdd / I. I is a
multiple of the bias current, 12.5–37.3 µA over the specification's ranges (the beta
multiplier on res_high_po goes as 1 / (µ R²)), and the 1 × 1 µm MIM unit moves from 1.98 to
3.46 fF with the cap corner (its edge term, 0.15 ± 0.095 µm, on a 1 µm side). The kit's pairings
put both the same way: R low with C low gives the largest current on the smallest unit, R high
with C high the smallest current on the largest. Together about 5:1, against the trim's 1.8:1
(70 to 126 units). And the trim did not act as its unit count: the source switches of the trim
legs (16/8/4 µm) dropped 31 mV at tt, so a leg's unit carried 17 % less than a fixed unit, and
the one shared cascode let x fall 0.13 V as the units on went from 70 to 126, costing every unit
about 7 % of its current (the L = 1 µm units' output conductance).

**Fix** (xschem/dtc.sch, rtl/lms.sv, rtl/regs.sv, rtl/tt_logic.sv at 1f090f0).
- 42 fixed units and legs of 48, 24 and 12 (126 − 12 rtrim units, 3:1; the same 126 units of area).
- Each leg has its own switched cascode (0.5 µm a unit, L 0.3) and its own cascode-gate driver, a
  NOR3 of inb3, stp and the trim bit, all four scaled with their leg's units (the fixed leg's third
  input tied off, so every gate rises alike). The units' sources are on vss: nothing degenerates
  a leg, and x sits at the same current density whatever the trim.
- The law: full scale goes as 1 / (123 − 12 r), the unit count less about 3 for the charge each
  leg's cascode node takes from the ramp at the sink's start (the code-0 start is low, so its x
  charges less than code 255's). lms.sv predicts the word at trim r′ as g (41 − 4 r′) / (41 − 4 r):
  new tk and trc tables, A × 41 from three shifts, 13 shift-add cycles for the restart word.
- The reset word at trim 7 is 1656 at 1770 MHz (the DTC's words there, fed by the bias block,
  1603 / 1350 / 2031 at tt / ss / ff: within about 23 %).

**Checked.** Scratch decks (outside the repository, the bias leaf's ib2 into the DTC's ib, the
other outputs into 0.6 V, in as bench/dtc.sp times it, codes 0, 0, 255, 0, 255 after a warm-up
conversion, at every trim) at 1f090f0, full scale in ps at trims 0 / 7 and the trim the rule
takes (lowest with full scale ≥ 587.6 ps, word ≤ 3968 at 1750 MHz), which the law's prediction
from trim 7 also takes in every row:

| pairing (fet, R and C, °C, V) | ib µA | trim 0 | trim 7 | rule's trim, full scale |
|---|---|---|---|---|
| tt, typical, 27, 1.80 | 20.2 | 461.0 | 1437.9 | 3, 656.1 |
| ss, high, 125, 1.71 | 21.8 | 551.0 | 1706.9 | 1, 611.5 |
| ff, low, −40, 1.89 | 19.8 | 362.3 | 1134.9 | 4, 600.5 |
| tt_cold: tt, typical, −40, 1.80 | 16.2 | 566.0 | 1775.3 | 1, 629.8 |
| ss_cold: ss, high, −40, 1.71 | 13.9 | 828.9 | (2.7 ns) | 0, 828.9 |
| ff_cold: ff, low, −40, 1.71 | 19.3 | 339.4 | 1067.3 | 5, 670.6 |
| ss_lowrc: ss, low, 125, 1.71 | 35.9 | 227.6 | 700.1 | 7, 700.1 |
| ff_highrc: ff, high, −40, 1.89 | 12.8 | 972.5 | (3.1 ns) | 0, 972.5 |
| ff_hot: ff, low, 125, 1.71 | 31.0 | 225.2 | 696.9 | 7, 696.9 |
| ss, low, 125, 1.89 | 36.9 | 211.7 | 652.7 | 7, 652.7 |
| ff, low, 125, 1.89 | 31.7 | 235.1 | 730.6 | 7, 730.6 |
| tt, low, 125, 1.89 | 34.2 | 221.6 | 686.8 | 7, 686.8 |
| ss, high, −40, 1.89 | 14.3 | 881.8 | (2.8 ns) | 0, 881.8 |
| tt, high, −40, 1.89 | 13.5 | 925.8 | (3.0 ns) | 0, 925.8 |
| ss, R low C high, 125, 1.89 | 36.9 | 373.5 | 1144.8 | 4, 610.0 |
| ff, R high C low, −40, 1.71 | 12.5 | 521.5 | 1640.6 | 2, 652.9 |
| tt, R low C high, 125, 1.71 | 33.4 | 386.4 | 1182.7 | 4, 630.8 |
| ss, low, −40, 1.71 | 21.9 | 306.6 | 970.2 | 5, 608.1 |

The shortest trim-7 full scale is 652.7 ps (ss, 125 °C, 1.89 V, R and C low: a higher supply
lifts x through the cascode gate and with it the units' current more than it lifts the plate
swing). In brackets, code 255 at trim 7 did not fire inside in's high time (3.76 ns); those are
the fit of the other trims (1 / full scale linear in the units). The law's prediction from trim 7
is within −2.9 to +1.7 % of every trim's measured full scale (where the pairing has no
measured trim 7, from the fitted one).

The dtc bench (`signoff sim signoff/tanktune.toml dtc --corner C`, ideal 20 µA, its own trim
choice nearest 600 ps) at 1f090f0 against c61d47b (in brackets): tt rtrim 2, full scale 581.3 ps
[3, 591.3], INL 0.57 ps p-p [1.20], in-band Fourier 0.075 ps [0.371], jump settling 0.088 ps
[0.101], power 0.702 mW [0.714]; ss rtrim 0, 594.9 ps [0, 640.4], 1.00 ps [0.66], 0.145 ps
[0.100], 0.144 ps [0.073], 0.736 mW [0.730]; ff rtrim 4, 594.9 ps [7, 615.5], 0.67 ps [1.74],
0.077 ps [0.512], 0.054 ps [0.102], 0.653 mW [0.682]; ready unchanged (2.02 / 2.20 / 1.65 µs).
The model bench at 1f090f0: the rule picks trims 3 / 1 / 4 at tt / ss / ff and every spur run of
the logic ends there; frac_spur −61.4 / −57.1 / −64.2 dBc, jitter 0.539 / 0.675 / 0.446 ps (the
DTC's part 0.132 / 0.146 / 0.149).

**Left.** At the lowest currents (−40 °C, R and C high) trim 7's full scale is 2.7–3.1 ns and its
offset 1.9 ns, so codes above about 150 come after in has fallen: the logic's codes stay near one
period (gain / 16) once its word is near the DTC's, and code 128 (the code at PRESET) fires at
3.41 ns at ff, −40 °C, 1.89 V, R and C high, but a first learn there starts from the reset word
1656, about twice the DTC's 740, and a near-integer channel's doublets (two periods) can then
reach past in's high time until the word has walked down. Not run through the logic.
