# Model: fractional spur -37 dBc at ss (met at f560700)

**Seen.** `signoff sim signoff/tanktune.toml model --corner ss`: frac_spur_dbc -36.31 (c5fab80) and
-36.98 (5e066c9) at 1799.9 and 1800.1 MHz (100.7 kHz offset, inside the loop's bandwidth), against
-42 dBc; tt -44.63, ff -45.92 at 5e066c9 (model estimates, model/spur.py).

**Cause.** The DTC's delay against its code bends at ss: the 19 measured delays of
bench/model_dtc.sp stand off their least-squares line by +5.1 ps at code 0, -7.7 ps at 64 and +5.7 ps
at 255 (tt: +1.3, -2.0, +1.8), most of it in the first 16 codes, whose step is about 2.3 ps against
2.83 ps on average: the ramp's start. The fitted table (bits' weights and a cubic) carries an INL of
17 ps peak to peak at ss (4.5 at tt); its first harmonic over a residue sweep survives the LMS's
gain and offset and falls in band on the near-integer channels. The fit also leaves 0.65 ps rms at
ss (0.13 at tt) that bit superposition does not explain: the code before each conversion, at the
loop's timing, is a suspect (design review DR-16; doc/notes/dtc-code-settling.md).

**Fix (dtc leaf, 103478b and 72683f0: the threshold inverter's trip lowered, the INL bow halved).**
At f560700 the model bench reads INL 3.5 ps peak to peak at ss, fit rms 0.07 ps, and frac_spur_dbc
-52.22 (tt), -49.18 (ss), -51.61 (ff): the row is met at every corner.
