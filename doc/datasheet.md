# tanktune datasheet (first cut)

Fractional-N synthesizer IP, SKY130, 1.8 V ± 5 %, −40 to 125 °C. 120 MHz reference in;
quadrature LO (I+, I−, Q+, Q−) at 1.75–1.84 GHz out, each into 100 fF. State of this issue: every
analog block is a first-cut transistor leaf; the accumulator acts in the loop; the loop locks at
typical on transistors. The logic (band search, LMS calibration, lock detection, sequencer,
registers) is built and closed around real-number models in the logic bench; the model's noise
budget, the loop at ss and ff and the drawn oscillator core are not built yet (signoff/pending lists
each, with its figure).

Every figure below names the run that made it. "CI run" is `signoff run signoff/tanktune.toml`
as `.ci/run` runs it (stock ngspice), on the schematic netlists, of the first cut (commit aa1ddb7).
The vco, div, dtc and saff benches were rewritten since (80 mV gain slopes, the dummy buffer as
wired, codes at the loop's timing with random jumps, count-bounded runs); their figures of the
later runs are in the README's table of the logic-and-model issue, each with its run.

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

The specification's rows, per corner, are in the README's "Results" table, from the CI run and
the transistor loop's run. Further block figures from the same CI run (bench.figure, tt / ss / ff):

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| oscillator | tail current, mA (vco.itail_ma) | 2.64 | 2.50 | 2.71 |
| | power, mW (vco.power_mw) | 4.93 | 4.46 | 5.32 |
| | Kvco, MHz/V, least–greatest over bands (vco.kvco_min/max_mhz_v) | 51.7–71.7 | 49.9–84.6 | 45.2–68.3 |
| | band step, MHz (vco.band_step_min/max_mhz) | 19.0–22.4 | 23.3–28.9 | 15.0–17.8 |
| | differential amplitude, V peak (vco.amp_v, least) | 0.91 | 0.77 | 0.97 |
| | vctrl load, fF (vco.vctrl_cap_ff) | 13.7 | 13.5 | 14.0 |
| ÷2 and buffers | ÷2 current, mA (div.div2_ma) | 1.67 | 1.63 | 1.71 |
| | LO buffer power each, mW at 1.84 GHz into 100 fF (div.lobuf_mw) | 0.99 | 0.87 | 1.17 |
| DTC | range trim chosen (dtc.rtrim) | 4 | 1 | 7 |
| | LSB, ps (dtc.lsb_ps) | 2.43 | 2.58 | 2.37 |
| | delay at code 0, ps (dtc.offset_ps) | 806 | 898 | 755 |
| | INL peak-to-peak, ps (dtc.inl_pp_ps) | 6.5 | 10.2 | 4.9 |
| | largest in-band Fourier component of INL, ps (dtc.inl_fourier_ps) | 0.89 | 0.53 | 0.86 |
| | next-delay shift from a code change 0.2 ns after the edge, ps (dtc.dr3_shift_ps, the first cut's test; now the worst of 40 random jumps, 0.80 ps at tt, 580de05) | 0.024 | 0.51 | 0.020 |
| | power, mW (dtc.power_mw) | 0.73 | 0.75 | 0.70 |
| detector and pump | pump current, µA at code 8 (pfdcp.icp_ua) | 191 | 152 | 240 |
| | Icp·R1, V (pfdcp.icp_r1_v) | 5.95 | 5.66 | 6.25 |
| | up/down mismatch over 0.42–1.38 V, % (pfdcp.updn_mismatch_pct) | 0.13 | 0.74 | 0.15 |
| | static phase offset, ps (pfdcp.static_offset_ps) | −2.3 | −17.6 | 5.1 |
| | reset pulse, ps (pfdcp.reset_pulse_ps) | 397 | 505 | 327 |
| | filter zero / poles, MHz (pfdcp.lpf_zero_mhz, lpf_p2_mhz, lpf_p3_mhz) | 0.40 / 7.3 / 25.5 | 0.30 / 5.4 / 18.9 | 0.53 / 9.9 / 34.6 |
| sign flop | resolution, ps (saff.resolve_ps) | 0.30 | 0.35 | 0.29 |

Whole analog IP in lock at typical (the loop run of the README): 14.98 mW from the supply,
without the logic.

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
