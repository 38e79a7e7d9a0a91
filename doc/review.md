# tanktune review table

One row for each finding of the plan's design review (tanktune plan design review, DR-1 … DR-9),
naming the test or run in this project that covers it, or marked open with the part that will.
The second review's cases are in doc/design_review.rst.

| finding | what covers it | state |
|---|---|---|
| DR-1 band search can pick a band out of reach | band-search logic bench (between-bands case) and the model bench printing vctrl at lock at every corner; the vco bench prints band step and Kvco floor (`vco.band_step_max_mhz`, `vco.kvco_min_mhz_v`) | open: band search and model come with the logic issue |
| DR-2 the sign flop's zero is not the loop's zero | model bench with the pump's measured mismatch and the SAFF offset on the mismatch seeds; `saff.offset_ps`, `saff.trim_step_ps` from the saff bench | open: LMS and model come with the logic issue |
| DR-3 residue and sign cross domains; code changes during its ramp | the accumulator is clocked by fb (`rtl/accum.sv`, its derivation at the top; `tests/cases/accum_cosim.sp` checks its codes and moduli through d_cosim); the dtc bench runs the code changing 0.2 ns after the output edge and prints the next conversion's shift, `dtc.dr3_shift_ps` (CI run: see README) | covered for the DTC and the accumulator; the sign-to-residue pairing test comes with the LMS |
| DR-4 loss of lock never fires | logic bench: channel write while locked, drift past the rail in the model | open: lockdet and seq come with the logic issue |
| DR-5 bandwidth spread | pump current from vdd/3 across a res_high_po of R1's type (xschem/cp.sch); the pfdcp bench prints `pfdcp.icp_r1_v` at each corner (CI run: see README; −4.9/+5.0 % about tt in the pfdcp runs of this session); Kvco spread in `vco.kvco_min_mhz_v`, `vco.kvco_max_mhz_v` | Icp·R1 covered; the whole spread (rows bw_low, bw_high) comes with the model |
| DR-6 fractional-spur budget | dtc bench prints the INL's largest in-band Fourier component (`dtc.inl_fourier_ps`); the frac_spur model sweep comes with the model | partly: the model sweep is open |
| DR-7 the 2π in the loop gain | `model/loop.py` is G(s) = Icp·Z(s)·K_VCO/(2N·s), K_VCO in Hz/V: with the plan's values it gives 1.88 MHz, 59.6°, and a 200 ps step back inside 30 ps at 341 ns with a −33.6 ps undershoot; the behavioural loop (`bench/loop_behav.py`, doc/img/lock_behav.png) settles at 350 ns with −34.3 ps at 275 ns. A 2π slip would put the loop at 0.3 or 11.8 MHz and its settling several times off | covered at typical; the transistor comparison on a clean step is row step_agreement (next issue) |
| DR-8 CI time | `tools/check.sh` prints the time of each configuration; the README records the CI run's time (stock ngspice) | recorded; over the 30-minute aim (doc/notes/loop-bench-cost.md), inside the 120-minute limit |
| DR-9 filter shape and phase margin | the lpf leaf is drawn to the DR-9 shape (R1 31 kΩ, C1 13 pF, C2 0.56 pF, R3 75 kΩ with C3); the pfdcp bench prints its zero and poles (`pfdcp.lpf_zero_mhz`, `lpf_p2_mhz`, `lpf_p3_mhz`); `model/loop.py` prints bandwidth and margin | covered at typical; margin over bands and corners comes with the model |
