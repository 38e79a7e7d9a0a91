# Model: fractional spur -36 dBc at ss

**Seen.** `signoff sim signoff/tanktune.toml model --corner ss` (f74e650): frac_spur_dbc -36.31 at
1799.9 MHz (100.7 kHz offset, in band), against -42 dBc; tt -44.16, ff -45.50 (model estimates).
The DTC fit at ss leaves 0.72 ps rms (0.06-0.13 ps at ff and tt), residues of -1.6 to +1.3 ps that
no bit-weight superposition explains, and an INL of 18 ps peak to peak (6.3 at tt).

**Cause.** The delays of bench/model_dtc.sp depend on the code before them at ss: the code changes
2.5 ns after the input edge and the DTC reads it while its input is low (4.57 ns), which at ss is
short of the settling it needs (design review DR-16; doc/notes/dtc-code-settling.md). The fitted
table then carries the settling error as INL, and the spur follows.

**Fix (open).** DR-16's repair in the DTC or the counter's short pulse (track dtc); the bench keeps
the loop's timing and is rerun.
