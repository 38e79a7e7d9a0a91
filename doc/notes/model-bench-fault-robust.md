# Model bench: a pump fault stopped the bench instead of failing its rows

**Seen.** In the CI-form run of 3080309 (clean clone, `.ci/run`) the fault `cp_rref_short` (the
pump's reference resistor at a quarter of its length, Icp about four times too high) was not
caught: the model bench printed `bw_max_mhz` 6.04 / 5.09 / 6.52 MHz at tt / ss / ff against the
row's 3.0, but exited 1 at tt and ff, so signoff took no value there ("2 of 3 runs gave no value").
Three causes, each a path the bench took only with the fault:

- (a) tt: the spur runs ended on range trims 4, 5 and 7 (the DTC deck's rule gave 4). The bench
  swept the DTC again only when every run ended on one common trim; with several it made no
  sweep, and each run off trim 4 failed "no spur made".
- (b) tt: four spur runs ended with learnt 0 after their 24000 cycles, each a FAIL by design.
- (c) ff: the lock run at 1838.749 MHz, 180 deg stopped in Verilator's binary with "Missed a time
  slot?" (bench/logic.py then printed no RESULT line).

**Cause of (c).** `model/rn/divchain_rn.sv` advances the oscillator's phase at a fixed step and
ends a step at the divider edge when the frequency *at the step's start* reaches the edge within
it; otherwise it waits the whole step and then adds `f_vco * h` with the frequency *after* the
wait. When the frequency rose during that last step the phase ran past the edge, so the next
delay, `(2N - ph) / f_vco`, was negative. Verilator cannot schedule a process in the past and
aborts. A diagnostic print on the faulted ff parameters of that run (1838.749 MHz, 180 deg) showed
it at 33.086 us: N = 16, the phase 2.0e-5 cycles past the edge, a delay of -5.4 fs. The fault's
larger pump current moves vctrl, and so the frequency, further in one step than a clean loop does,
which made the case likely; nothing else in the models can compute a negative delay (every other
`#` is a measured positive time, a clamped expression, or the filter's fixed step).

**Fix.**
- (c) The divider model takes the edge at once where the phase has passed it, keeping the excess
  phase for the next period (the edge late by the excess over f, a few fs), never a negative
  delay. Clean runs never took this path (they would have stopped). The faulted ff run at
  1838.749 MHz, 180 deg then reads locked 1, lock 32.03 us, learnt 46.29 us; `make -C model/rn
  check` (Icarus and Verilator, open loop): failures 0, no ASSERT.
- (a) `bench/model.py` sweeps the DTC again at each range trim some spur run ends on (only those,
  at most the 8, two decks at a time), fits parameters at each (`tt_params_<corner>_rt<k>.sv`, a
  build folder each) and makes the runs that ended there again on them, up to two rounds; a
  channel whose run ends on a trim it was already run at keeps its last run. Each run's spur comes
  from the DTC swept at the trim it ends on. The trim most runs end on carries the rest of the
  run (blocks.json, the noise budget, the lock runs' parameters), which is what the single common
  trim did before, so clean runs that end on one trim take the same path as before.
- (b) A spur run ending with learnt 0 gets the spur of the word it leaves (the word the IP runs
  with), is logged, and is counted in the new figure `spur_runs_unlearnt`; the bench goes on. A
  logic run that fails or prints no RESULT line still fails the bench.

**Runs** (session ngspice and Verilator 5.046, `signoff sim signoff/tanktune.toml model`, on this
branch at the commit that adds this note; the faulted ones on a scratch copy with
`tests/faults/cp_rref_short.patch` and `make netlists`):

| run | bw_max_mhz | pm_min_deg | frac_spur_dbc | spur_runs_unlearnt | lock_us | exit | CPU s |
|---|---|---|---|---|---|---|---|
| fault, tt | 6.0422 | 42.03 | -26.82 | 4 | 166.667 (lower bound) | 0 | 308 |
| fault, ff | 6.5223 | 48.74 | -47.36 | 0 | 32.867 | 0 | 240 |
| clean, tt | 2.4284 | 59.16 | -49.19 | 0 | 38.175 | 0 | 267 |
| clean, ff | 2.6381 | 56.87 | -50.99 | 0 | 33.083 | 0 | 258 |

With the fault at tt the spur runs ended on trims 5 and 7 (seven of eight), the DTC was swept at
both, and the runs made again ended on 5 (six) and 4 (two; 1805.0 MHz went 4 to 7 to 4, a cycle);
rows bw_high, phase_margin, frac_spur and lock_time miss, as a pump four times too strong should
make them. The clean runs print every figure as the bench at 4f6a417 does in a scratch copy run the
same way (tt and ff, all figures equal, the stderr logs equal line for line but for the new
figure and the re-sweep's wording).

The logic bench, which builds the same divider model (`signoff sim signoff/tanktune.toml logic`
at 3a41412), reads failures 3 (0 / 1 / 2 with the tt / ss / ff files), the three misses already
listed for it (cal_integer with the ss file, between_bands_gap012 and _gap088 with the ff file).
The earlier abort at ff, 1840 MHz, 45 deg start phase (a lock-time run) did not come again in a
scratch copy of 2b2d36d with its own ff parameter file and a print at every negative step (0, 45
and 90 deg, 8000 cycles: no negative step, each run completed), so that case is not shown to be
this cause; this is the only negative delay the models can compute.
