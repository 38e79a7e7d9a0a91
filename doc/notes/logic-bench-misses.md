# Logic bench: the three missed cases, their causes and fixes

First seen: `signoff sim signoff/tanktune.toml logic --corner tt` at 9edd538, failures = 3 of 11
(integer, cycle_slip, cal_cannot_succeed). All three met after the fixes below: the same command on
the logic branch (parent 686aec0), failures = 0, unknown_outputs = 0, 16.7 s wall, 15.4 s CPU.

- **integer** (1800 MHz, N = 15): lock never raised.
  Cause, two parts. (1) The sign flop's model (saff_rn) measured ref's lead only from the last
  ref edge before fb, so a negative offset (trim below 8) could never read 1 when fb led ref: the
  offset tap ran trim to 0 in every case (trim 0 in all eleven runs at 9edd538) and, on an integer
  channel, where the pump's 1 % mismatch leaves fb about 1.5 ps early and nothing dithers the
  error, the flop gave 0 for ever. (2) Even with the flop right, the offset tap stopped at
  off_done: with no dither the flop then gives one sign for ever, and the lock detector's
  both-signs condition [DR-11] fails every window.
  Fix: saff_rn waits |offset| after fb for a ref edge when the offset is negative (trims now
  settle at 5-7); the offset tap keeps tracking after off_done over 16-cycle windows (tanktune
  logic, lms), so the trim toggles across a static error within its range and the flop gives both
  signs in each 64-cycle window; an error outside the trim range still gives one sign.
- **cycle_slip** (oscillator +2 % for 40 cycles, 0.8 of a cycle of phase): lock lost 184 ref
  cycles after the event, not within a window. Cause: lockdet judged the 1 ns condition only at
  a window's end and `pe_ok` was tied to 1; the count condition alone passes the excursion.
  Fix: `pe_ok` has a source (two flops and the 1 ns delay lines, tanktune logic, "pe_ok") and
  lockdet clears lock in the first ref cycle whose error passes 1 ns: lost 11 cycles after the
  event (cycle 6011), relocked at 6504.
- **cal_cannot_succeed** (DTC LSB at 30 %): cal_fail not raised within 16 000 cycles. Cause: one
  LSB a 256-cycle window needed about 100 000 cycles to walk the word to saturation at each of
  the four range trims, and each rtrim step restarted the word at 3072, 1000 LSB from the end.
  Fix: the gain tap's step doubles after three windows the same way and halves at each reversal
  (gear shift, base step unchanged: 1 LSB, 0.026 %), kept across a restart, and a range step up
  restarts the word at 3839, just above the gain's place at the next trim. cal_fail now comes at
  rtrim 7 within the case's 16 000 cycles (133 us); the case length is unchanged.
  A first try reset the step to its base at a reversal: the mid-fraction word then cycled
  3685-3750 around 3714 (overshoot of a doubled step); halving at a reversal settles it at
  3714 +- 2.
