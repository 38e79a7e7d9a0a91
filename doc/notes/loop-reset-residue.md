# loop: first fb edge after reset off the cancelled grid

**Seen.** In the behavioural loop (bench/loop_behav.py, 1776 MHz, open-loop
first-edge run) the first fb edge after reset came 281 ps late against the
grid of later edges: fb(1) - fb(0) = T_ref - 281 ps, while later intervals were
T_ref within 1 ps. The closed loop then started with a 470 ps error instead of
the intended 200 ps.

**Cause.** rtl/accum.sv reset the accumulator to 0 but the code to 128. Code
128 is the code of residue 1/2 (code = 128 + (r - 1/2) gain/8), so the first
divider edge was delayed by half an LO period (281 ps at 1776 MHz) more than
the residue 0 in the accumulator called for.

**Fix.** Reset the accumulator to 1/2 (16'h8000). Code 128 is then the code
of the reset residue at any gain word, and every fb edge from the first lies
on the grid (measured: the first intervals T_ref + 0.2, + 1.1, - 0.4 ps).
