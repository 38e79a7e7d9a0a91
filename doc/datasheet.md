# tanktune datasheet

Fractional-N synthesizer IP, SKY130, 1.8 V ± 5 %, −40 to 125 °C. 120 MHz reference in; quadrature
LO (I+, I−, Q+, Q−) at 1.75–1.84 GHz out, each into 100 fF. Every analog block is a transistor leaf;
the oscillator core is drawn (Magic) and every bench that holds it simulates its extracted netlist,
the other blocks their schematics. The logic (accumulator, LMS calibration, band search and pump
trim, lock detection, sequencer, registers) is synthesisable SystemVerilog in `rtl/`; it is closed
around real-number models of every analog block in the logic bench, and its fb-domain part acts in
the transistor loop through d_cosim. What is not met or not built is in `signoff/pending`, with
its figure and reason.

Every figure names its run. "CI-form run of C" is `CI=true bash .ci/run` (which ends in `signoff
run` on each configuration) on a clean clone of commit C with this machine's ngspice-45; the
latest, of 3080309 (2026-12-23), gives the rows below; "session ngspice" runs are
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
| rtrim2..0 | in | CMOS | DTC range trim; the logic searches it once after its first learn, taking the lowest trim whose gain word at 1750 MHz (16 T_LO / LSB) is at most 3968, predicted from the word at trim 7 by the law (41 − 4 r): 3 / 0 / 5 at tt / ss / ff on the bias block as wired (dtc bench at e1c32fd), where every spur run of the model bench ends (model bench at 7fea8f3) |
| trim3..0 | in | CMOS | sign-flop fine delay on its ref input, (code − 8) × 2.15 ps at tt (3.33 ss, 1.44 ff) |
| code7..0 | in | CMOS | DTC code, from the accumulator (fb domain); settled within 1.5 ns of fb's rising edge |
| mod1..0 | in | CMOS | divider modulus: ÷(14 + mod), from the accumulator; settled within 1.5 ns of fb's rising edge (pscnt samples it at least 3.5 ns after div) |
| fb | out | CMOS | DTC output: the loop's feedback edge and the fb-domain logic clock |
| sign | out | CMOS | 1 when ref's edge came before fb's |
| vctrl | out | 0.3–1.5 V | control voltage (observation) |
| ready | out | CMOS | 1 once the DTC's and the oscillator core's start-up bypasses have both opened (3481 and 3910 ns after the bias current at tt: dtc bench at e1c32fd, vco bench at d8738f9); 0 while en is low; into the logic's sync2 [DR-23] |

Port order of the subcircuit: vdd vss ref en preset lo_ip lo_in lo_qp lo_qn band3..0 icp3..0
rtrim2..0 trim3..0 code7..0 mod1 mod0 fb sign vctrl pre_lvl1 pre_lvl0 ref_d fb_d ready (checked
against spice/pll_top.spice at 3080309). `pll_top` carries the logic's delay lines and
preset-level select (178aafe, doc/notes/top-preset-levels.md). Every CMOS level is 0 / vdd of the
one supply.

## Ports of the logic (rtl/tt_logic.sv, module `tt_logic`)

