# logic: accum's pipeline needs an fb edge in reset; the decks' reset has none

**Seen.** With the pipelined accumulator (rtl/accum.sv at 23f13ad) the transistor loop's wrapper
(bench/tt_fb_cosim.sv) in a session ngspice deck (clk, reset from 0.12 to 0.32 ns, the first fb
edge at 5 ns) gave wrong codes from the first edge (6 of 6 samples wrong; code X in Icarus).

**Cause.** The first edge's code needs r_1 x g_preset, formed in the cycle before it: the
pipeline's registers (no reset) are loaded on fb edges while rst_n is low. tt_logic gives four
such edges (its reset synchroniser), but the decks that run tt_fb or accum alone hold reset
before the first fb edge. A clock fb OR NOT rst_n inside the wrapper raced the presets' own
nonblocking updates in Icarus at the instant rst_n falls (5 of 6 wrong), and a 1 ps delay or a
second nonblocking stage inside the wrapper left d_cosim with no ports or hung it.

**Fix.** The decks make the edge with XSPICE gates: the logic's clock is (fb AND rst_n) OR NOT
rst_n, fb masked 1 ps after rst_n falls and the clock high 5 ps after, so one rising edge in the
reset whatever fb's level, and fb itself (2 ps later than before) once rst_n is high
(bench/loop_tr.sp, bench/loop_settle.sp, bench/power.sp, bench/loop_behav.py's deck,
tests/cases/accum_cosim.sp). A first form, fb OR NOT rst_n, gave no edge where fb was high at the
reset: the power bench's deck (bench/power.sp) then read every code bit at vdd/2 (unknown) and
stopped ("phase C: DTC step not positive"). With the gates, tests/cases/accum_cosim.sp reads
accum_errors 0 (session ngspice at 23f13ad's rtl), and so does a session deck of
tt_fb_cosim.vvp on the same stimulus.
