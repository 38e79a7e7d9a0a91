# tanktune review table

One row for each finding of the plan's design review (tanktune plan design review, DR-1 … DR-9),
of its review of the first cut (DR-10 … DR-19) and of the second plan review's cases 1–4, naming
the test or run in this project that covers it, or marked open with what is missing. Cases 3 and 4
of the second review are DR-10 and DR-11. States are as of the session that finished the logic,
the model bench and the loop's two-run form (issue 6), with the figures the drawn core's session
(issue 7) changed added beside them; the findings of the review of the built loop (DR-20 … DR-26) are covered by issue 13 (from reset), whose rows below name their tests; each figure names its run ("session
ngspice" is this machine's ngspice-45 under `signoff sim`; the CI-form run is the README's).

| finding | what covers it | state |
|---|---|---|
| DR-1 band search can pick a band out of reach | `rtl/band_search.sv` (SAR decisions, then the nearer of the two bands around the target, tie to the larger code); logic bench cases `between_bands`, `between_bands_far`, `between_bands_mid`, `between_bands_gap012`, `between_bands_gap088`, `between_bands_1800p6` (expect_nearer, tie rule); the model bench logs vctrl at lock of channels midway between bands, either band (on the extracted core, signoff run at fe766df: 0.676–1.119 / 0.655–1.163 / 0.691–1.089 V at tt / ss / ff) | covered in the model; the between-bands cases pass with the tt and ss parameter files at b0d2633, gap012 and gap088 not decidable on the ff curves (pending tanktune:spec:logic_bench); mid_fraction passes since the band gain's windows are aligned (issue 13) |
| DR-2 the sign flop's zero is not the loop's zero | LMS offset tap first (`rtl/lms.sv`, tracking on 16-cycle windows); the sign flop's trim widened to 2.15 / 3.33 / 1.44 ps steps over −17/+15, −27/+23, −12/+10 ps at tt / ss / ff (fede396, saff bench) against the loop's static offset; the pump's up switches cut to 10 µm (13949cd), so the pump's zero moves −13 ps/V of vctrl (was −78 at ss) and the loop sits at −0.6 / −11.7 / +5.6 ps at tt / ss / ff on the schematic core (loop bench, doc/notes/loop-ss-static-error.md), +3.2 / −12.3 / +1.3 ps on the extracted core (signoff run at fe766df); the model bench reads the detector's offset into the drawn filter (c3b93f8) | partly: the trim's steps are over the architecture's 0.5 ps, not run over each corner's whole lock range; under mismatch about 10 ps rms (doc/notes/offset-mismatch.md, pending offset-mismatch, budget-saff-trim) |
| DR-3 residue and sign cross domains; code changes during its ramp | `rtl/tt_fb.sv` pairs each sign with its own edge's residue; the dtc bench clocks each code change by the DTC's own out edge (8fc955a) | covered |
| DR-4 loss of lock never fires | `rtl/lockdet.sv` (loss at a failed window, at once on an error past 1 ns, at a count slip), `rtl/seq.sv` (a lock lost and not regained in 1024 cycles restarts from preset); cases `write_while_locked`, `reset_in_lock`, `cycle_slip` (lost 11 cycles after the slip), `drift_past_rail` | covered in the logic bench (d6ca0fd, 3bf52ed) |
| DR-5 bandwidth spread | pump trim law Icp8·(1 + (code − 8)/16) (9fa2dcb) set by the logic from the band's measured gain (`rtl/pump_trim.sv`); model bench over every band, 0.42–1.38 V and the channel range at every corner | covered in the model: see DR-14 |
| DR-6 fractional-spur budget | first-order noise-shaped truncation (`rtl/accum.sv`); dtc bench INL's largest in-band Fourier component 0.356 / 0.039 / 0.487 ps (b69998c); model bench frac_spur from the DTC's INL measured in its run, the LMS's leftover gain error and the truncation (`model/spur.py`) | covered: frac_spur met at every corner (README); the gain word within the 0.2 % budget in cal_integer and write_while_locked at tt and ss with the learning dither (76d0c99, doc/notes/logic-channel-dither.md; its white 0.29 LSB is a source of its own in the noise budget, 6a79cde) |
| DR-7 the 2π in the loop gain | `model/loop.py` with K_VCO in Hz/V; the settling run compares the transistor-pump loop's step with `phase_step` (step_agree_pct) | covered at every corner (loop bench after 13949cd and 6c03ded: 12.0–17.5 %, doc/notes/loop-step-agreement.md; on the extracted core 13.1 / 14.9 / 19.8 % at tt / ss / ff, signoff run at fe766df: at ff the loop sits at +1.3 ps, near the pump's gain bump that note describes, so the row's margin there is 0.2 %) |
| DR-8 CI time | `tools/check.sh` prints wall and CPU time per configuration; the README records the CI-form run | see README (pending loop-two-run-form-cost, model-bench-cpu, dtc-bench-cpu) |
| DR-9 filter shape and phase margin | filter redrawn for the DR-14 repair (R1 47 kΩ, C1 6.6 pF, C2 0.26 pF, C3 34 fF; zero 0.52 MHz, poles 8.6 and 35 MHz, 30111ef); model bench pm over every band and corner | covered in the model (README) |
| DR-10 eleven control voltages cannot show the gain ratio (case 3) | vco bench: one slow ramp a band, 80 mV local slopes (50aa811); the model bench ramps every band too (7db885a: four bands and a tank law read bw_min 2.6 % high at ff) | covered at every corner |
| DR-11 lock raised off frequency (case 4) | `rtl/lockdet.sv`: count, both signs in each window and every cycle's ref–fb error within 1 ns from two flops and two 1 ns delay lines (sky130hd delay cells: 1.03 / 2.00 / 0.72 ns at tt / ss / ff; `model/rn/pedly_rn.sv`); case `vctrl_rail` never raises lock | covered in the logic and model; the transistor top carries the two delay lines (two sky130hd dlygate4sd3 each, 0.76 / 0.60–0.70 / 0.55 ns from the kit's cell netlists at tt / ss / ff, 178aafe, doc/notes/top-ss-hvt-delay.md) and the preset-level select (prelvl leaf) |
| DR-12 one range trim at every corner | loop bench and model bench choose the range trim by `rtl/lms.sv`'s rule at the corner (f3bf04a, 8726cb0): 4 / 4 / 6 at tt / ss / ff in the loop runs (the same on the extracted core, signoff run at fe766df); since issue 13 the logic searches the trim itself (5 / 2 / 7 in the model bench at b0e7ea3, whose DTC is swept at that trim) while the loop bench keeps its own starting trims | partly: the loop's trims are not the logic's (pending loop-trim-rule-ss, logic-range-trim-law) |
| DR-13 DTC gain preset from an ideal 20 µA | loop bench measures the DTC on the bias block as wired (bench/loop_dtc.sp, f3bf04a; its bias filter held at its DC value, 1bd5cb1); the power bench likewise (4ff4cdf) | covered |
| DR-14 detector gain 77 %; bandwidth under 1.2 MHz at ss and ff | pump output cascodes cut (detector gain into the filter 82–89 %, 9fa2dcb) and Icp8·R1 raised 1.3× (30111ef); the model bench measures the detector into the drawn filter (c3b93f8) and sets each band's pump code by the logic's rule, dn 142 | covered in the model at every corner (README); since issue 13 the band gain's two windows start at the same fb phase, gdev within one count (−0.81…0.73 over 8 channels × 8 phases a corner, doc/logic.md) |
| DR-15 sign reaches the fb logic at an undefined time | `rtl/tt_fb.sv` takes sign on fb's falling edge; saff bench prints clock-to-sign at 0.5 ps from the flip point: 601 / 821 / 455 ps at tt / ss / ff (fede396), sign valid at fb's fall at every corner | covered |
| DR-16 DTC code settling broken at ss | dtc bench: codes change after the DTC's own out edge at the loop's timing, 40 random jumps; full-scale jump error 0.132 / 0.225 / 0.083 ps (b69998c), at the bench's scatter; the counter's short pulse not needed | covered |
| DR-17 leaves written by a schematic writer | the .sch files are the sources (73148a5) | done |
| DR-18 CI cost past a smaller machine | saff bench 37–43 CPU s a corner (5005e2d), dtc bench 123–142 s (b69998c), pfdcp 81–88 s plus its samples (f2aace3), bounded by count; loop in the two-run form | partly: see README's CI time (pending loop-two-run-form-cost, model-bench-cpu, dtc-bench-cpu) |
| DR-19 wall-clock limits fail the loop bench | no wall-clock bounds; the whole deck's operating point converges by gmin stepping with a 1 GΩ shunt (f3bf04a), no stall at any corner | done |
| DR-20 from reset the gain word is never learnt near an integer | `rtl/lms.sv` (a first learn with short windows and the gear, `conv`, the range-trim search once from the learnt word), `rtl/accum.sv` (period doublets on near-integer channels while the word is not learnt: one LO period moved from the divider to the DTC and back, so the sign of the doublet's edge against its return is the gain error's), `rtl/tt_logic.sv` (sticky `learnt`, register 8 bit 11); logic bench cases reset_1776, reset_1799p9, reset_1800p1, reset_1805 from reset values with every parameter file (expect_learnt, word within 0.35 % of the least-squares word); model bench frac_spur on the word and trim the logic leaves from reset on each spur channel, 1799.9, 1800.1 and 1805 MHz among them: −49.19 / −54.23 / −50.99 dBc at tt / ss / ff (signoff sim model at b0e7ea3) | covered in the logic and the model; the word learns 45–170 µs after reset, after lock (pending logic-first-learn-time); the trim search can end one trim above its rule (pending logic-range-trim-law) |
| DR-21 a failed calibration is erased and its word carried on | sticky cal_fail in the reference domain, cleared by reset or a write of 1 to register 8 bit 1; no capture of a failed or saturated word (`rtl/tt_logic.sv`, `rtl/regs.sv`); cases calfail_near_integer (dtc_scale 30 %, calibration, then 1800.1 MHz: cal_fail 1 at the end), calfail_w1c, calfail_from_reset, cal_cannot_succeed | covered (logic bench at b0d2633, all three parameter files) |
| DR-22 lock time has no margin | band search: first decisions over 128/128/256 cycles, a SAR decision reading dev = 0 measures the pair at once (fd66f0e), the band gain's two windows aligned on a slip of the count; ready from the tail's timer counted; model bench lock_us from reset over 15 between-bands channels × 4 start phases with its own fresh parameters, the 10 ppm rule on the LO's own phase: 38.47 / 38.63 / 36.93 µs at tt / ss / ff (signoff sim at 26c9bf8) | the specification's 40 µs met; the 20 µs aim open (pending logic-lock-time-aim) |
| DR-23 `ready` has no source; a first lock never retried (logic side) | `rtl/seq.sv`: the search waits for the synchronised `ready`; no lock within 1024 cycles of closing returns to a full search, retries in register 8 bits 14:12; a calibration request written before ready is kept; the models' ready is bias start + the later of the DTC's and the tail's start (`model/rn/bias_rn.sv`, bench/model_tail.sp); cases ready_late, ready_tied (ready high with no edges before the models' start: a second search, relock), wrong_first_band (relock, retries ≥ 1) | covered in the logic and the models (logic bench at b0d2633) |
| DR-24 the real-number models carry no assertions | every model in model/rn prints `ASSERT <block>.<check>` once an episode (vctrl in range, band known, DTC code stable through its ramp, up and down together, mod range, and more: the document "tanktune model"); the logic bench counts them a case and fails an unexpected or a missing one; the model bench counts them over its logic runs | covered; two firings that come with the sequence are counted apart, not failed (acquisition.vco.vctrl_range while the loop pulls in, preset.dtc.code_stable in PRESET: pending model-acquisition-vctrl-range, preset-dtc-code-step) |
| DR-25 the logic bench judges only the typical parameters | every case with the tt, ss and ff parameter files, failures_tt / _ss / _ff and their sum: 0 / 1 / 2, 3 (b0d2633; cal_integer at ss 7.8 LSB against 7, between_bands_gap012 and _gap088 not decidable on the ff curves) | covered; the three misses listed (pending tanktune:spec:logic_bench) |
| DR-23 `ready` has no source (transistor side) | each leaf gets a `ready` output, an inverter on its start-up bypass gate (xschem/dtc.sch, xschem/vco_core.sch, drawn in layout/vco_core.tcl); `spice/pll_top.spice` ANDs the two in one sky130hd and2_1 into its port `ready` (0 while en is low); the dtc bench prints port_ready_ns 2742 / 2718 / 2679 ns at tt / ss / ff and the vco bench tail_port_ready_ns 3760 ns at tt (issue 13, track C's runs); every deck that instantiates dtc, vco_core, vco or pll_top carries the port; `signoff run signoff/vco_core.toml` SIGNOFF PASS with the buffer drawn | transistor side done; the tail now settles 130 ns after the bypass opens (3890 against 3820 ns before at tt; the note "layout: the ready buffer's kick into the tail filter"); the logic's side (sync2, the search waiting, the never-locked watchdog) is the logic's |
| DR-26 the loop bench's count check reads mod past its run | `bench/lockcheck.py` count_check compares the logic's mod only at the fb edges whose sample time (half a reference period after the edge) lies inside the run, and needs a compared mod for every counted division; loop bench at tt on 1776 (default), 1812.5 and 1770 MHz (loop bench at tt, session ngspice, issue 13 track C's branch: 1776 MHz count_ok 1, 58.2 -> 28.9 ps, locked 1 (+3.8 ps, 2.00 ps rms); 1812.5 MHz count_ok 1, 58.3 -> 25.7 ps, locked 1; 1770 MHz count_ok 1, 58.3 -> 25.0 ps, locked 1; at 1812.5 and 1770 the last fb edge lies within 40 ps of the run's end with mod changing there, which the old rule read as NOT the model); `tests/lockcheck_end.py` applies the check to one run's recorded edges (tests/cases/loop_edges_1812.5.txt, whose last fb edge lies 38.5 ps before the run's end and whose mod changes there: the old rule reads it NOT as the model) cut at ends across its last two fb edges and their samples, and catches a mod step set wrong | covered |
| smaller (built-loop review): fb-to-mod budget; the transistor loop's ideal 0.3 ns logic | the design flow's block contract, "The fb-to-mod budget": mod and code settled within 1.5 ns of fb (pscnt samples mod at least 3.5 ns after div, fb follows div by up to 1.93 ns at ss); bench/loop_tr.sp gives the logic that whole 1.5 ns; the loop bench at tt on three channels counts right and locks with it (the runs of the DR-26 row) | covered at tt (ss and ff not rerun with it) |
| bias stuck at low current cold at 1.80 V or less (issue 20) | MSU3 a follower into nb (aee74cd); bias bench with `en` rising; signoff/crossings.toml bias_start, −40–125 °C, 1.71–1.89 V | start-up covered; 17.3–24.0 µA there (issue 21) |
| bias 12.8–36.4 µA at the crossings; three rows missed (issue 21) | bias on n+ diffusion, not res_high_po; DTC trim 3:1; core's MP0, MP1, R0, MV0 resized; benches bias-fed | met at the crossings; reset trim 7 cold is pending |
| LO moved after the lock flag at ss (issue 25) | lock time on the LO's own phase; first learn holds the DTC's mean, releases it within 10 ppm; cases lock_time_1758p72, lock_time_1783p4 | met: 38.47 / 38.63 / 36.93 µs (26c9bf8) |
| LO moved after the lock flag on near-integer channels at ss (issue 29) | split's mean held in full, short held windows, counted windows, trim step at a small residue; cases lock_time_split_1803p85, lock_time_split_1798p15 | met: at most 36.75 / 39.55 / 39.06 µs (5676910) |
| case 1 gain calibration near the integer channel | the gain word carried between channels as T_LO (`rtl/gain_scale.sv`), learnt away from an integer (a calibration at 1770 MHz on request), frozen within 0.05 of one; cases `integer`, `near_integer`, `frac_freeze_edge`, `cal_integer`, `write_while_locked` | covered: the learning dither (c4fee54, 76d0c99) and the word's running mean when the tap stops (7d67c2f); cal_integer within 0.4 LSB at tt (76d0c99) |
| case 2 band search's short first windows | 128/128/256-cycle windows for the first three decisions (issue 13), a decision reading within one count of the target ending the SAR at a 512-cycle pair measurement, 512 for the last, the stated tie rule, at most two pair steps; between-bands cases check the band chosen | covered |
| case 3 | see DR-10 | |
| case 4 | see DR-11 | |
