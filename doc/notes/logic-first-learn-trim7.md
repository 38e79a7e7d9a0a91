# Logic: the first learn from the trim-4 reset word held a near-integer channel off 10 ppm at ff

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
gain_en and off_done), so the band search and the loop's settling see none. Lock-time mode on the
fixed tree: 28.4–33.9 µs at 1776, 1800.1 and 1800.6 MHz, phases 0 and 180°, tt, ss and ff; the
reset cases' words within 0.21 % and learnt at 58–117 µs (logic bench).
