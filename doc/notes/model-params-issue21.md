# Model: the parameter files after issue 21, and the logic bench's misses on them

**Seen.** The committed parameter files (model/blocks/*.json, model/params/tt_params_*.sv) were
fitted from the model bench at 1f090f0, before the bias on n+ diffusion (17.3-24.0 uA over every
pairing) was merged. The model bench at 2cdb292 (`signoff sim signoff/tanktune.toml model --corner
tt / ss / ff`, session ngspice) measures a different DTC at ss and ff:

| | tt | ss | ff |
|---|---|---|---|
| DTC full scale at trim 7, 1f090f0 -> 2cdb292 (ps) | 1434 -> 1456 | 1700 -> 1930 | 1133 -> 1025 |
| the rule's range trim | 3 -> 3 | 1 -> 0 | 4 -> 5 |
| DTC ready after the bias (us) | 2.55 -> 2.62 | 2.27 -> 2.64 | 20.5 -> 2.34 |
| word at 1770 MHz, trim 7 (the reset word is 1656) | 1581 | 1196 | 2244 |

Refitted from those runs, the logic bench (`python3 bench/logic.py`, the tree of ec803ef) reads
failures 11, tt 0 / ss 9 / ff 2, against 2 on the files of 1f090f0 (ff's between_bands_gap012 and
_gap088, listed; cal_integer with ss, the third listed miss, passes on both):

| case, ss file | read | cause |
|---|---|---|
| cal_cannot_succeed, calfail_from_reset, calfail_near_integer, calfail_w1c | cal_fail 0 (and the words that follow from it) | the cases scale the DTC to 30 % to make calibration fail; at ss trim 7 now spans 0.3 x 1930 = 579 ps, more than an LO period at 1776 MHz (563 ps), so the word fits (3972 at trim 7) and nothing fails |
| ready_tied | retries 0, lpf.vctrl_range never fired | the case expects the first close, before the analog IP is ready, to miss lock; on the ss file it locks at once (band 6, vctrl 474 mV) |
| learn_eighth_1755 | word 3716 against 3728.8 (7 LSB allowed) | the LMS's word at trim 0, fraction 5/8: 0.34 % low |
| write_while_locked | word 3565 against 3573.7 (7 LSB allowed) | the word after the write to 1830 MHz, trim 0: 0.24 % low |

**Cause.** The parameter files follow the circuits; the cases' premises (30 % of the DTC fails to
reach a period; a close before ready misses lock) and the LMS's accuracy at ss's new trim 0 were
sized on the former ss DTC. The reset word 1656 is now 39 % over the ss model's word at trim 7
(the logic's document allows for about 23 %).

**Fix.** The parameter files are regenerated (ec803ef, model/take_blocks.py and model/fit.py from
the runs above) and doc/logic.md's reset table follows them. The cases (tests/cases/logic/) and
the logic (rtl/) are not this track's: the seven ss cases stay open for their owners, with the
figures above.
