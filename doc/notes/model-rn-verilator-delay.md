# model/rn: Verilator rounded real delays to whole nanoseconds

Seen: the open-loop self-check (`make -C model/rn check`) passed under Icarus (divider ratio
15.999991 for 16) but failed every case under Verilator 5.046 (`--binary --timing`), ratios
13.93–16.07, with the reference edge printed at 4.000 ns instead of 4.167 ns.

Cause: with `timescale 1ns/1fs`, the Verilator build rounded each `#(real)` delay to the time
unit (1 ns), not to the precision; Icarus rounds to the precision (1 fs).

Fix: the model files use `timescale 1fs/1fs` and count their delays and `$realtime` in fs
(finer than the interfaces' 1ns/1fs, as they allow); a bench in 1ns/1fs instantiates them
unchanged. Both simulators then give the same ratios and frequencies.
