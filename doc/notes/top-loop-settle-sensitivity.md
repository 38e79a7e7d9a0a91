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
verdict no longer changes with the folder. (Left open then: a settling run and a verdict that a
microvolt or a rounding does not move; done below.)

**Seen at ff in the CI-form run of 3080309** (a clean clone, `.ci/run`, this machine's ngspice,
the transistor loop's logic delay at the block contract's 1.5 ns since 1ecfb46). Row loop_lock at
ff read 0: ff, 1776 MHz, band 10, rtrim 6, word 4035, preset 1.048336 V; the ten transistor cycles
count_ok 1, sign_ok 1 (error 58.6 -> 21.2 ps), but the settling run read drift 2.58 ps (bound 2 ps)
with phase_err 0.98 ps, rms 1.72, pp 7.81, settle_ns 417, step_agree_pct 15.1; settling run 371
CPU s, whole bench about 930. tt (drift 1.09 ps) and ss (0.38 ps) locked.

**Tail or noise: noise.** The settling run of each corner rerun on that run's own header and
netlist with its presets, the step moved to 4.4 us (`bench/loop_settle.py ... --t-step-us 4.4
--tstop-us 5.0` at 4f6a417, this machine's ngspice, one thread) repeats the CI run's first 240
cycles to 0.0000 ps at all three corners and goes on 2.4 us further. At ff the error overshoots to
about +2.9 ps (20-cycle means) at 0.75-1.1 us and is back by 1.5 us: that is the slow tail of the
filter's zero (R1 C1 229 ns at ff). From 1.5 to 4.4 us its 20-cycle means wander between 0.2 and
2.6 ps with no trend. The 32 cycles before the CI run's step held a +2 ps shift in their last 15
cycles, when the fractional pattern changed, and read 2.46 ps with the mean period-5 pattern taken
out: neither the filter's tail nor the pattern's fixed part makes the 2.58 ps. It is the slope
estimate's noise, made by the fractional pattern's slow change. At 1776 MHz (frac 52429/65536,
period 5) the residue of each class rises by 1/65536 every 5 cycles, so the code r gain/16 rises
by about 0.004 code. Over some hundred cycles, the first-order truncation of rtl/accum.sv gives a
class another code, and the pattern of e_k changes: its 60-cycle class means moved by up to
1.4 ps at ss. A preset 2 uV higher (1.048338 V, the same files) moved single cycles by up to
5.9 ps (1.2 ps rms after 1 us): a new draw of the same pattern, in which the 32 cycles before
2.0 us read 2.80 ps. tt wanders as ff does (20-cycle means 1.8-3.8 ps). ss still creeps: -17.4 ps
at 0.8 us, -12.2 at 2.4 us, -11.1 at 4.3 us, about 0.7 ps a us after 2.4 us.

Drift figures of those runs over every window that ends in the range named, with lockcheck's bound
of 2 ps across the window. Each cell gives the mean, standard deviation, largest value and the
share of windows that read 2 ps or more.

| window | ends | tt | ss | ff |
|---|---|---|---|---|
| 32 cycles | 2.0-4.4 us | 0.84, 0.66, 3.14, 5 % | 0.58, 0.51, 2.32, 3 % | 1.08, 0.80, 3.38, 14 % |
| 120 cycles | 2.0-4.4 us | 0.88, 0.66, 2.39, 8 % | 0.82, 0.83, 3.39, 13 % | 0.75, 0.44, 1.83, 0 % |
| 120 cycles | 3.6-4.4 us | 0.64, 0.51, 1.85, 0 % | 0.51, 0.32, 1.32, 0 % | 0.90, 0.44, 1.50, 0 % |

Over 32 cycles the figure is a draw: ff failed in one window of seven. Over 120 cycles that start
before about 2.4 us, the ss creep and the tt shift near 2.6 us still fail it. Over 120 cycles that
start at 2.6 us or later, the largest figure at any corner is 1.85 ps.

**Fix** (c97066c). bench/loop_settle.py now steps at 4.0 us and ends at 4.6 us. It judges lock
over the 120 reference cycles (1 us, 3.0-4.0 us) before the step, with lockcheck's own bounds:
|e| < 30 ps on every cycle, 2 ps of drift across the whole window (a slope bound 3.8 times
stricter than over 32 cycles), no slip, vctrl inside 0.3-1.5 V. 120 cycles are a whole number of
periods for any fraction of denominator 2, 3, 4, 5, 6 or 8. bench/lockcheck.py's `analyse` takes
the window and refuses one under its 32 cycles. Its other callers (the behavioural loop, the full
transistor run) still judge 32 cycles. step_agree_pct works as before. e0 is now the mean over the
120 cycles. The window does not sit past every wander: the tt shift near 2.6 us, the ss creep of
about 0.7 ps a microsecond. No bound was eased to pass.

**Runs with the fix** (`signoff sim signoff/tanktune.toml loop --corner C` at c97066c, this
machine's ngspice, LOOP_JOBS 2 at ff and 1 at tt and ss; the transistor cycles match the CI run's
figures exactly):

| corner | locked | drift (ps) | e0 (ps) | rms / pp (ps) | settle (ns) | step_agree_pct | settling run CPU s | bench CPU s |
|---|---|---|---|---|---|---|---|---|
| ff | 1 | 1.05 | +1.61 | 1.74 / 8.33 | 417 | 18.11 | 554 | 972 (900 s wall) |
| tt | 1 | 1.60 | +3.04 | 2.08 / 8.76 | 417 | 14.56 | 529 | 822 (839 s wall) |
| ss | 1 | 0.00 | -11.88 | 3.84 / 13.86 | 600 | 16.39 | 473 | 809 (826 s wall) |

On the CI run's ff files with the preset 2 uV higher (1.048338 V), the new form read locked 1,
drift 0.50 ps, e0 +1.38 ps, step_agree_pct 17.43. At tt with 2 uV more (0.802614 V) it read
locked 1, drift 0.11 ps, e0 +3.27 ps, step_agree_pct 14.06. Single cycles there differ by up to
6.0 ps from the run at 0.802612 V.

**Cost.** The closed run is 2.0 us longer, at 90-104 CPU s a simulated us. The settling run
costs 172 (tt), 143 (ss) and 184 (ff) CPU s more than in the CI run: 529, 473 and 554 against
357, 330 and 371. That is inside the 250 s a corner allowed.

**Left.**
- At tt the drift reads 1.60 ps, 0.4 ps under the bound; the same run 2 uV higher reads 0.11 ps.
  Windows of 120 cycles ending at 3.6-4.4 us read 0.64 ps on average, with a standard deviation
  of 0.51 ps and a largest value of 1.85 ps. In that window the loop's mean error falls by about
  1 ps (20-cycle means 3.6 to 2.5 ps). The verdict is now a test of about 2.7 sigma at tt, against
  about 1.1 sigma (ff) over 32 cycles; it is not beyond every draw.
- A 180-cycle window before a step at 4.4 us (5.0 us in all, about 40 CPU s more than the fix)
  halves the scatter. Over windows ending at 4.1-4.4 us it reads 0.2 ps standard deviation and
  1.27 ps at most at any corner, and 0.73, 0.94 and 0.32 ps at the step (tt, ss, ff, the runs
  stepped at 4.4 us above). It was not taken: that step lands the ss phase-step comparison at
  19.79 %, 0.2 % under the row's 20 %.
- step_agree_pct depends on where the step lands. With the step at 4.0 us it reads 14.56, 16.39
  and 18.11 % (tt, ss, ff); with it at 4.4 us 13.45, 19.79 and 17.62 %; with it at 2.0 us (the CI
  run) 10.81, 13.84 and 15.1 %. The figure is the largest difference over 70 cycles, and e_k
  carries the fractional pattern (8-14 ps peak to peak, ss the largest), so the step's place in
  that pattern moves it by several percent. The row step_agreement at ff now has 1.9 % of margin.
  Not changed here.
