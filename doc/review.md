# tanktune review table

One row for each finding of the plan's design review (tanktune plan design review, DR-1 … DR-9),
of its review of the first cut (DR-10 … DR-19) and of the second plan review's cases 1–4,
naming the test or run in this project that covers it, or marked open with the part that will.
The second review's cases are answered in the tanktune second plan review (cases 1–2); its cases 3
and 4 are DR-10 and DR-11. States are as of the session that built the logic and the model's first
parts (issue 6, partly landed); each figure names its run.

| finding | what covers it | state |
|---|---|---|
| DR-1 band search can pick a band out of reach | band-search logic bench (between-bands case) and the model bench printing vctrl at lock at every corner; the vco bench prints band step and Kvco floor (`vco.band_step_max_mhz`, `vco.kvco_min_mhz_v`) | partly: band search built (`rtl/band_search.sv`, case `between_bands` locks, 9edd538); vctrl at lock over corners comes with the model bench |
| DR-2 the sign flop's zero is not the loop's zero | model bench with the pump's measured mismatch and the SAFF offset on the mismatch seeds; `saff.offset_ps`, `saff.trim_step_ps` from the saff bench | partly: LMS offset tap first (`rtl/lms.sv`); the model bench's mismatch run is not built; the trim range is short of the model's static sign bias (doc/notes/logic-bench-misses.md) |
| DR-3 residue and sign cross domains; code changes during its ramp | the accumulator is clocked by fb (`rtl/accum.sv`, its derivation at the top; `tests/cases/accum_cosim.sp` checks its codes and moduli through d_cosim); the dtc bench runs the code changing 0.2 ns after the output edge and prints the next conversion's shift, `dtc.dr3_shift_ps` (CI run: see README) | covered: `rtl/tt_fb.sv` pairs each sign with its own edge's residue (rhalf); case `mid_fraction` learns a 1 % gain error back (logic bench, 9edd538) |
| DR-4 loss of lock never fires | logic bench: channel write while locked, drift past the rail in the model | partly: `rtl/lockdet.sv`, `rtl/seq.sv`; cases `write_while_locked`, `reset_in_lock` pass; `cycle_slip` misses (logic bench, 9edd538) |
| DR-5 bandwidth spread | pump current from vdd/3 across a res_high_po of R1's type (xschem/cp.sch); the pfdcp bench prints `pfdcp.icp_r1_v` at each corner (CI run: see README; −4.9/+5.0 % about tt in the pfdcp runs of this session); Kvco spread in `vco.kvco_min_mhz_v`, `vco.kvco_max_mhz_v` | Icp·R1 covered; the whole spread (rows bw_low, bw_high) comes with the model |
| DR-6 fractional-spur budget | dtc bench prints the INL's largest in-band Fourier component (`dtc.inl_fourier_ps`); the frac_spur model sweep comes with the model | partly: first-order noise-shaped truncation in `rtl/accum.sv` (accum_cosim, 988b7f0); the frac_spur model sweep is open |
| DR-7 the 2π in the loop gain | `model/loop.py` is G(s) = Icp·Z(s)·K_VCO/(2N·s), K_VCO in Hz/V: with the plan's values it gives 1.88 MHz, 59.6°, and a 200 ps step back inside 30 ps at 341 ns with a −33.6 ps undershoot; the behavioural loop (`bench/loop_behav.py`, doc/img/lock_behav.png) settles at 350 ns with −34.3 ps at 275 ns. A 2π slip would put the loop at 0.3 or 11.8 MHz and its settling several times off | covered at typical; the transistor comparison on a clean step is row step_agreement (next issue) |
| DR-8 CI time | `tools/check.sh` prints the time of each configuration; the README records the CI run's time (stock ngspice) | recorded; over the 30-minute aim (doc/notes/loop-bench-cost.md), inside the 120-minute limit |
| DR-9 filter shape and phase margin | the lpf leaf is drawn to the DR-9 shape (R1 31 kΩ, C1 13 pF, C2 0.56 pF, R3 75 kΩ with C3); the pfdcp bench prints its zero and poles (`pfdcp.lpf_zero_mhz`, `lpf_p2_mhz`, `lpf_p3_mhz`); `model/loop.py` prints bandwidth and margin | covered at typical; margin over bands and corners comes with the model |
| DR-10 eleven control voltages cannot show the gain ratio (case 3) | vco bench: one slow vctrl ramp a band (`bench/vco_ramp.sp`), gain from 80 mV local slopes at 40 mV steps over 0.42–1.38 V; `signoff sim … vco` at tt, ss, ff (commit 50aa811): kvco_ratio 1.43 / 1.36 / 1.85, Kvco 31.8–80.3 MHz/V. Model bench: ramp with 10 mV bins, 80 mV slopes (`bench/model_vco.sp`, tt, 116a15e) | covered in the vco bench at every corner; the model bench at tt only |
| DR-11 lock raised off frequency (case 4) | `rtl/lockdet.sv` (count, both signs in each window, cleared by a failed window or a slip); logic bench case `vctrl_rail` (oscillator 0.5 % low, vctrl at a rail): lock never raised (`signoff sim … logic`, 9edd538) | partly: the 1 ns ref–fb condition has no source in the model's ports and is tied to 1; case `cycle_slip` misses (lock lost after 184 cycles) |
| DR-12 one range trim at every corner | loop bench: range trim chosen per corner as the logic would | open: the loop bench still uses trim 4 (pending loop-rtrim-per-corner) |
| DR-13 DTC gain preset from an ideal 20 µA | loop bench: preset measured with the DTC fed by the bias block | open (pending loop-preset-bias-fed) |
| DR-14 detector gain 77 %; bandwidth under 1.2 MHz at ss and ff | model bench measures detector gain (1.077 at tt), Icp per trim code and the filter as drawn with the vctrl load, and picks the pump trim from each band's gain: bw 1.369–1.947 MHz, margin 60.3° at tt (`signoff sim … model`, 116a15e, model estimates) | open: the bench exits non-zero until jitter, spur and lock time are added; ss and ff not run; Icp not raised (pending dr14-icp) |
| DR-15 sign reaches the fb logic at an undefined time | `rtl/tt_fb.sv` takes sign on fb's falling edge; saff bench prints clock-to-sign at ±0.5 ps from the flip point (`ck_to_sign_small_ps`) and `sign_valid_at_fb_fall`; scratch run at tt: 544/586 ps, valid 1.7 ns after the edge | built; open until CI prints it at every corner |
| DR-16 DTC code settling broken at ss | dtc bench: codes change 0.3 ns after the output edge with the input low only 8 LO periods, 40 random jumps (seed 6, 0↔255 included); `dr3_shift_ps` 0.80 ps at tt (`signoff sim … dtc`, 580de05) | open: the counter's short pulse is not made, ss not run (pending dtc-code-settling-pscnt) |
| DR-17 leaves written by a schematic writer | the .sch files are the sources; tools/schgen and `make schematics` removed (commit 73148a5); netlists unchanged | done |
| DR-18 CI cost past a smaller machine | dtc and saff benches bounded by count (580de05, ecb63dd); check.sh prints wall and CPU time per configuration (d10fade and after); doc/ci-time.md | open: dtc 5.9 CPU-min and saff about 20 CPU-min a corner at tt, over their aims; loop not in the two-run form (pending dtc-bench-cpu, saff-bench-cpu, loop-two-run-form) |
| DR-19 wall-clock limits fail the loop bench | the 300/600/4500 s bounds are gone from bench/loop.py and loop_behav.py (db83dd2); signoff's `minutes` (50) is the only clock | done in the bench; the ss operating point still stalls, so that corner ends at its minutes (pending tanktune:spec:loop_lock) |
| case 1 gain calibration near the integer channel | `rtl/lms.sv` freezes the gain tap within 0.05 of an integer; logic bench cases `near_integer`, `integer` hold the word | partly: learning on a fixed fraction scaled to the channel's LO period is not built; case `integer` misses (never locks) |
| case 2 band search's short first windows | `rtl/band_search.sv`: 256-cycle windows for the first three decisions, 512 for the last, tie keeps the larger code; case `between_bands` locks (vctrl 914 mV) | partly: the case does not check the band chosen |
| case 3 | see DR-10 | |
| case 4 | see DR-11 | |
