# Sign flop: trim reach short of the loop's static offset [DR-2]

**Seen.** The sign flop's trim (4 bits of binary varactors on its ref path, code 8 matched by a
dummy on the fb path) stepped 1.115 / 1.875 / 0.708 ps at tt / ss / ff and reached -8.9/+7.8,
-15.1/+13.0 and -5.7/+5.0 ps about its flip at code 8 (`signoff sim signoff/tanktune.toml saff
--corner C` at 03ba3f8). The loop's static offset over each corner's lock range, measured into
the drawn filter (doc/notes/offset-pump-vctrl.md), runs from +6.9 to -11.0 ps at tt, +4.1 to
-31.3 ps at ss and +8.3 to -6.6 ps at ff with the pump of da4da05 (+8.8 to -9.4, +6.8 to -27.2
and +9.7 to -6.2 ps with that of 30111ef): outside the reach at every corner, so for some channels
the sign would be one-sided in lock, the gain tap blind and lock never reported [DR-2, DR-11].

**Cause.** Unit varactor 0.42/0.25 um: about 1.1 ps a unit at tt, 16.7 ps over 16 codes, where
the loop's offset spreads over 18 ps at tt, 35 ps at ss and 15 ps at ff (the pump's offset falls
by 43-71 ps per volt of vctrl, doc/notes/offset-pump-vctrl.md).

**Fix** (landed together with the model bench's sign-flop deck widened to +-16 ps, see Open).
Unit varactor 0.42/0.5 um (twice the gate area), on both the trim bank and the fb-side
dummy, so code 8 stays the centre; the saff bench's bisection interval widened from +-20 to
+-40 ps (10 steps at code 8, 8 for each other code). Saff bench (`signoff sim
signoff/tanktune.toml saff --corner C`, this session's ngspice, branch offset-trim; the loop's
offset into the drawn filter with the pump and filter of 30111ef, doc/notes/offset-pump-vctrl.md):

| corner | step ps | reach ps | loop offset over lock range ps | resolve ps | ck-to-sign ps (10 / 0.5 ps) | power uW | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 2.146 | -17.2 / +15.0 | -9.4 .. +8.8 | 0.234 | 545 / 601 | 58.3 | 40.6 |
| ss | 3.333 | -27.3 / +22.7 | -27.2 .. +6.8 | 0.312 | 741 / 821 | 56.0 | 38.8 |
| ff | 1.438 | -11.6 / +10.0 | -6.2 .. +9.7 | 0.234 | 417 / 455 | 61.4 | 52.8 |

(CPU: user seconds of the whole `signoff sim`, about 4 times that with CI's ngspice; ff is over
the 40 s aim by a third.) The trim is monotonic at every corner. The step is now above
the architecture's 0.5 ps: with 4 bits and a fixed port, 35 ps at ss cannot be covered in
steps near 1 ps. The offset tap dithers the trim by one code, which moves only the flop's
threshold, not the loop's phase, and a 2.1 ps step stays under the DTC's 2.45 ps LSB.

**Open.**
- No margin left at the ends: ss at 1.148 V sits at -27.2 ps against a reach of -27.3 ps, ff at
  0.731 V at +9.7 against +10.0 ps (with the pump of da4da05 ss reached -31.3 ps, 4 ps beyond).
  With linear 40 ps edges (the saff bench's) in place of the detector deck's tanh edges, the
  detector reads +9.4 / -9.5 ps at tt, -28.1 ps at ss 1.148 V (0.8 ps beyond the reach) and
  +9.3 ps at ff 0.731 V (same scratch decks, 30111ef).
  The pump's up/down mismatch (1.6 %, of a 390 ps reset pulse) moves these by several ps under
  mismatch, not measured here. The pump's vctrl slope is the source to close (the cp leaf).
- The model bench's sign-flop deck (bench/model_saff.sp) reads trims 4 and 12 over a
  +-8 ps vernier: with the new step their flips lie at about -8.4 and +8.7 ps (tt) and +-13.5 ps
  (ss), so the model bench stops there ("not one clean 1-to-0 flip"); only ff still reads. With a
  scratch copy widened to +-16 ps (33 cycles, bench/model.py's saff_run reading 33 cycles) the
  model bench ran at tt, ss and ff: saff offset 0.0 ps, step 2.125 / 3.375 / 1.375 ps, pump
  offset 5.2 / 0.4 / 6.6 ps, lock_us 36.7 / 37.9 / 35.5 (every lock run locked), the deck
  10.9 CPU-s against 5.1; model/fit.py on the tt blocks.json and `python3 bench/logic.py --params`
  on its output: failures 0, unknown_outputs 0. The model's lock runs at ff gave the same times
  with the old trim's figures (step 0.75 ps): they do not tell the two trims apart, since the
  model's offset is the ideal-source figure (doc/notes/offset-pump-vctrl.md).
