# Logic: band-search decisions over 64-cycle windows leave the pair two bands off

**Seen.** With the first three successive-approximation decisions over 64, 64 and 128 reference
cycles (the design review's DR-22 proposal; 512 cycles less than 256, 256, 256), the lock-time
mode of the logic bench (`python3 bench/logic.py --lock-time`, from reset values, 8000 cycles)
over nine channels (the five between-bands cases' channels from each parameter file, 1750, 1776,
1800.1 and 1840 MHz) at start phases 0, 90, 180 and 270 deg gave a pair step in 16 of 36 runs at
tt (7 of 36 with 256-cycle windows), 12 at ss and 16 at ff, two steps in five runs at tt, and a
worst lock time of 36.84 us at tt against 36.57 us before: the 512 cycles saved came back as
544-cycle pair steps.

**Cause.** A window of W cycles reads the floor or the ceiling of the true fb-edge count, so a
decision errs only when its trial band is slow by less than one count, 1/W of the frequency,
and then keeps the bit: the pair ends slow by up to 1/W. At W = 64 that is 56 MHz at the
oscillator, two to three band steps of 18-34 MHz; at 128, 28 MHz (one, two below a 28 MHz step);
at 256, 14 MHz. Each band of error costs one pair step of 544 cycles.

**Fix.** Windows of 128, 128 and 256 (rtl/band_search.sv, parameters W3, W2, W1): 256 cycles
(2.1 us) less than before, at most one pair step in every run of the same sweep (10 of 36 runs at
tt, 4 at ss, 2 at ff), lock time 28.29-34.43 us at tt, 28.43-34.04 at ss, 27.92-33.36 at ff
(settled runs; the near-integer channels at ss and ff do not settle within 10 ppm on the reset
word until the logic learns its word, DR-20), against 30.42-36.57, 30.56-36.17 and 30.11-35.67
with 256-cycle windows. The search is 2848 cycles (23.7 us) plus 544 a pair step; the rest of
its length is the pair's two 512-cycle counts and the band gain's two, which set the nearer-band
decision and the pump code's 12 % step and are not shortened (doc/logic.md, Lock time).
