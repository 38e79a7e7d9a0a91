# tanktune review table

One row for each finding of the plan's design review (tanktune plan design review, DR-1 … DR-9),
naming the test or run in this project that covers it, or marked open with the part that will.
The second review's cases are in doc/design_review.rst.

| finding | what covers it | state |
|---|---|---|
| DR-1 band search can pick a band out of reach | band-search logic bench (between-bands case) and the model bench printing vctrl at lock at every corner; the vco bench prints band step and Kvco floor (`vco.band_step_max_mhz`, `vco.kvco_min_mhz_v`) | open: band search and model come with the logic issue |
| DR-2 the sign flop's zero is not the loop's zero | model bench with the pump's measured mismatch and the SAFF offset on the mismatch seeds; `saff.offset_ps`, `saff.trim_step_ps` from the saff bench | open: LMS and model come with the logic issue |
| DR-3 residue and sign cross domains; code changes during its ramp | the accumulator is clocked by fb (`rtl/accum.sv`); dtc bench run with the code changing 0.2 ns after the output edge (`dtc.dr3_shift_ps`) | TBD |
| DR-4 loss of lock never fires | logic bench: channel write while locked, drift past the rail in the model | open: lockdet and seq come with the logic issue |
| DR-5 bandwidth spread | pump current from a reference voltage across a res_high_po matched to R1; pfdcp bench prints `pfdcp.icp_r1_v` at each corner | TBD |
| DR-6 fractional-spur budget | dtc bench prints the INL's largest in-band Fourier component (`dtc.inl_fourier_ps`); the frac_spur model sweep comes with the model | partly: the model sweep is open |
| DR-7 the 2π in the loop gain | `model/loop.py` is G(s) = Icp·Z(s)·K_VCO/(2N·s) with K_VCO in Hz/V; the transistor loop's settling is compared with its bandwidth | TBD |
| DR-8 CI time | `tools/check.sh` prints the time of each configuration; the README records the last CI run | TBD |
| DR-9 filter shape and phase margin | lpf drawn to the DR-9 shape; pfdcp bench prints its zero and poles; `model/loop.py` prints bandwidth and margin | TBD |
