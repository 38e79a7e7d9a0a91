# Logic: the calibrated gain word settled 0.3-0.6 % low at the calibration channel

**Seen.** `signoff sim signoff/tanktune.toml logic --corner tt` at 9198a22 (tt parameters refitted
at c3b93f8, detector gain into the drawn filter): failures = 1, case cal_integer. The word learnt
at the calibration channel (1770 MHz, fraction 3/4) settled at 3682-3683 against the DTC's
least-squares gain of 3695.0 over the codes that channel visits, and carried to 1800 MHz it read
3622 against 3633.4 (11 LSB, 0.31 %; the case allows 7, the DR-6 0.2 %). The same case on the
committed ss and ff parameter files: 3041 against 3060.6 (-19.6 LSB) and 3657 against 3661.7.

**Cause.** At fraction 3/4 the residues take four values (0, 1/4, 1/2, 3/4), so fb's error falls
in four classes, and the real-number loop is noiseless: each class's sign-flop decisions are
fixed for a given trim. The sign-sign gain tap balances the counts of 1s between the residue
halves, a median, not the halves' mean errors. An edge timing dump of the calibration at tt
(fb - ref per edge, by residue, word 3683, cycles 7000-8800) showed the class of residue 0
(code 13, where the DTC's INL bends) 1.3-1.5 ps later than the other three, which lay within
0.5 ps of each other; the tap counts that class's 1s but not how far it lies, so it settled where
the counts balance, 12 LSB from the mean's balance. The class of residue 1/2 (code 128 exactly,
no truncation toggling) sat on the trim's threshold. Neither the scaling to 1800 MHz (3683 x
14.75 / 15 = 3621.6, rounded right) nor the residue pairing was at fault; dropping the residue
classes near 1/2 from the tap moved the word to -6 (tt) and -23 LSB (ss), no fix.

**Fix.** While the logic calibrates (and only then: no lock is reported there), accum adds a
random LSB, d in {-1, 0} from a 15-bit LFSR, to the code after the truncation (rtl/accum.sv,
`dith`, set from the sequencer's cal_mode through tt_fb's new input, default 0). Each class then
spreads over two codes independently of its residue, so its share of 1s grows with its mean error
and the tap finds the mean. The calibration runs 8192 cycles in place of 6144 (rtl/seq.sv), so
that at ff, where the word first walks the range trim from 4 to 7, it has settled. Tried in
scratch before this: a shaped dither inside the truncation loop of 4 and 8 LSB (-3.4 and +14.6
LSB at tt: its wider spread left the word noisy), a dither of 4 LSB after the truncation (-4 to -9
LSB), a longer window in calibration (ff did not finish its trim walk); the one-LSB dither with
the longer calibration was the best at all three parameter files, presets -1 %, 0 and +1 %, and
two LFSR seeds (worst -5.6 LSB, ss).

**Result** (`python3 bench/logic.py --params model/params/tt_params_C.sv`, this commit):
cal_integer's word 3631 against 3633.4 (tt), 3057 against 3060.6 (ss), 3660 against 3661.7
(ff). tt: failures 0, unknown_outputs 0 (18.3 s wall, 17.3 s user). ss: failures 0. ff: failures
3, the same three as before the change (between_bands_gap012 and _gap088 not decidable on the ff
curves, write_while_locked's word at 4095 on range trim 6): cal_integer passes there.
The fault tests/faults/lms_gain_sign.patch on a scratch copy of this commit: failures 8.

**Open.** The margin at ss is thin: the scan above gave -1.6 to -5.6 LSB there, and with the
real-number pump's overlap charge removed (the double count of doc/notes/offset-pump-vctrl.md,
tried on a scratch edit of model/rn/pfdcp_rn.sv, not committed) the ss run of cal_integer reads
3053 against 3060.6 (-7.6 LSB, a miss; tt and ff unchanged in outcome). The calibration's word is
one sample of a sign-sign walk in a window of 256 cycles; averaging the word over its last windows
in calibration, or a longer window there, is the next step.
