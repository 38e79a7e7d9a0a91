# Logic: the gain word relearnt on a quarter fraction settled 0.36 % high

**Seen.** `python3 bench/logic.py` on the tt parameters refitted at da830ea (pump up switches
10 um, oscillator tail filter): failures 1, case write_while_locked. The word learnt at 1776 MHz
(3676) was carried to 1830 MHz as T_LO (3676 x 1776 / 1830 = 3567.5, against the DTC's
least-squares gain there of 3571.3: the carry was right), and the gain tap, learning on at 1830
MHz, walked it to 3584 within 2000 cycles and held it there (12.7 LSB, 0.36 %; the case allows
7, the DR-6 budget of 0.2 %). The same channel run alone from the 1770 MHz preset settled at
3584 too.

**Cause.** The one of logic-cal-integer, on a channel: 1830 MHz is N = 15.25, fraction 1/4, so
the residues take four values and the noiseless real-number loop makes each class's sign-flop
decisions fixed; the sign-sign tap then balances the counts of 1s (a median), not the classes'
mean errors. The calibration dither of c4fee54 ran only while the logic calibrated at 1770 MHz,
so the channel learnt without it. Neither the calibrated word, nor its scaling, nor the dither
at the moment the word is taken was at fault (the word taken at 1776 MHz, five classes, read 3676
against 3673.0).

**Fix.** The dither runs wherever the gain tap learns: tt_logic sets accum's `dith` from
`!freeze` (the calibration channel and any channel 0.05 or more from an integer), no longer from
cal_mode alone. No cycles are added: the calibration stays 8192 cycles and lock_us does not move
(`python3 bench/logic.py --lock-time` at 1750, 1795, 1840 MHz, 0 and 180 degrees: tt 30.6-36.6
us, ss 31.6-36.2 us, ff 30.6-35.7 us; before, tt 1795 MHz 0 degrees read the same 36.558 us).
Cost: 0.5 LSB (1.2 ps) rms of white timing error on fb in lock on every learning channel. As a
reference-input phase noise that is -141.5 dBc/Hz at 120 MHz, 8.5 dB above the architecture's
reference floor of -150 dBc/Hz, whose share the model bench gives as 0.147 ps at tt: an estimate
of about 0.4 ps rms of LO jitter, in quadrature (tt 1.17 to about 1.23 ps, ss 1.58 to about 1.62
ps, against 2.5). The noise budget (model/noise.py) does not carry this term yet.

The bench's range-trim preset was 4 at every parameter file while its gain preset is the word
of the fitted LSB, which the ff file fits at trim 7: at ff the bench started every case about
60 % off and the LMS walked the range trim up for 8000 cycles or more (write_while_locked at ff
ended mid-walk, 3583 against 3602.3). bench/logic.py now presets the fit's trim (DTC_RTRIM_FIT),
one preset with the word; tt and ss fit at 4 and are unchanged.

Tried, in scratch, and not kept: a dither shaped by (1 - z^-1) inside the code (write_while_
locked 3580, cal_integer 3640 against 3633.4: worse); a random step of the sign flop's trim in
place of the code dither (3583). Both leave the loop's phase still: the unshaped LSB works by
moving the loop's phase a fraction of an LSB from edge to edge, which the flop then sees on every
class, and that movement is the jitter it costs.

**Result** (`python3 bench/logic.py --params model/params/tt_params_{tt,ss,ff}.sv`, this
commit): tt failures 0, unknown_outputs 0 (22.6 s wall, 20.7 s user): write_while_locked 3568
against 3571.3, cal_integer 3631 against 3633.4. ss failures 0 (3003 against 3006.1; 3062
against 3060.6). ff failures 3 (before: 4): between_bands_gap012 and _gap088 not decidable on the
ff curves (|dev| 0.28 and 2.08 counts), drift_past_rail's vctrl 1414 mV against 1340 (both as
before); write_while_locked passes there (3602 against 3602.3). The fault
tests/faults/lms_gain_sign.patch on a scratch copy of this commit: failures 8.