Synthesisable SystemVerilog on sky130hd cells, on the IP's supply. Two clock domains: ref (the
120 MHz reference) and fb (the DTC's output, about 120 MHz); they cross only through named
synchronisers and a Gray-coded count (the module's header). A host reaches the logic through the
register port alone.

| port | dir | domain | function | to / from |
|---|---|---|---|---|
| ref_clk | in | ref | 120 MHz reference, rising edge | the same net as pll_top's `ref` |
| rst_n | in | async | reset, active low, asserted asynchronously; released synchronously in each domain | host |
| fb | in | fb | the fb-domain clock and the lock detector's fb sample | pll_top `fb` |
| sign | in | fb | ref came before fb (1) | pll_top `sign` |
| ready | in | async | both start-up bypasses open; through a sync2 into ref | pll_top `ready` |
| ref_d, fb_d | in | – | ref and fb delayed about 1 ns: clocks of the lock detector's two window flops [DR-11] | pll_top `ref_d`, `fb_d` |
| we, addr[3:0], wdata[15:0] | in | ref | register write: a write takes effect at the ref edge where we is high | host |
| rdata[15:0] | out | ref | register read: combinational from addr | host |
| en, preset | out | ref | bias enable; preset (filter at its preset level, pump off) | pll_top `en`, `preset` |
| pre_lvl[1:0] | out | ref | preset level: 0 vmid, 1 0.42 V, 2 1.38 V (the band's gain count) [DR-14] | pll_top `pre_lvl1`, `pre_lvl0` |
| band[3:0], icp[3:0] | out | ref | oscillator band, pump code; written only on a change | pll_top `band3..0`, `icp3..0` |
| code[7:0], mod[1:0] | out | fb | DTC code and divider modulus, each fb cycle; settled within 1.5 ns of fb's rising edge (the contract in doc/flow.md) | pll_top `code7..0`, `mod1..0` |
| trim[3:0], rtrim[2:0] | out | fb | sign-flop trim and DTC range trim, from the LMS | pll_top `trim3..0`, `rtrim2..0` |
| lock, cal_fail, learnt, retries[2:0] | out | ref | status, also in register 8 | host |

## Modes

| mode (register 8 bits 9:7) | what runs | entered |
|---|---|---|
| RST (0) | nothing: `en` low, no bias current | rst_n low |
| READY (1) | bias on; waits for `ready` | rst_n released |
| PRESET (2) | filter at vmid, pump off, LMS off; the word, trims and their N captured, the word scaled to the next channel | `ready`; a write to register 0, 1 or 2; a calibration request; a lock lost for 1024 cycles; no lock within 1024 cycles of closing (counted in `retries`) |
| BAND (3) | band search with the band's gain count (pre_lvl 1 and 2), pump off | from PRESET |
| TRIM (4) | pump code from the band's gain [DR-14] | from BAND |
| CLOSE (5) | loop closed; lock detection on | from TRIM |
| LMS (6) | offset and gain taps running; `lock` reported | from CLOSE |

Calibration (`cal_mode`, register 8 bit 10) runs the same states at the fixed calibration channel
(1770 MHz) with no lock reported, then returns through PRESET to the channel. The band and the
pump code can be forced (registers 2 and 3), and either LMS tap switched off (register 4).

## Registers (rtl/regs.sv)

Sixteen 16-bit addresses on the ref domain; unlisted bits and addresses 12–15 read 0. Access: RW
read and write; W write only (reads 0); R read only; W1C write 1 to clear.

| addr | name | bits | reset | access | function |
|---|---|---|---|---|---|
| 0 | channel, integer | 4:0 nint | 14 | RW | integer part of N = f_LO / 120 MHz (14 or 15 over 1750–1840 MHz); a write restarts from PRESET |
| 1 | channel, fraction | 15:0 frac | 52429 | RW | fractional part of N in 1/65536 (with register 0's reset: 1776 MHz); a write restarts |
| 2 | band override | 4 band_ovr; 3:0 band | 0; 8 | RW | 1: the band search is skipped and this band used; a write restarts |
| 3 | pump override | 4 icp_ovr; 3:0 icp | 0; 8 | RW | 1: this pump code in place of the one from the band's gain |
| 4 | LMS control | 0 off_en; 1 gain_en; 4:2 win; 6:5 step | 1; 1; 4; 0 | RW | offset (sign-flop trim) tap on; gain tap on; gain window 2^(4+win) fb cycles; gain step 2^step LSB. Window and step reach the fb logic at the next pass through PRESET |
| 4 | calibrate | 7 | – | W | 1: calibrate now (the gain tap at 1770 MHz, then back to the channel); a request written before `ready` is served on leaving READY |
| 5 | gain preset | 11:0 | 1656 | RW | DTC gain word at 1770 MHz, 1/16 code per LO period, scaled to each channel; the reset word is for range trim 7. A write replaces the learnt base and sets `learnt` |
| 6 | trim presets | 3:0 trim; 6:4 rtrim | 8; 7 | RW | sign-flop trim and DTC range trim presets; a write replaces the base trims (`learnt` as it was) |
| 7 | pump-trim target | 7:0 dn | 142 | RW | band gain count at pump code 8, 1/16 count (pump_trim) |
| 8 | status | 0 lock; 1 cal_fail; 5:2 band; 6 off_done; 9:7 state; 10 cal_mode; 11 learnt; 14:12 retries; 15 ready | 0x0020 (band 8, the rest 0) | R | lock; sticky calibration failure; band in use; offset tap done; sequencer state (table above); calibrating; gain word learnt since the cold reset; never-locked returns to PRESET (saturating at 7; cleared by reset and by a write to register 0, 1 or 2); `ready` synchronised |
| 8 | clear cal_fail | 1 | – | W1C | 1 clears cal_fail (a failure still present sets it again); other bits ignored |
| 9 | gain word | 11:0 | 0 | R | the gain word in use (copied from fb once in 16 cycles while the LMS runs) |
| 10 | trims | 3:0 trim; 6:4 rtrim | 0 | R | sign-flop trim and range trim in use |
| 11 | band gain | 7:0 gdev (signed); 11:8 | 0x0800 (gdev 0, code 8) | R | band gain count from the band search; the pump code it gives |

The header of rtl/regs.sv was read against its code at 3080309: addresses, bit fields, reset
values and write side effects agree (the header gives no reset values for the read-only registers;
those above are from the code). Registers 9 and 10 read the fb-domain word and trims through
synchronisers reset to 0, so they read 0 until the fb-domain logic first runs.

## Power-up and calibration

From reset, with only the channel written (registers 0 and 1; the document "tanktune logic",
sections "The gain word from reset", "Range trim", "cal_fail" and "Start-up, `ready` and the
never-locked watchdog"):

1. Reset (rst_n low) loads every register's reset value: channel 1776 MHz (nint 14, frac 52429),
   gain word 1656 at the calibration channel (1770 MHz) with sign-flop trim 8 and range trim 7,
   learnt 0, cal_fail 0, retries 0.
2. On its release the sequencer raises `en` and waits for `ready` (both start-up bypasses open:
   3.7-4.0 µs after `en` in the models of the model bench at b0e7ea3), so no band search opens
   before the DTC and the oscillator's tail are up.
3. Preset, band search with the band's gain, pump trim, close; lock (register 8 bit 0), and the
   LO within 10 ppm of the channel by its own phase, within the model bench's lock_us, 38.467 /
   38.625 / 36.933 µs at tt / ss / ff from reset (`signoff sim` at 26c9bf8, the worst of 60 runs a
   corner over the between-bands channels and four start phases); on the near-integer channels
   (1794-1806 MHz) within 36.75 / 39.55 / 39.06 µs (scratch sweeps of the logic bench's lock-time
   mode at 5676910, 480 runs a corner; the document "tanktune logic", "Lock time"). No lock within
   1024 reference cycles of closing sends the sequencer back to a full search, counted in
   register 8 bits 14:12 (retries).
4. In lock the gain tap learns the DTC's gain word on the channel itself (near an integer, within
   0.05, by period doublets), then the range trim is searched once and the word relearnt; register
   8 bit 11 (learnt) rises up to 80.9 / 102.7 / 82.6 µs after reset at tt / ss / ff over the
   model bench's lock runs (CI-form run of 5e6fd5c), and on the near-integer channels in a median of 77 / 145 /
   90 µs; at ss 25 of 400 runs within 0.5 MHz of 1800 MHz are not learnt within 200 µs (the
   sweeps above; pending logic-first-learn-time). The fractional-spur row holds from then; lock is reported before it.
5. The word, trims and their N survive channel writes and relocks; only a reset starts over.

A host may skip every other write: the gain preset (register 5; a write replaces the learnt base
and sets learnt), the trim presets (register 6), the calibration request (register 4 bit 7; one
written before `ready` is served when the sequencer leaves READY), the band and pump overrides.
cal_fail (register 8 bit 1) is sticky: a calibration whose word and range trim both saturate sets
it until reset or a write of 1 to register 8 bit 1; the saturated word is never carried on, the
channel is served on the last good word, lock is reported as usual.

## Rows

Every row of the specification at every corner (tt: 27 °C, 1.80 V; ss: 125 °C, 1.71 V, resistors and
capacitors high; ff: −40 °C, 1.89 V, resistors and capacitors low): limit, figure, worst margin (past the limit, in
the row's unit; negative is a miss) and mark. Marks: "extracted" a transistor simulation with the
oscillator core's extracted netlist (capacitance only) and every other block's schematic (the loop
rows: ten reference cycles on transistors started in lock, and the settling run with the
oscillator and dividers behavioural and fitted in the same run; the power rows: the analog part so,
the logic's routed block by OpenSTA); "schematic" schematics alone; "model" an estimate of the loop
model, whose blocks that run measured on the extracted core; "RTL" the logic's simulation; "flow"
the logic's OpenROAD flow (bench flow on `make flow`'s routed block).

The block benches of the bias, the DTC and the oscillator were also run at the crossings of
`signoff/crossings.toml` (tt at −40 °C, 1.80 V; ss with R and C high and ff with them low at −40 °C,
1.71 V; ss with them low at 125 °C, 1.71 V; ff with them high at −40 °C, 1.89 V; ff with them low at
125 °C, 1.71 V; the bias also at −40, 0, 27 and 125 °C by 1.71, 1.80 and 1.89 V), and every row
met there (the bias started in all 60 runs; DTC full scale 601.0–711.3 ps at the rule's trim;
band 15 at 0.3 V 3.290–3.454 GHz, band 0 at 1.5 V 3.720–3.796 GHz, gain ratio at most 1.50; bias
bench at d016793, vco bench at d8738f9, dtc bench at e1c32fd and, at ss, −40 °C, 1.71 V, R and C
high, 629.6 ps at 75ec6b1).

The two tables below are generated: `python3 tools/rows_table.py REPORT.json` (and, for the drawn
core's configuration, `--limits signoff/vco_core.limits.toml --config signoff/vco_core.toml`),
from the CI-form run of 5e6fd5c (`CI=true bash .ci/run` on a clean clone with an empty HOME, this
machine's ngspice-45, 8 cores, 2026-12-25 (second session); build/signoff/tanktune/report.json and
spec/values.csv). Do not edit them by hand; rerun the script on a later run's report.

| Row | Limit | tt | ss | ff | Worst margin | Mark | Status |
|---|---|---|---|---|---|---|---|
| vco_low (GHz) | ≤ 3.5 | 3.366 | 3.311 | 3.412 | 0.088 | extracted | met |
| vco_high (GHz) | ≥ 3.68 | 3.743 | 3.758 | 3.727 | 0.047 | extracted | met |
| band_overlap (%) | ≥ 20 | 60.55 | 52.07 | 66.91 | 32.07 | extracted | met |
| kvco_ratio | ≤ 2 | 1.224 | 1.470 | 1.332 | 0.530 | extracted | met |
| div_fmax (GHz) | ≥ 3.86 | 4.800 | 4.850 | 4.750 | 0.890 | schematic | met |
| iq_error (deg) | ≤ 2 | 0.669 | 0.692 | 0.526 | 1.308 | schematic | met |
| iq_error_mismatch (deg), 5 seeds | ≤ 3 | 2.098 to 6.114 |  |  | -3.114 | schematic | missed (open [1]) |
| lo_duty (%) | ≤ 3 | 0.717 | 0.587 | 0.813 | 2.187 | schematic | met |
| dtc_range (ps) | ≥ 572 | 665.8 | 624.6 | 645.3 | 52.55 | schematic | met |
| ref_spur (dBc) | ≤ -45 | -111.7 | -97.97 | -104.1 | 52.97 | extracted | met |
| ref_spur_mismatch (dBc), 5 seeds | ≤ -45 | -113.0 to -106.0 |  |  | 60.97 | extracted | met |
| bias_start | ≥ 1 | 1 | 1 | 1 | 0 | schematic | met |
| sign_resolution (ps) | ≤ 2.3 | 0.234 | 0.312 | 0.234 | 1.988 | schematic | met |
| jitter (ps) | ≤ 2.5 | 0.512 | 0.657 | 0.452 | 1.843 | model | met |
| jitter_stretch (ps) | ≤ 2 | 0.512 | 0.657 | 0.452 | 1.343 | model | stretch: met, gates nothing |
| frac_spur (dBc) | ≤ -42 | -58.71 | -57.43 | -64.09 | 15.43 | model | met |
| bw_low (MHz) | ≥ 1.2 | 1.753 | 1.463 | 1.852 | 0.263 | model | met |
| bw_high (MHz) | ≤ 3 | 2.343 | 2.367 | 2.620 | 0.381 | model | met |
| phase_margin (deg) | ≥ 50 | 59.37 | 56.04 | 58.77 | 6.040 | model | met |
| lock_time (us) | ≤ 40 | 38.47 | 38.63 | 36.93 | 1.375 | model | met |
| loop_lock | ≥ 1 | 1 | 1 | 1 | 0 | extracted | met |
| loop_lock_tt | ≥ 1 | 1 |  |  | 0 | extracted | met |
| step_agreement (%) | ≤ 20 | 16.28 | 21.14 | 13.02 | -1.140 | extracted | missed (open [2]) |
| power (mW) | ≤ 32 | 30.57 |  |  | 1.432 | extracted | met |
| power_stretch (mW) | ≤ 20 | 30.57 |  |  | -10.57 | extracted | stretch: missed, gates nothing |
| logic_bench | ≤ 0 | 11 |  |  | -11 | RTL | missed (open [3]) |
| logic_reset | ≤ 0 | 0 |  |  | 0 | RTL | met |
| flow_drc | ≤ 0 | 0 |  |  | 0 | flow | met |
| setup_slow (ns) | ≥ 0 | -2.645 |  |  | -2.645 | flow | missed (open [4]) |
| hold_slow (ns) | ≥ 0 | 0.420 |  |  | 0.420 | flow | met |
| setup_fast (ns) | ≥ 0 | 0.115 |  |  | 0.115 | flow | met |
| hold_fast (ns) | ≥ 0 | 0.150 |  |  | 0.150 | flow | met |

Open rows, with the pending reason the run carried:

1. iq_error_mismatch: quadrature error under mismatch 2.10-6.11 deg on the five seeds against 3 deg (div bench at 8a3a561, tt); unmet after the recorded attempts (doc/notes/div-iq-mismatch.md and div-iq-mismatch-attempts.md: buffer inverters, a CML pre-amplifier, div2 loads at 4x and 16x area, a shorter chain); the nearest, A8, 1.41-3.64 deg at 1.017 mW a buffer (over its 1.0 mW); what is left is a change of budget or architecture (fewer, larger stages or a quadrature correction after the buffers); over 20 seeds 1.19-6.11 deg, 9 over 3 deg (make sweep-mismatch at 43389ea, doc/sweeps.md)
2. step_agreement: step agreement 20.97 % at ss against at most 20 (16.72 / 12.36 % at tt / ff, CI-form run of cef6be8; 22.09 % at ss in signoff sim loop at 0187532 on the former core, the settling run on the word the LMS holds in the loop; 28.17 % on the DTC's own word in the CI-form run of 9a0f348; 20.97 % on the redrawn core of d8738f9 with track E's DTC, a scratch merge): since issue 21 the logic's rule puts ss on range trim 0 and the loop settles at -3 to -4 ps, beside a bump of the pump's charge slope at its zero (153 against 122-135 uA), so the model takes kpd Icp 1.05 Icp; with 120-125 uA offline 18-19 %; single-cycle excursions of 8-12 ps in the response not found; one recorded attempt, the in-loop word (note loop-step-agreement-ss-trim0)
3. logic_bench: failures 11 over the tt, ss and ff parameter files (of 36 cases with each, a unit test and the reset test; listed misses, the cases kept; make logic at 5676910 on the files fitted from the model bench at 7fea8f3, note model-params-issue21): with ss, cal_cannot_succeed, calfail_from_reset, calfail_near_integer and calfail_w1c read cal_fail 0 (the cases scale the DTC to 30 %, and ss's range trim 7 now spans 0.3 x 1933 = 580 ps, more than an LO period, since the 3:1 range trim of issue 21), ready_tied locks at its first close (retries 0), learn_eighth_1755 reads the word 3713 against 3723.6 (7 LSB allowed, range trim 0; 3716 at 4db089b, 3713-3715 over ten start phases at 26c9bf8 against 3716 at all ten at 4db089b), drift_past_rail ends at vctrl 1.382 V against 1.34 (after the drift the relock's search reads a tie between bands 4 and 5 and the tie rule takes 5; 4db089b's logic reads the same at start phases 1000, 2000, 3000 ps and passes only at the case's 0 ps: note logic-first-learn-lo-move); with ff, between_bands_gap012 and _gap088 are not decidable on the ff curves (the target lies within a count of one band); the cases lock_time_1758p72 and lock_time_1783p4 (issue 25) and lock_time_split_1803p85 and lock_time_split_1798p15 (issue 29; 40.96 and 93.22 us at ss on 9ad003c's logic) pass with all three files
4. setup_slow: worst setup slack -2.645 ns at the slow corner (ss 100 C 1.60 V, 5 % derate; TNS -657 ns; flow bench on make flow of 5676910's rtl: the inputs' reset into tt_fb's configuration -2.65 against its 4 ns, accum's mod to its port -2.45, the ref domain -2.09; fast corner +0.115 ns), -2.501 at 26c9bf8 (issue 29's first build read -4.09 on lms's window length from acc_sh, mended by registering it: note logic-split-first-learn), -2.932 at 6025320, -2.747 at 23f13ad, was -15.782 ns at 9cdcbf6: with accum a fb edge ahead, lms announcing its next word and band_search's end count at the window's start the misses are spread over many paths of about 10 ns against 8.33 ns; which path is worst moves from one build to the next (issue 25's builds read -6.80 on lms's held offset, then -4.18 on band_search's decision and -3.72 on gain_scale from cal_mode, each mended at its start: note logic-first-learn-lo-move); the post-CTS repair is bounded at 300 moves (1000 read -3.93 at 4320154); a short clock branch for the outputs and clock gating are next (notes flow-accum-setup with the attempts, flow-setup-slow-spread, flow-fb-tree-code); two recorded attempts

Run: CI-form run of 5e6fd5c.

The drawn oscillator core's own configuration (`signoff/vco_core.toml`):

| Row | Limit | tt | ss | ff | Worst margin | Mark | Status |
|---|---|---|---|---|---|---|---|
| core_range (MHz) | ≥ 0 | 71.12 | 89.79 | 58.85 | 58.85 | extracted | met |

Run: CI-form run of 5e6fd5c.

What that run ended with: `tanktune` **SIGNOFF OPEN** (every failure on the pending list: the
rows iq_error_mismatch, step_agreement, logic_bench and setup_slow, and the LMS gain-sign fault,
which cannot be judged while the clean logic bench misses), the pump-resistor and bias start-up
faults caught; `vco_core` **SIGNOFF PASS**; `crossings` **SIGNOFF PASS**; `make check` "8 passed,
0 failed". CI time, on this session's machine (slower than the last: `crossings` took 4466 CPU s
against 2280): `make flow` 1574 s wall, 5119 CPU s; `tanktune` 4405 s wall, 17608 CPU s (293
CPU-minutes, over the 200 allowed: pending ci-two-core-time); `crossings` 673 s, 4466 CPU s;
`vco_core` 61 s, 139 CPU s; the whole `.ci/run` 6744 s (doc/ci-time.md).

## Block figures (tt / ss / ff)

| block | figure (bench.figure) | tt | ss | ff | run |
|---|---|---|---|---|---|
| oscillator (extracted) | Kvco from 80 mV slopes, MHz/V, least–greatest (vco.kvco_min/max_mhz_v) | 44.6–64.2 | 38.2–66.4 | 44.7–66.7 | CI-form run of cef6be8 |
| | largest band step, MHz (vco.band_step_max_mhz; architecture ≤ 30) | 27.2 | 33.0 | 22.3 | same |
| | core supply current, mA; power, mW | 2.77; 4.98 | 2.55; 4.37 | 3.13; 5.91 | same |
| | tail ready after ib, ns, with the core's `ready` buffer drawn (vco.tail_ready_ns); `ready` output high after ib, ns (vco.tail_port_ready_ns) | 3907; 3742 | 4132; 4132 | 3316; 3101 | same |
| | range over 16 bands, 0.3–1.5 V, MHz (core bench, the core and coil alone): its margin past the range, MHz (vco_core's core_range) | 71.1 | 89.8 | 58.9 | `signoff/vco_core.toml` in the CI-form run of cef6be8 |
| DTC | range trim (dtc.rtrim): the logic's rule on the DTC fed by the bias block as wired, the lowest trim whose gain word at 1750 MHz, 16 T_LO / LSB, is at most 3968 (full scale at least 587.6 ps) | 3 | 0 | 5 | dtc bench, CI-form run of cef6be8 |
| | LSB, ps (dtc.lsb_ps); gain word at 1750 MHz (16 T_LO / LSB) | 2.611; 3502 | 2.449; 3733 | 2.531; 3613 | same |
| | full scale after trim, ps (dtc.fullscale_ps); delay at code 255, ps | 665.8; 1776 | 624.6; 1811 | 645.3; 1711 | same |
| | largest in-band Fourier component of INL, ps (dtc.inl_fourier_ps) | 0.065 | 0.148 | 0.058 | same |
| | full-scale code-jump error, ps [DR-16] (dtc.dr3_shift_ps) | 0.119 | 0.096 | 0.080 | same |
| | power, mW (dtc.power_mw) | 0.682 | 0.734 | 0.638 | same |
| | bias filter within 0.2 mV after its bias current appears, ns (dtc.ready_ns) | 2063 | 2566 | 1622 | same |
| | `ready` output high after its bias current appears, ns (dtc.port_ready_ns: the bypass opening) | 3481 | 3538 | 3141 | same |
| | the loop bench's range trim (the same rule, bench/loop.py's DTC preset) | 3 | 0 | 5 | loop bench, CI-form run of cef6be8 |
| bias | output current, µA (bias.ib_ua, each of ib0-ib3 into 0.6 V); vmid, V; power, mW | 20.00; 0.887; 0.232 | 19.13; 0.842; 0.204 | 22.08; 0.931; 0.276 | bias bench, signoff sim at d016793 (the same from a 1 µs and a 10 ns supply ramp and from `en` rising twice with the supply up) |
| detector and pump | reset pulse, ps (pfdcp.reset_pulse_ps) | 417 | 540 | 337 | CI-form run of 3080309 |
| | pump current at code 8, µA (pfdcp.icp_ua); Icp·R1, V | 163.4; 7.65 | 129.7; 7.27 | 205.3; 8.03 | same |
| | detector gain into the drawn filter, % of Icp | 81.0 | 87.9 | 82.9 | same |
| | static offset, ps | +8.1 | +5.1 | +8.8 | same |
| | up/down mismatch, % | 1.60 | 1.84 | 1.52 | same |
| | reference spur, dBc (with the extracted core's gain) | −110.7 | −96.7 | −103.3 | same |
| filter | R1 47 kΩ, C1 6.6 pF, C2 0.26 pF, C3 34 fF drawn; zero 0.52 MHz, poles 8.6 and 35 MHz at tt; Icp8·R1 7.65 V | | | | pfdcp bench, 30111ef |
| sign flop | resolution, ps | 0.234 | 0.312 | 0.234 | saff bench, fede396 |
| | trim step, ps; reach, ps | 2.15; −17.2/+15.0 | 3.33; −27.3/+22.7 | 1.44; −11.6/+10.0 | same |
| | clock-to-sign at 0.5 ps input, ps [DR-15] | 601 | 821 | 455 | same |
| model | jitter by source at the worst channel, ps: oscillator / pump / DTC / R1,R3 / reference / learning dither / quantisation and spur (model.jit_*_ps; the worst channel 1795.3 MHz at tt and ff, a frozen near-integer channel with no dither) | 0.199 / 0.360 / 0.115 / 0.109 / 0.154 / 0 / 0.230 | 0.262 / 0.480 / 0.132 / 0.152 / 0.149 / 0.242 / 0.042 | 0.164 / 0.283 / 0.128 / 0.081 / 0.155 / 0 / 0.181 | model bench, CI-form run of 3080309 (blocks measured on the extracted core) |

## Power by block, in lock (mW)

From `make power-blocks CORNER=tt` and `CORNER=ss` at cbeb35d (bench/power_blocks.sp: the power
bench's run, channel 1776 MHz, with a 0 V source on each block's supply in a copy of pll_top's
instance lines that the target checks against spice/pll_top.spice; session ngspice, extracted
core; not a sign-off bench). Each figure is the block's supply current over the power bench's
ten reference periods in lock, times vdd. At each corner the blocks add up to vdd times the
supply's own current to the printed digit, and the run locked (largest phase error 15.4 / 16.4 ps,
vctrl 0.824 / 1.053 V over the window). ff was not measured: the run's operating point fell back
to its 10 µs transient and had not finished after 924 CPU s, when it was stopped (the note
"power: the by-block deck at ss and ff"). The budget lines are the architecture's (tanktune
architecture, section Budgets).

| block (instances) | tt | ss | budget line at tt |
|---|---|---|---|
| oscillator: core and coil (xvco) | 4.771 | 4.634 | VCO core 5.5 |
| ÷2 (xdiv2) | 3.023 | 2.974 | 3.2 |
| LO buffers I+, I−, Q+, Q− into 100 fF (xbip, xbin, xbqp, xbqn) | 4 × 0.952 = 3.809 | 4 × 0.837 = 3.347 | |
| prescaler feed, dummy buffer (xbfeed, xbdum) | 0.496 + 0.370 | 0.451 + 0.338 | LO, feed, dummy buffers 6.0 (all six: 4.675 at tt) |
| 2/3 prescaler, counter (xpre, xcnt) | 0.199 + 0.093 | 0.186 + 0.090 | 1.5 (0.292 at tt) |
| DTC (xdtc) | 0.689 | 0.681 | |
| pump (xcp) | 1.120 | 1.005 | |
| detector, sign flop, bias (xpfd, xsaff, xbias) | 0.087 + 0.055 + 0.234 | 0.085 + 0.053 + 0.227 | DTC, PFD, CP, SAFF, bias 1.6 (all five: 2.186 at tt) |
| lock detector's delay lines and the `ready` gate (four dlygate4sd3_1, one and2_1) | 0.019 | 0.023 | |
| preset level select (xprl; its string is off with preset low) | 0.000004 | 0.00007 | |
| **analog, whole** | **14.967** | **14.095** | 17.8 |

The whole IP at tt is the power bench's (row power). Since issue 8 the logic's share is the routed
block's: the stock OpenROAD flow's netlist and parasitics (`make flow`), priced by OpenSTA at tt
with its clock trees, every net at activity 0.1 and the sign at 0.5 (vectorless; bench/power.py's
header). On the block of 23f13ad's rtl: ip_mw 28.672 = analog 14.967 (the sum above) + logic
13.705 mW (power bench, `signoff sim signoff/tanktune.toml power --corner tt`, session ngspice,
issue 8 track R). The logic is over its 1.5 mW line by 12.2 mW: the stock flow puts in no clock
gates, so its 977 flops and four clock trees run at 120 MHz (flops and trees about 4.7 mW each at
9cdcbf6; note "flow: the routed logic's power"); the earlier 1.854 / 2.530 mW (9bb537c / 3080309)
were Yosys netlists with clock gates and ideal clocks. Lines over budget at tt: the group DTC, PFD,
CP, SAFF, bias (2.19 against 1.6: the pump and the DTC) and the logic; the IP meets the 32 mW
limit, not the 20 mW stretch.

## Area

| part | area, µm² | how | run |
|---|---|---|---|
| oscillator core, drawn (`layout/vco_core.tcl`) | 21707 | measured: vco_core.area_um2, the drawn cell's bounding box | `signoff/vco_core.toml` in the CI-form run of cef6be8, SIGNOFF PASS |
| the logic, placed and routed (sky130hd) | 205073 die, 200067 core, 101037 in standard cells (13265 cells with taps, 977 flops; the cells fill half the core, placed at the flow's CORE_UTILIZATION 40 before repair buffers) | measured: the flow bench's logic_area_um2, core_area_um2, cell_area_um2 | flow bench on `make flow` of 23f13ad's rtl (issue 8 track R's run; the same figures from the lead's make flow at b3db1a2) |
| the other analog blocks, not drawn | 43800–96400 | estimated from their netlists (below) | `python3 tools/area_estimate.py` at 8309006 |
| coil (3.0 nH, centre-tapped) | not counted | a pi model; no coil is drawn or chosen | |

The drawn core's extraction holds 1089 fF of wiring capacitance (vco_core.wiring_fF, the same
run; capacitance only).

**The estimate.** `tools/area_estimate.py` sums a footprint for every kit device in each leaf's
netlist (build/netlist/CELL.spice, `make netlists`), times its multiplier and pll_top's instance
count: MOS (W/nf + 0.6 µm) × (nf·L + (nf + 1) × 0.5 µm), a contacted source or drain between
gates and half a spacing each side; MIM (W + 0.84) × (L + 0.84) µm; res_high_po (w + 0.6) ×
(L + 4.0) µm, a contact head at each end, and the bias's n+ diffusion the same with its W. It then multiplies the footprint by a placement factor
for wells, taps, guard rings and wiring, given as a range: 2 (a dense block) to 4.40, the drawn
core's own ratio of its bounding box (21707 µm²) to its device cells as the kit's generators drew
them (4935 µm², read from build/layout/vco_core.gds). On the core's schematic netlist the same
rules give 4439 µm² against those 4935 µm², 10 % under. The kit cells pll_top places are taken
at their Liberty areas. This is an estimate, not a layout: the pump (its class-A dump buffer and
resistors) and the loop filter's 6.6 pF are the largest parts.

Generated by `python3 tools/area_estimate.py` at 8309006 (after `make netlists layout`); do not
edit by hand:

| block | instances | devices each (m counted) | footprint, um2 (MOS / MIM / res) | x2, um2 | x4.40 (drawn core's ratio), um2 |
|---|---|---|---|---|---|
| bias | 1 | 56 | 2216 (876 / 0 / 1341) | 4433 | 9749 |
| cp | 1 | 211 | 7538 (5078 / 717 / 1744) | 15077 | 33160 |
| div2 | 1 | 111 | 608 (350 / 123 / 134) | 1215 | 2673 |
| dtc | 1 | 551 | 4775 (3456 / 1319 / 0) | 9550 | 21005 |
| lobuf | 6 | 14 | 1121 (281 / 281 / 559) | 2242 | 4931 |
| lpf | 1 | 13 | 4667 (15 / 3569 / 1083) | 9333 | 20528 |
| pfd | 1 | 52 | 148 (148 / 0 / 0) | 297 | 653 |
| prelvl | 1 | 28 | 432 (63 / 0 / 370) | 865 | 1902 |
| presc23 | 1 | 26 | 65 (65 / 0 / 0) | 129 | 284 |
| pscnt | 1 | 89 | 156 (156 / 0 / 0) | 313 | 687 |
| saff | 1 | 85 | 171 (155 / 16 / 0) | 343 | 754 |
| vco_core | 1 | 320 | 4439 (2105 / 2297 / 37) | drawn: 21707 (not summed) | drawn: 21707 (not summed) |
| sky130_fd_sc_hd__and2_1 (kit cell, Liberty area) | 1 | | 6.3 | 6.3 | 6.3 |
| sky130_fd_sc_hd__dlygate4sd3_1 (kit cell, Liberty area) | 4 | | 40.0 | 40.0 | 40.0 |
| undrawn analog blocks, sum | | | 21944 | 43842 | 96374 |

Check on the drawn core: bounding box 21707 um2; its device cells as drawn 4935 um2 (ratio 4.40); the footprint rules on its schematic netlist 4439 um2.

Rules: MOS (W/nf + 0.60) x (nf L + (nf + 1) 0.50); MIM (W + 0.84) x (L + 0.84); res_high_po and n+ diffusion (w + 0.60) x (L + 4.0); each times m. Not counted: the coil, the logic.

So the analog IP is about 66000–118000 µm² (0.07–0.12 mm²) with the drawn core, before the coil
and the logic.

## Plots

Each under 55 kB; each title names its run, except the two first-cut plots at the end.

| file | what | run (as its title gives it) |
|---|---|---|
| `doc/img/vco_tuning.png` | the oscillator's 16 tuning curves over 0.3–1.5 V, the 3.50–3.68 GHz target shaded, extracted core | `signoff sim vco --corner tt` at ed94fc2 (`make tuning CORNER=tt` redraws it) |
| `doc/img/lock_transient.png` | the full transistor loop locking: fb–ref error and vctrl over 2 µs, 1776 MHz, band 8 | `make loop-full CORNER=tt` at 3d70f31, extracted core |
| `doc/img/phase_noise.png` | LO phase noise by source at the worst channel (1839.1 MHz then), with the fractional tones; jitter 0.52 ps | `signoff sim model --corner tt` at e020f97 (`make model CORNER=tt` redraws it); at 3080309 the worst channel is 1795.3 MHz at 0.521 ps |
| `doc/img/vco_core_layout.png` | the drawn oscillator core | `make layout`, layout/vco_core.tcl at d8738f9 (tools/layout_png.py) |

## Stretch rows

Both stretch rows are printed by sign-off and gate nothing (`stretch = true` in the locked limits).

| row | limit | measured | run | changed for it |
|---|---|---|---|---|
| jitter_stretch: integrated LO jitter, 10 kHz–40 MHz, worst of 1751.5, 1795.3 and 1839.1 MHz (model.jitter_ps, the model's noise budget) | ≤ 2.0 ps | 0.521 / 0.650 / 0.432 ps at tt / ss / ff: met, 1.35 ps to spare | model bench, CI-form run of 3080309 | nothing: met as designed (the budget's RSS is 1.8 ps; the pump is the largest source, 0.28–0.48 ps) |
| power_stretch: whole-IP power at tt in lock (power.ip_mw) | ≤ 20 mW | 28.672 mW (analog 14.967, logic 13.705 from the routed block): missed by 8.67 mW | power bench on the routed block of 23f13ad's rtl (session ngspice, issue 8 track R) | nothing yet; with the synthesised estimate (17.497 mW, CI-form run of 3080309) it was met; the routed block without clock gates costs 11 mW more, so clock gating in the logic is the change it needs |

The jitter is a model estimate (the noise of each block measured on transistors, shaped by the
loop model), not a transistor simulation of the loop's noise.

## Known limitations

- Quadrature error under mismatch misses its row after the recorded attempts
  (doc/notes/div-iq-mismatch-attempts.md).
- Lock time from reset (the LO within 10 ppm by its own phase, and the lock flag) meets 40 µs with
  1.4 µs of margin at ss on the model bench's between-bands channels and 0.45 µs on the
  near-integer channels (39.55 µs, 1803.85 MHz after a pair step in the band search), not the
  design review's 20 µs aim (pending logic-lock-time-aim); the gain word is learnt up to 103 µs
  after reset over the model bench's lock runs and up to 169 µs in the logic bench's reset
  cases, after lock; on near-integer channels at ss not always within 200 µs (25 of 400 runs
  within 0.5 MHz of 1800 MHz; pending logic-first-learn-time).
- While the loop pulls in after closing, vctrl leaves the oscillator's fitted range for up to
  0.6 µs in the models (pending model-acquisition-vctrl-range).
- `ready` rises when the oscillator tail's start-up bypass opens; the tail then settles to 0.1 %
  within 130 ns at tt (the note "layout: the ready buffer's kick into the tail filter"); the
  largest band step at ss (33.0 MHz, vco bench at d8738f9) is over the architecture's 30 MHz.
- The settling run's lock verdict has little margin on its drift figure (doc/notes/top-loop-settle-sensitivity.md):
  in the CI-form run of 3080309 the loop at ff read locked 0 on a 32-cycle drift of 2.58 ps
  against 2 ps, the slope's noise from the fractional pattern; since c97066c the run judges 120
  cycles before a step at 4.0 us (drift 1.60 / 0.00 / 1.05 ps at tt / ss / ff, all locked,
  signoff sim loop at c97066c), with 0.4 ps of margin at tt and step_agree 1.9 % under its row
  at ff.
- The sign flop's trim steps are coarser than the architecture's 0.5 ps and do not cover the
  offset's mismatch spread (doc/notes/offset-*.md).
- The gain tap's learning dither adds white 0.29 LSB rms on fb on learning channels (about 0.2 ps
  of LO jitter at tt; doc/notes/logic-channel-dither.md).
- The preset levels follow vdd, so the band's gain count sees a span 7 % short at ss
  (doc/notes/top-preset-levels.md).
- Logic power is over its budget line: 13.7 mW against 1.5 on the routed block without clock
  gates (flow bench on make flow of 23f13ad's rtl; notes flow-logic-power, power-logic-budget).
- The logic misses setup at the slow corner by 2.50 ns (flow bench on make flow of 26c9bf8's rtl;
  note "flow: after the accumulator's pipeline, the slow corner misses by about 2 ns on many
  paths"); routing, hold and the fast corner (+0.154 ns) are met.
- Power by block was not measured at ff (the note "power: the by-block deck at ss and ff").
- The loop bench's settling run at ss, on the logic's range trim 0, reads a step agreement of
  22.09 % against the row's 20 % (signoff sim loop at 0187532; the note "loop: step_agree_pct at
  ss after issue 21").
