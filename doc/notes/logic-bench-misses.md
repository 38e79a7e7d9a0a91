# Logic bench: cases still missed

Run: `python3 bench/logic.py` (Verilator 5.046, model/rn as in the tree, typical parameters),
session of 2026-12-22; failures = 3.

- **integer** (1800 MHz, N = 15): lock never raised. Probable cause, not yet shown: with no
  fraction the phase error has no dither, and the sign flop reads one sign through whole windows,
  so the both-signs condition [DR-11] fails while the offset tap cannot balance it. Fix open.
- **cycle_slip** (oscillator +2 % for 40 cycles): lock lost 184 ref cycles after the slip, not
  within one 64-cycle window. Cause open (the slip counter's threshold against the Gray count's
  sampling); fix open.
- **cal_cannot_succeed** (DTC LSB at 30 %): cal_fail not raised within 16000 ref cycles: the gain
  tap, one LSB a 256-cycle window, needs about 100 000 cycles to walk the word and every rtrim
  step to saturation. Fix open (a larger step while the word runs one way).
