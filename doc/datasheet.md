# tanktune datasheet

Fractional-N synthesizer IP, SKY130, 1.8 V ± 5 %, −40 to 125 °C. 120 MHz reference in; quadrature
LO (I+, I−, Q+, Q−) at 1.75–1.84 GHz out, each into 100 fF. Every analog block is a transistor leaf;
the oscillator core is drawn (Magic) and every bench that holds it simulates its extracted netlist,
the other blocks their schematics. The logic (accumulator, LMS calibration, band search and pump
trim, lock detection, sequencer, registers) is synthesisable SystemVerilog in `rtl/`; it is closed
around real-number models of every analog block in the logic bench, and its fb-domain part acts in
the transistor loop through d_cosim. What is not met or not built is in `signoff/pending`, with
its figure and reason.

Every figure names its run. "CI-form run" is `signoff run signoff/tanktune.toml` as `.ci/run` runs
it on a clean clone (the README names the commit and time); "session ngspice" runs are
`signoff sim signoff/tanktune.toml BENCH --corner C` with this machine's ngspice-45 at the commit
named. Model figures are estimates of the model (its blocks measured on the extracted core);
extracted figures are transistor simulations with the oscillator core's extracted netlist
(capacitance only) and the other blocks' schematics; schematic figures are transistor simulations
of schematic netlists alone.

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
| pre_lvl1, pre_lvl0 | in | CMOS | preset level while preset is high: 00 vmid (the filter's own), 01 0.42 V, 10 1.38 V (7/30 and 23/30 of vdd; prelvl leaf) for the band's gain count [DR-14] |
| ref_d, fb_d | out | CMOS | ref and fb through two sky130hd dlygate4sd3 each (0.76 / 0.60–0.70 / 0.55 ns at tt / ss / ff): the lock detector's 1 ns window [DR-11] |
| rtrim2..0 | in | CMOS | DTC range trim; the logic searches it once after its first learn, aiming at the lowest trim whose gain word at 1750 MHz (16 T_LO / LSB) is at most 3968: 4 / 0 / 7 at tt / ss / ff on the bias block as wired (3 / 0 / 7 with the dtc bench's ideal 20 µA; tt lies 0.3 % past the rule's edge at trim 3); its mirror-law prediction ended on 5 / 2 / 7 in the model bench at b0e7ea3 (pending logic-range-trim-law) |
| trim3..0 | in | CMOS | sign-flop fine delay on its ref input, (code − 8) × 2.15 ps at tt (3.33 ss, 1.44 ff) |
| code7..0 | in | CMOS | DTC code, from the accumulator (fb domain); settled within 1.5 ns of fb's rising edge |
| mod1..0 | in | CMOS | divider modulus: ÷(14 + mod), from the accumulator; settled within 1.5 ns of fb's rising edge (pscnt samples it at least 3.5 ns after div) |
| fb | out | CMOS | DTC output: the loop's feedback edge and the fb-domain logic clock |
| sign | out | CMOS | 1 when ref's edge came before fb's |
| vctrl | out | 0.3–1.5 V | control voltage (observation) |
| ready | out | CMOS | 1 once the DTC's and the oscillator core's start-up bypasses have both opened (2742 and 3760 ns after the bias current at tt); 0 while en is low; into the logic's sync2 [DR-23] |

The logic's register map (channel, overrides, LMS steps and enables, pump-trim target dn, status:
lock, sticky cal_fail with write-1-to-clear, band, learnt, retries, ready, gain word) is in `rtl/regs.sv`'s header and the document "tanktune logic".
`pll_top` carries the logic's delay lines and preset-level select (ports above; 178aafe,
doc/notes/top-preset-levels.md). A host write of the LMS window or step (register 4) reaches the
fb-domain logic at the next pass through preset (9bb537c).

## Power-up and calibration

From reset, with only the channel written (registers 0 and 1; the document "tanktune logic",
sections "The gain word from reset", "Range trim", "cal_fail" and "Start-up, `ready` and the
never-locked watchdog"):

1. Reset (rst_n low) loads every register's reset value: channel 1776 MHz (nint 14, frac 52429),
   gain word 2950 at the calibration channel (1770 MHz) with sign-flop trim 8 and range trim 7,
   learnt 0, cal_fail 0, retries 0.
2. On its release the sequencer raises `en` and waits for `ready` (both start-up bypasses open:
   3.7-4.0 µs after `en` in the models of the model bench at b0e7ea3), so no band search opens
   before the DTC and the oscillator's tail are up.
3. Preset, band search with the band's gain, pump trim, close; lock (register 8 bit 0) within
   the model bench's lock_us, 38.18 / 37.52 / 33.08 µs at tt / ss / ff from reset (b0e7ea3, the
   worst of 60 runs a corner over the between-bands channels and four start phases). No lock within
   1024 reference cycles of closing sends the sequencer back to a full search, counted in
   register 8 bits 14:12 (retries).