**Open.** A scan of channels learnt from the 1770 MHz preset at -1 % and +1 % (16000 cycles,
scratch runs of the bench's case form, expect_gain_near 7): tt 1830 MHz -2.3 LSB, 1780 MHz +5.4
and +6.4, 1815 MHz (fraction 1/8) +7.3 (both presets) and 1755 MHz (5/8) +9.0 and +10.0: misses
of 0.2-0.27 %; ss every one of these within 4 LSB. A trace of 1755 MHz at tt shows the word
creeping up to 3730 over 16000 cycles against 3722.0 (the least-squares and the halves' means
give the same gain), so it is a slower bias of the tap on eight classes, not its walk's noise.
No case holds these channels yet.

The calibration itself over presets (case cal_integer with gain_preset_pct -1, 0, +1, scratch
runs at this commit): tt -2.4 LSB at all three; ss +1.4, -1.6, +1.4 (the thin ss margin of
logic-cal-integer is gone); ff -4.7, -7.7, -5.7: a miss at ff with the preset exact. A trace of
the ff calibration (1770 MHz, every 250 cycles) shows the word wandering 3709-3733 in the last
half of the 8192 cycles and taken at 3717 against 3723.8; the mean of its last 16 samples, about
3720, would read about -3.7 LSB at 1800 MHz. The word's average over the last windows is the next
step there; holding the gear at the base step once the walk has reversed at it (tried in scratch)
changed none of these figures.

**Running mean (the next commit).** lms keeps a running mean of the word (a quarter of the way to
the word at each window where the tap acts, 1/16 LSB) and puts it in place of the word when the
tap stops, so the word captured at PRESET and carried on is the mean of about the last four
windows. A block mean of 16 windows was tried first and read 3647 at tt (+13.6): the last full
block was the walk's. With the running mean, cal_integer over presets -1, 0, +1 %: tt -1.4 LSB at
each; ss +3.4, -0.6, +3.4; ff -4.7, -5.7, -1.7 (from -4.7, -7.7, -5.7). Bench at that commit:
tt failures 0, unknown_outputs 0 (24.4 s wall, 23.0 s user; write_while_locked 3568, cal_integer
3632); ss 0; ff 3 (the same three); the fault tests/faults/lms_gain_sign.patch on a scratch copy:
failures 8; lock_us at tt 1795 and 1840 MHz, 0 degrees: 36.558 and 32.017 us, unchanged (the
lock-time run passes no PRESET after LMS). The eight-class channels above are untouched by it
(the word is learnt there, not carried).

**The dither inside the truncation (the commit after).** The eight-class bias above was the
truncation's: the whole LSB was added after the truncation, so the kept error e, and with it each
class's e_{n-1} - e_n, still repeated with the residue, and the tap balanced that pattern between
the residue halves too. accum now adds u, uniform in [0, 1) LSB (eight LFSR bits, the LFSR stepped
eight times an edge), inside the truncation: v = x + e + u, code = floor(v), e = v - code. u
reaches the DTC unshaped, 0.29 LSB (0.7 ps) rms against the whole LSB's 0.5: as reference-input
noise -146.3 dBc/Hz, 3.7 dB above the floor, about 0.23 ps rms of LO jitter in quadrature (an
estimate, as above; the noise budget does not carry it yet). Scratch runs of the case form from
the 1770 MHz preset at -1 and +1 % (16000 cycles), LSB from the least-squares gain:

| channel (fraction) | tt | ss | ff |
|---|---|---|---|
| 1755 MHz (5/8) | +4.0, +6.0 | -1.3, -2.3 | +0.6, +0.6 |
| 1815 MHz (1/8) | +6.3, +4.3 | -1.3, -1.3 | -0.4, -0.4 |
| 1830 MHz (1/4) | -4.3, -4.3 | -3.1, -3.1 | -0.3, -0.3 |
| 1780 MHz (1/3) | +2.4, +3.4 | +1.0, +1.0 | +4.8, +3.8 |
| cal_integer, presets -1, 0, +1 % | -0.4, -0.4, +0.6 | +0.4, +4.4, +4.4 | +0.3, -2.7, +1.3 |

Every one within 7; the thinnest, +6.3 at 1815 MHz and +6.0 at 1755 MHz (tt). Cases
learn_eighth_1755 and learn_eighth_1815 hold the two eight-class channels (preset +1 %).
Bench at that commit: `signoff sim signoff/tanktune.toml logic --corner tt`: failures 0,
unknown_outputs 0 (22.9 s wall, 21.9 s user; cal_integer 3634, write_while_locked 3568,
learn_eighth_1755 3728, learn_eighth_1815 3604). ss failures 0; ff 3 (the same three). The fault
tests/faults/lms_gain_sign.patch on a scratch copy: failures 8.

lock_us unchanged at tt and ff (1750 and 1840 MHz, 0 and 180 degrees: tt 30.6-32.0 us, ff 31.1-35.7 us, as before).
