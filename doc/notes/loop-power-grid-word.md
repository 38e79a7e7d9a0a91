# power bench: the reference placed on an fb edge that still carried the old gain word

**Seen.** CI-form run of 9a0f348, and `signoff sim signoff/tanktune.toml power --corner tt` on
9a0f348 (session ngspice): "not in lock over the window (14.793 mW): phase error up to 53.3 ps
(bound 30); mean vctrl 0.8193 V against vl 0.8449 V". The errors over the window were -53.2,
-53.3, -48.9, ... -5.3 ps: the loop pulling in from a start 38 ps off the intended -15 ps lag,
with vctrl falling 25 mV on the way. The DTC step measured in the run was 3.030 ps at range trim 4
(codes 23-208, linear within 0.1 %), gain word 2973, against the deck's starting word gain0 3707
(16 T_LO / 2.43 ps, the first DTC's step). Before issue 21 the DTC's step at trim 4 was about
2.43 ps, so the measured word equalled gain0 and nothing moved.

**Cause.** rtl/accum.sv forms the product for an edge one edge ahead ("Pipeline"): the code that
reaches the DTC at fb edge n was formed at edge n - 2 from the word held then. The deck sets the
measured word at the end of phase C and took the grid from the last fb edge of phase D, the
second fb edge after the change, whose code was still the old word's. That edge lay
r (3707 - 2973) / 16 x 3.03 ps, r x 139 ps, later than the new word's grid (r the residue), and the
reference, placed 15 ps after it plus one period, lagged the next fb edge by 53 ps instead of 15.
The new DTC of issue 21 (3:1 range trim, bias on n+ diffusion) only exposed it: any word change
does it.

**Fix.** bench/power.sp's phase D runs to three reference periods after the word is set (and at
least its former 10 ns) and takes the grid from the third fb edge after the change, the first
whose code the new word formed. `signoff sim signoff/tanktune.toml power --corner tt` on 9a0f348
with this deck (session ngspice, the logic from the routed block of 9a0f348's rtl): in lock, errors
-7.5 to +12.5 ps over the window, mean vctrl 0.8443 V against vl 0.8449 V; ip_mw 28.82 (analog
14.79, logic 14.03); the run grows from 157 to 173 ns of simulated time.
