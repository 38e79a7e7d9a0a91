# Top: the settling run's lock verdict at tt turns on a 2 uV change of its preset

**Seen.** `make loop CORNER=tt` (signoff sim loop at tt, 1776 MHz) after pll_top gained the
preset level select and the delay lines (at 5300119 on 9198a22, before the pump of 13949cd and
the oscillator of 07bf213; landed as 7be7c3c): locked = 0, with count_ok = 1,
sign_ok = 1 (ten transistor cycles: error 59.84 -> 30.76 ps) and the settling run at
phase_err -1.05 ps, rms 1.95 ps, pp 8.43 ps, drift 2.42 ps (lockcheck's drift bound 2 ps);
631.7 s user. The same bench on main as it stood (ad4d8e1, exported to a scratch folder): locked = 1,
error 59.80 -> 30.69 ps, settling run -0.91 ps, rms 1.67 ps, pp 6.17 ps, drift 0.41 ps; 607.2 s
user.

**Cause.** The settling run (bench/loop_settle.sp) holds no block that changed: its decks are the
same files, and its only input that moved is the lock voltage the ten-cycle grid run hands it,
0.781038 V against 0.781040 V (and the oscillator fit centred on it, moved by about 1e-6). A
2 uV change of the preset moves the last 32 cycles' drift from 0.41 to 2.42 ps: the verdict sits
on the edge of the drift bound at tt, not on the circuit.

**Open.** For the loop bench (not changed here; its lock rule stays as it is): a settling run
whose verdict does not flip with microvolts of preset (for example a longer run so the window
sits further past settling, settle_ns 375-417 ns of 2.6 us). The ten transistor cycles on
pll_top as now wired agree with main's to 0.07 ps.

**Seen again, at ff on the extracted core.** The settling run at ff (1776 MHz, band 10) read drift
0.26 ps, rms 1.38 ps, locked 1 in `signoff run signoff/tanktune.toml` at fe766df, and drift 3.82
ps, rms 1.84 ps, locked 0 in the CI-form run of e020f97, whose extracted core held the same
devices and capacitors as the first but listed in another order (Magic writes them in hash-table
order, which moves from folder to folder); the oscillator fit moved from 58.86 to 58.84 MHz/V.
The last ten cycles before the step sat about 2.5 ps higher in the second run. The drift figure
is the least-squares slope of e_k over 32 cycles times 31: against 1.4-1.8 ps rms of fractional
pattern its own noise is about 1 ps, so a 2 ps bound is about a two-sigma test on a settled loop.
Over longer windows of the same runs (96 cycles) ff reads 0.21 and 0.02 ps, but ss reads 2.0 ps
in both: at ss the loop still creeps in the run's last microsecond (the lock transient at tt shows
vctrl rising 20 mV over its last 1.3 us at a steady phase).

**Done.** `make layout` writes the extraction in one order on every machine (5829e26), so a
verdict no longer changes with the folder. **Open**, as before: a settling run and a verdict
that a microvolt or a rounding does not move (a longer run, so that the window sits past the slow
tail, judged over more cycles).
