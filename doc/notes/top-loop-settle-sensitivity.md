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
