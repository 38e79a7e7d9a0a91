# Logic: the first learn held the LO off 10 ppm: the trim-4 reset word's doublets at ff, the trim step at ss

**Seen.** The logic of 58460c7 (the IP learning its own gain word; reset word 3863 at 1770 MHz
with range trim 4), logic bench lock-time mode from reset values: at 1800.6 MHz with the ff
parameters the loop raised lock at 29.0–29.5 µs but the LO was not shown within 10 ppm in 8000
cycles (freq10_us −1 at both start phases; the same channel at tt and ss, and 1776 and 1800.1 MHz
at every corner, 28.4–33.9 µs). With 30 000 cycles: within 10 ppm at 58.9 µs, learnt at 111 µs.

**Cause.** On a near-integer channel the first learn runs period doublets, and each doublet's
edge is off by the DTC's gain error over one period. The ff model's DTC at trim 4 has an LSB of
1.49 ps, so the word it needs exceeds 4095: the reset word's DTC covered 64 % of a period, and
each doublet moved fb by about 200 ps. The doublets come in bunches at the ends of the residue's
sweep (every 200 edges at 1800.6 MHz, in the loop's band), so the 128-edge means moved by more
than 10 ppm until the range trim had walked to 7 (each step a saturation of the word, at 3968
while split, a restart at 3839 and a walk). At ss the reset word was 25 % long: doublets of
140 ps, within 10 ppm at 29.6–32.8 µs.

**Fix.** The reset word is for the DTC's longest range: 2950 at 1770 MHz with range trim 7
(rtl/regs.sv, rtl/tt_logic.sv), within about 21 % of the models' words there at tt, ss and ff
(2878, 2423, 3714), and never on a range short of a period; the search then takes the trim to keep
(4 at tt, 2 at ss, 7 at ff with the present models), its prediction 0–5 % from the model's word
(the model's LSB is linear in the trim). And the doublets start only when the gain tap runs (tt_fb:
gain_en and off_done), so the band search and the loop's settling see none. Lock-time mode at 4beb123: 28.4–33.9 µs at 1776, 1800.1 and 1800.6 MHz,
phases 0 and 180°, tt, ss and ff, in 8000-cycle runs.

**Seen next.** The same mode at 4beb123 with 20 000-cycle runs (long enough for `learnt`): ss at
1776 MHz, lock_us 70.1 µs (flag at 29.0 µs); tt 1776 and 1800.1 MHz and ss 1800.1 MHz 28.4–32.8.

**Cause.** The range trim search moved the ss DTC from trim 7 to 2 in lock, at about 68 µs. With
the code's centre at 128, the delay of the centre code is 128 LSB, and the LSB went from 3.73 to
2.37 ps: fb stepped by about 170 ps, and the loop's settling from it was the last window off 10 ppm.
A near-integer channel did not show it: there the split already put the centre at gain / 32,
where the delay is T/2 at any trim.

**Fix.** The centre is gain / 32 on every channel (rtl/accum.sv: x = r · gain / 16), so a trim
step with the word right leaves fb where it was; a step of the word moves the mean delay by a
32nd of the step in codes. With it and the first learn's windows at a quarter (K = 16), lock-time
mode in 20 000-cycle runs at 1776, 1800.1 and 1800.6 MHz, phases 0 and 180°, tt, ss and ff:
28.4–33.9 µs, learnt at 45–117 µs (e572d4a). The benches that form the
accumulator's codes themselves (the logic bench's least-squares word, model/spur.py, model/noise.py,
the dtc bench's residue sweep) use 128 + (r − 1/2) g / 16 and must follow: with the old codes the
logic bench's reference for cases learn_eighth_1755 and _1815 at ss is 11 and 17 LSB off the
least-squares word over the codes the logic now sends (3132.3 against 3143.7, 3025.3 against
3042.5; the logic ends on 3142 and 3043).
