# tanktune datasheet

Fractional-N synthesizer IP, SKY130, 1.8 V ± 5 %, −40 to 125 °C. 120 MHz reference in; quadrature
LO (I+, I−, Q+, Q−) at 1.75–1.84 GHz out, each into 100 fF. Every analog block is a transistor leaf
(schematic; nothing is drawn yet). The logic (accumulator, LMS calibration, band search and pump
trim, lock detection, sequencer, registers) is synthesisable SystemVerilog in `rtl/`; it is closed
around real-number models of every analog block in the logic bench, and its fb-domain part acts in
the transistor loop through d_cosim. What is not met or not built is in `signoff/pending`, with
its figure and reason.

Every figure names its run. "CI-form run" is `signoff run signoff/tanktune.toml` as `.ci/run` runs
it on a clean clone (the README names the commit and time); "session ngspice" runs are
`signoff sim signoff/tanktune.toml BENCH --corner C` with this machine's ngspice-45 at the commit
named. Model figures are estimates of the model; schematic figures are transistor simulations of the
schematic netlists.

## Ports (spice/pll_top.spice, subcircuit `pll_top`)

| port | dir | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.71–1.89 V | one supply for the whole IP |
| ref | in | CMOS | 120 MHz reference; its rising edge is the timing edge |
| en | in | CMOS | bias enable (low: no bias current) |
| preset | in | CMOS | ties vctrl and C1 to vmid and holds the detector cleared, so the pump is off (band search, reset) |
| lo_ip, lo_in, lo_qp, lo_qn | out | CMOS | quadrature LO, 100 fF each |
| band3..0 | in | CMOS | oscillator band; code 0 is the highest frequency |
| icp3..0 | in | CMOS | pump current, Icp8·(1 + (code − 8)/16), Icp8 ≈ 163 µA at tt; set by the logic from the band's measured gain [DR-14] |
| rtrim2..0 | in | CMOS | DTC range trim; the logic picks the lowest trim whose 255 LSB cover the LO period |
| trim3..0 | in | CMOS | sign-flop fine delay on its ref input, (code − 8) × 2.15 ps at tt (3.33 ss, 1.44 ff) |
| code7..0 | in | CMOS | DTC code, from the accumulator (fb domain) |
| mod1..0 | in | CMOS | divider modulus: ÷(14 + mod), from the accumulator |
| fb | out | CMOS | DTC output: the loop's feedback edge and the fb-domain logic clock |
| sign | out | CMOS | 1 when ref's edge came before fb's |
| vctrl | out | 0.3–1.5 V | control voltage (observation) |

The logic's register map (channel, overrides, LMS steps and enables, pump-trim target dn, status:
lock, cal_fail, band, gain word) is in `rtl/regs.sv`'s header and the document "tanktune logic".
The logic also expects two 1 ns delay lines (ref_d, fb_d) and a preset-level select (0.42 and
1.38 V) that `pll_top` does not have yet (signoff/pending, transistor-top-logic-ports).

## Rows

The specification's rows at every corner, with limit, figure, margin and mark, are the README's
"Results" table (from the CI-form run).

## Block figures (tt / ss / ff)

| block | figure (bench.figure) | tt | ss | ff | run |
|---|---|---|---|---|---|
| oscillator | Kvco from 80 mV slopes, MHz/V, least–greatest (vco.kvco_min/max_mhz_v) | 39.7–70.5 | 42.6–80.3 | 31.8–69.9 | CI-form run of 235bc54 |
| DTC | range trim the bench chose (dtc.rtrim) | 3 | 0 | 7 | dtc bench, b69998c, session ngspice |
| | full scale after trim, ps (dtc.fullscale_ps) | 591.4 | 640.4 | 615.5 | same |
| | largest in-band Fourier component of INL, ps | 0.356 | 0.039 | 0.487 | same |
| | full-scale code-jump error, ps [DR-16] | 0.132 | 0.225 | 0.083 | same |
| | power, mW | 0.714 | 0.730 | 0.682 | same |
| | ready after its bias current appears, ns (start-up bypass) | 2020 | 2204 | 1648 | same |
| detector and pump | reset pulse, ps | 409 | 528 | 332 | pfdcp bench, ad2700c |
| | pump current at code 8, µA (pfdcp.icp_ua); Icp·R1, V | 163.4; 7.65 | 129.7; 7.27 | 205.3; 8.03 | CI-form run of 235bc54 |
| | detector gain into the drawn filter, % of Icp | 82.2 | 88.7 | 83.4 | same |
| | static offset, ps | −0.5 | −10.1 | +3.1 | same |
| | up/down mismatch, % | 1.62 | 1.85 | 1.57 | same |
| | reference spur, dBc | −88.9 | −85.7 | −90.7 | same |
| filter | R1 47 kΩ, C1 6.6 pF, C2 0.26 pF, C3 34 fF drawn; zero 0.52 MHz, poles 8.6 and 35 MHz at tt; Icp8·R1 7.65 V | | | | pfdcp bench, 30111ef |
| sign flop | resolution, ps | 0.234 | 0.312 | 0.234 | saff bench, fede396 |
| | trim step, ps; reach, ps | 2.15; −17.2/+15.0 | 3.33; −27.3/+22.7 | 1.44; −11.6/+10.0 | same |
| | clock-to-sign at 0.5 ps input, ps [DR-15] | 601 | 821 | 455 | same |
| model | jitter by source at the worst channel, ps: oscillator / pump / DTC / R1,R3 / reference / quantisation and spur | 0.980 / 0.364 / 0.117 / 0.109 / 0.154 / 0.047 | 1.344 / 0.502 / 0.138 / 0.157 / 0.153 / 0.220 | 0.452 / 0.294 / 0.126 / 0.084 / 0.158 / 0.175 | model bench, CI-form run of 235bc54 |

## Power by block at tt, in lock (mW)

From one run of the power deck with a 0 V source per block (scratch copy of pll_top at 4ff4cdf,
session ngspice; doc/notes/power-by-block.md): oscillator 4.70, ÷2 3.02, six LO buffers 4.68,
prescaler and counter 0.29, DTC 0.71, pump 1.20, detector 0.10, sign flop 0.05, bias 0.23; analog
15.0 mW. Logic 3.71 mW (Yosys on sky130hd, OpenSTA at 120 MHz, activity 0.1; rtl at 03ba3f8).
The row power is the power bench's (README).

## Area

Not reported yet: nothing is drawn and the logic has no placed-and-routed block (later issue).

## Known limitations

- Quadrature error under mismatch misses its row after the recorded attempts
  (doc/notes/div-iq-mismatch-attempts.md).
- The loop's settling run at ss settles 36 ps off the lock rule's 30 ps window
  (doc/notes/loop-corners-open.md); the phase-step agreement is over 20 % at ff.
- The sign flop's trim covers the loop's static offset over corners with no margin at the ss and
  ff ends, and not its mismatch spread (doc/notes/offset-*.md).
- The logic bench misses one case (cal_integer) on the refitted typical parameters.
- The oscillator's tail-mirror flicker sets the jitter (doc/notes/noise-osc-tail-flicker.md).
- Logic power is over its budget line (doc/notes/power-logic-budget.md).