4. In lock the gain tap learns the DTC's gain word on the channel itself (near an integer, within
   0.05, by period doublets), then the range trim is searched once and the word relearnt; register
   8 bit 11 (learnt) rises 45-127 µs after reset on the model bench's spur channels (b0e7ea3; one
   lock run in 60 at tt had not learnt within 167 µs, pending logic-first-learn-time). The
   fractional-spur row holds from then; lock is reported before it.
5. The word, trims and their N survive channel writes and relocks; only a reset starts over.

A host may skip every other write: the gain preset (register 5; a write replaces the learnt base
and sets learnt), the trim presets (register 6), the calibration request (register 4 bit 7; one
written before `ready` is served when the sequencer leaves READY), the band and pump overrides.
cal_fail (register 8 bit 1) is sticky: a calibration whose word and range trim both saturate sets
it until reset or a write of 1 to register 8 bit 1; the saturated word is never carried on, the
channel is served on the last good word, lock is reported as usual.

## Rows

The specification's rows at every corner, with limit, figure, margin and mark, are the README's
"Results" table (from the CI-form run).

## Block figures (tt / ss / ff)

| block | figure (bench.figure) | tt | ss | ff | run |
|---|---|---|---|---|---|
| oscillator (extracted) | Kvco from 80 mV slopes, MHz/V, least–greatest (vco.kvco_min/max_mhz_v) | 40.3–68.7 | 44.5–78.1 | 32.5–66.6 | CI-form run of 5829e26 |
| | largest band step, MHz (vco.band_step_max_mhz; architecture ≤ 30) | 27.9 | 34.2 | 22.9 | same |
| | core supply current, mA; power, mW | 2.73; 4.92 | 2.61; 4.46 | 2.84; 5.37 | same |
| | tail ready after ib, ns (tail gate filter's start-up bypass and its dummy) | 3820 | 4011 | 3530 | same |
| | the same with the core's `ready` buffer drawn (vco.tail_ready_ns); `ready` output high after ib, ns (vco.tail_port_ready_ns) | 3890; 3760 | 4016; 4021 | 3575; 3350 | vco bench, issue 13 (track C), session ngspice |
| | range over 16 bands, 0.3–1.5 V, MHz (core bench, the core and coil alone) | 3389.0–3777.6 | 3335.7–3806.8 | 3438.9–3759.2 | `signoff run signoff/vco_core.toml` at fe766df |
| DTC | range trim (dtc.rtrim): the bench's choice, full scale nearest 600 ps; with the bench's LSB (ideal 20 µA) also the logic's rule's, the lowest trim whose gain word at 1750 MHz, 16 T_LO / LSB, is at most 3968 (word at the trim below: about 4220 at tt from the measured 7 % steps; none below 0 at ss; 4128 at ff, measured) | 3 | 0 | 7 | dtc bench, issue 13 (track C), session ngspice |
| | LSB, ps (dtc.lsb_ps); gain word at 1750 MHz | 2.319; 3943 | 2.511; 3641 | 2.414; 3788 | same |
| | full scale after trim, ps (dtc.fullscale_ps); delay at code 255, ps | 591.3; 1617 | 640.4; 1815 | 615.5; 1576 | same |
| | largest in-band Fourier component of INL, ps | 0.359 | 0.045 | 0.487 | same |
| | full-scale code-jump error, ps [DR-16] | 0.132 | 0.225 | 0.083 | dtc bench, b69998c, session ngspice |
| | power, mW | 0.714 | 0.730 | 0.682 | dtc bench, issue 13 (track C), session ngspice |
| | bias filter within 0.2 mV after its bias current appears, ns (dtc.ready_ns) | 2020 | 2203 | 1648 | same |
| | `ready` output high after its bias current appears, ns (dtc.port_ready_ns: the bypass opening) | 2742 | 2718 | 2679 | same |
| | range trim by the same rule on the DTC fed by the bias block as wired (the loop bench's DTC; word at 1750 MHz at that trim, and at the trim below) | 4 (3731; 3981) | 0 (3934; none) | 7 (3759; 4095) | loop bench's DTC preset with the rule, scratch copy of issue 13 track C's branch, session ngspice (the note "loop: at the logic's range trim, the ss settling run's step agreement reads 22.5 %") |
| | the loop bench's range trim (its walk up from the reset preset 4 while the word passes 4095 at the channel; kept, see the note above) | 4 | 4 | 6 | loop bench, CI-form run of 5829e26 |
| detector and pump | reset pulse, ps | 409 | 528 | 332 | pfdcp bench, ad2700c |
| | pump current at code 8, µA (pfdcp.icp_ua); Icp·R1, V | 163.4; 7.65 | 129.7; 7.27 | 205.3; 8.03 | CI-form run of 5829e26 |
| | detector gain into the drawn filter, % of Icp | 81.0 | 87.9 | 82.9 | same |
| | static offset, ps | +8.1 | +5.1 | +8.8 | same |
| | up/down mismatch, % | 1.60 | 1.84 | 1.52 | same |
| | reference spur, dBc (with the extracted core's gain) | −110.7 | −96.7 | −103.3 | same |
| filter | R1 47 kΩ, C1 6.6 pF, C2 0.26 pF, C3 34 fF drawn; zero 0.52 MHz, poles 8.6 and 35 MHz at tt; Icp8·R1 7.65 V | | | | pfdcp bench, 30111ef |
| sign flop | resolution, ps | 0.234 | 0.312 | 0.234 | saff bench, fede396 |
| | trim step, ps; reach, ps | 2.15; −17.2/+15.0 | 3.33; −27.3/+22.7 | 1.44; −11.6/+10.0 | same |
| | clock-to-sign at 0.5 ps input, ps [DR-15] | 601 | 821 | 455 | same |
| model | jitter by source at the worst channel, ps: oscillator / pump / DTC / R1,R3 / reference / learning dither / quantisation and spur | 0.194 / 0.367 / 0.118 / 0.112 / 0.156 / 0.203 / 0.068 | 0.262 / 0.480 / 0.135 / 0.152 / 0.149 / 0.242 / 0.079 | 0.163 / 0.283 / 0.125 / 0.081 / 0.155 / 0.154 / 0.071 | model bench, CI-form run of 5829e26 (blocks measured on the extracted core) |

## Power by block at tt, in lock (mW)

From one run of the power deck with a 0 V source per block (scratch copy of pll_top at 4ff4cdf,
session ngspice, schematic core; doc/notes/power-by-block.md): oscillator 4.70, ÷2 3.02, six LO
buffers 4.68, prescaler and counter 0.29, DTC 0.71, pump 1.20, detector 0.10, sign flop 0.05,
bias 0.23; analog 15.0 mW (before the oscillator's tail filter, the pump's up-switch change and
the drawn core). The extracted core alone draws 4.92 mW at tt (vco bench above). The row power is
the power bench's in the CI-form run of 5829e26: 16.86 mW, analog 14.98 mW on the extracted
core, logic 1.88 mW (Yosys on sky130hd with clock gates, OpenSTA at 120 MHz, activity 0.1).

## Area

The oscillator core as drawn (`layout/vco_core.tcl`, `make layout`; `signoff run
signoff/vco_core.toml`, SIGNOFF PASS in the CI-form run of 5829e26): vco_core.area_um2 =
21034 µm²; wiring capacitance 1073 fF in the extraction the benches simulate (xp 87.0 fF, xn
88.2 fF, wiring and the devices' fringe; capacitance only). With the `ready` buffer drawn
(issue 13, track C, `signoff run signoff/vco_core.toml` SIGNOFF PASS in this session): the same
area, wiring 1081 fF, xp and xn as before. The other analog blocks are not drawn
and the logic has no placed and routed block yet (issue 8): no area is estimated for them here.

## Known limitations

- Quadrature error under mismatch misses its row after the recorded attempts
  (doc/notes/div-iq-mismatch-attempts.md).
- Lock time from reset meets 40 µs with 1.8 µs of margin at tt, not the design review's 20 µs aim
  (pending logic-lock-time-aim); the gain word is learnt some 45-170 µs after reset, after lock
  (pending logic-first-learn-time).
- While the loop pulls in after closing, vctrl leaves the oscillator's fitted range for up to
  0.6 µs in the models (pending model-acquisition-vctrl-range).
- `ready` rises when the oscillator tail's start-up bypass opens; the tail then settles to 0.1 %
  within 130 ns at tt (the note "layout: the ready buffer's kick into the tail filter"); the
  largest band step at ss (34.2 MHz) is over the architecture's 30 MHz.
- The settling run's lock verdict has little margin on its drift figure (doc/notes/top-loop-settle-sensitivity.md).
- The sign flop's trim steps are coarser than the architecture's 0.5 ps and do not cover the
  offset's mismatch spread (doc/notes/offset-*.md).
- The gain tap's learning dither adds white 0.29 LSB rms on fb on learning channels (about 0.2 ps
  of LO jitter at tt; doc/notes/logic-channel-dither.md).
- The preset levels follow vdd, so the band's gain count sees a span 7 % short at ss
  (doc/notes/top-preset-levels.md).
- Logic power is over its budget line (doc/notes/power-logic-budget.md).
- The loop bench starts the DTC at its own range trim (4 / 4 / 6), not the logic's rule's (4 / 0 / 7 on
  the bias block); at ss the settling run at trim 0 reads a step agreement of 22.5 % against the
  row's 20 % (the note "loop: at the logic's range trim, the ss settling run's step agreement
  reads 22.5 %").
