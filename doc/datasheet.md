# tanktune datasheet (first cut)

Fractional-N synthesizer IP, SKY130, 1.8 V ± 5 %, −40 to 125 °C. 120 MHz reference in;
quadrature LO (I+, I−, Q+, Q−) at 1.75–1.84 GHz out, each into 100 fF. State of this issue: every
analog block is a first-cut transistor leaf; the accumulator acts in the loop; the loop locks at
typical on transistors. Band search, LMS calibration, lock detection, the model, the noise budget
and the drawn oscillator core are not built yet (signoff/pending lists each).

Every figure below names the run that made it. "CI run" is `signoff run signoff/tanktune.toml`
as `.ci/run` runs it (stock ngspice), on the schematic netlists.

## Ports (spice/pll_top.spice, subcircuit `pll_top`)

| port | dir | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.71–1.89 V | one supply for the whole IP |
| ref | in | CMOS | 120 MHz reference; its rising edge is the timing edge |
| en | in | CMOS | bias enable (low: no bias current) |
| preset | in | CMOS | ties vctrl and C1 to vmid (see "Known limitations") |
| lo_ip, lo_in, lo_qp, lo_qn | out | CMOS | quadrature LO, 100 fF each |
| band3..0 | in | CMOS | oscillator band; code 0 is the highest frequency |
| icp3..0 | in | CMOS | pump current, Icp = 4·I0·(32 + code)/32, code 8 nominal (≈ 2.5 % a step) |
| rtrim2..0 | in | CMOS | DTC range trim; full scale ∝ 1/(126 − 8·rtrim) |
| trim3..0 | in | CMOS | sign-flop fine delay on its ref input, (code − 8) × ≈ 1.1 ps at tt |
| code7..0 | in | CMOS | DTC code, from the accumulator (fb domain) |
| mod1..0 | in | CMOS | divider modulus: ÷(14 + mod), from the accumulator |
| fb | out | CMOS | DTC output: the loop's feedback edge and the fb-domain logic clock |
| sign | out | CMOS | 1 when ref's edge came before fb's |
| vctrl | out | 0.3–1.5 V | control voltage (observation) |

## Results

RESULTS

## Known limitations of this cut

- The filter preset cannot hold vctrl while the pump runs (vmid is a 16 kΩ divider): the pump
  must be off while `preset` is high (doc/notes/loop-preset-against-pump.md).
- The DTC's bias filter takes hundreds of microseconds to settle from a cold start
  (doc/notes/dtc-bias-filter-startup.md).
- Quadrature error under mismatch exceeds its row (doc/notes/div-iq-mismatch.md).
- The detector-plus-pump static offset spreads over −18 to +13 ps over corners and mismatch,
  beyond the sign flop's trim range (doc/notes/pfdcp-static-offset.md) [DR-2].
- In the IP the tank runs about 2 % above the vco bench's table, which carries a doubled wire
  estimate (doc/notes/loop-band-preset-load.md).
