# Logic: band search left the pair one band off

**Seen.** After the search became four SAR decisions and the pair around the target
(logic branch, before ec28cc2), 1776 MHz chose band 8 at tt although band 7 is nearer (7.5 against
13.3 MHz at 0.9 V); the pair measured last was 8, 9, both slow (dev −2, −5 over 512).

**Cause.** The first decision counts 256 cycles: ±1 count is 14 MHz at the oscillator against a
band step of 18–22 MHz. Trial band 8, 13 MHz slow (−0.96 count expected), read dev 0 at its start
phase and kept the bit (tie to the larger code), so every later trial was slower than the target
and the search ended on the pair 8, 9. The final comparison of the pair cannot undo an early
decision (the design review, DR-1).

**Fix.** When both codes of the pair read slow (or both fast) over 512 cycles, the pair steps one
band towards the target and the new code is measured, at most twice (rtl/band_search.sv). 1776 MHz
now chooses band 7 (dev +1, −2). Cost: 544 ref cycles (4.5 µs) where a step is taken; the lock time
is 38.0 µs there at tt with the committed parameters (doc/logic.md, Lock time).
