# tanktune

tanktune is a fractional-N frequency synthesizer IP for SKY130 at 1.8 V ± 5 %, −40 to 125 °C. From a
120 MHz reference it gives quadrature local-oscillator clocks (I and Q, both polarities, each into
100 fF of mixer load) from 1.75 to 1.84 GHz for a low-power RF transceiver. Its LC oscillator
carries Razavi's constant-gain tuning ("A 1.8 GHz CMOS Voltage-Controlled Oscillator", ISSCC 1997) to
this process at twice the LO frequency; a CML divide-by-2 makes the quadrature. A first-order
accumulator sets a 14/15/16 divider each reference cycle, and a constant-slope digital-to-time
converter on the divider edge cancels its quantisation error before a tri-state detector and
charge pump. Sign-sign LMS calibration, band search and lock detection are in the logic (see
"State").

## Block diagram

```
 ref 120M ──────────────────────────────────► PFD ─► CP ─► LPF ──vctrl──► VCO core ═ coil (pi, Q=10)
     │                                         ▲      ▲icp  ▲preset ▲band[3:0]  │ 3.50–3.68 GHz
     └──► SAFF (clocked by fb, samples ref) ◄──┤fb                              ▼
           │sign            trim[3:0]          │                            CML ÷2 ─► I±,Q± ─► LO buffers ×4 (100 fF)
           ▼                                  DTC ◄─ code[7:0], rtrim[2:0]  │ I          Q ─► dummy buffer
   fb-domain logic: accumulator · code · LMS   ▲                            ▼
   ref-domain logic: regs · sequencer · band   │                     feed buffer ─► 2/3 prescaler + counter (÷14–16)
   search · lock detect                        └──── div (≈120 MHz, retimed on I) ◄─────────┘  mod[1:0]
```

## State

Every analog block is a first-cut transistor leaf (schematic; nothing is drawn yet). The logic of
the architecture is built in `rtl/` (accumulator with noise-shaped truncation, sign-sign LMS with
the gain word carried between channels as the LO period, band search with the nearer-of-two
choice, the pump trim from the band's measured gain, lock detection with a 1 ns ref–fb window,
sequencer, registers, named synchronisers) and is closed around real-number models of every
analog block (`model/rn/`, parameters fitted by `model/fit.py` from the model bench's blocks) in the
logic bench. The model bench measures every block at its corner and gives bandwidth, margin,
jitter (a noise budget by source), fractional spur and lock time. The transistor loop runs in the
specification's two-run form at every corner (ten reference cycles on transistors started in
lock, and a settling run with the oscillator and dividers behavioural and fitted in the same run).
Issue 6 (logic, model and corners) stands with these open: the settling run at ss, the phase-step
agreement at ff, one logic-bench case on the refitted parameters, the quadrature error under
mismatch; the logic's OpenROAD flow and the drawn oscillator core are later issues. Every open item
is a row of `signoff/pending` with its figure and reason; design failures met on the way are in
`doc/notes/`; the review table is `doc/review.md`; the datasheet `doc/datasheet.md`.

## Results

From the lead's CI-form run: `CI=true bash .ci/run` on a clean clone of 235bc54 with the
specification's shared folder beside it and an empty HOME, this machine's ngspice-45, 8 cores
(2026-12-23). All on the schematic netlists; "model" marks an estimate of the model. Per-corner
figures are the benches' own printouts in that run (`build/signoff/tanktune/spec/BENCH/CORNER`).

| Row | Limit | tt | ss | ff | Mark | Status |
|---|---|---|---|---|---|---|
| vco_low (GHz) | ≤ 3.50 | 3.374 | 3.331 | 3.416 | schematic | met |
| vco_high (GHz) | ≥ 3.68 | 3.742 | 3.770 | 3.726 | schematic | met |
| band_overlap (%) | ≥ 20 | 70.1 | 65.1 | 73.6 | schematic | met |
| kvco_ratio, 80 mV local slopes [DR-10] | ≤ 2.0 | 1.43 | 1.36 | 1.85 | schematic | met |
| div_fmax (GHz) | ≥ 3.86 | 4.80 | 4.85 | 4.75 | schematic | met |
| iq_error (°) | ≤ 2 | 0.67 | 0.69 | 0.53 | schematic | met |
| iq_error_mismatch (°), five seeds at tt | ≤ 3 | 2.10–6.11 | | | schematic | missed (pending, after the recorded attempts) |
| lo_duty (%) | ≤ 3 | 0.72 | 0.59 | 0.81 | schematic | met |
| dtc_range (ps) | ≥ 572 | 591.4 | 640.4 | 615.5 | schematic | met |
| ref_spur (dBc) | ≤ −45 | −88.9 | −85.7 | −90.7 | schematic | met |
| ref_spur_mismatch (dBc), five seeds at tt | ≤ −45 | −92.2 to −89.1 | | | schematic | met |
| bias_start | 1 | 1 | 1 | 1 | schematic | met |
| sign_resolution (ps) | ≤ 2.3 | 0.234 | 0.312 | 0.234 | schematic | met |
| jitter (ps), worst of 1751.5, 1795.3, 1839.1 MHz | ≤ 2.5 (stretch 2.0) | 1.070 | 1.474 | 0.607 | model | met, stretch met |
| frac_spur (dBc), worst of eight channels | ≤ −42 | −52.2 | −49.2 | −51.6 | model | met |
| bw_low / bw_high (MHz) | ≥ 1.2 / ≤ 3.0 | 1.347 / 2.375 | 1.365 / 2.398 | 1.312 / 2.641 | model | met |
| phase_margin (°) | ≥ 50 | 58.8 | 56.5 | 54.7 | model | met |
| lock_time (µs), three channels × two phases | ≤ 40 | 33.2 | 38.4 | 35.8 | model | met |
| loop_lock (two-run form: ten transistor cycles started in lock with the right count and sign, and the settling run locked) | 1 | 1 | 0 | 1 | schematic; settling run with oscillator and dividers behavioural, fitted in the run | missed at ss (pending): its settling run holds a −36.0 ps static error, outside the lock rule's 30 ps |
| loop_lock_tt | 1 | 1 | | | as above | met |
| step_agreement (%), 50 ps reference step against the model with the run's own parameters | ≤ 20 | 11.1 | 15.7 | 25.0 | settling run against model/loop.py | missed at ff (pending) |
| power (mW), in lock at tt | ≤ 32 (stretch 20) | 18.59 (analog 14.88, logic 3.71) | | | schematic + synthesised logic | met, stretch met |
| logic_bench (failures of 20 cases and a unit test) | 0 | 1 (cal_integer) | | | model | missed (pending) |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL | met |
| flow_drc, setup/hold slow/fast | | | | | | not built (pending, later issue) |

Faults: the bias start-up device wired wrong is caught by bias_start and the pump's reference
resistor at a quarter length by bw_high (model bench at every corner); the LMS gain sign inverted
cannot be judged while logic_bench misses on a clean copy (pending `tanktune:faults:*`; on a scratch
copy at c8b8d04 it raised failures from 0 to 6). The configuration `vco_core` ends SIGNOFF OPEN
(its core is not drawn).

The transistor loop in that run (`bench/loop.py`, channel 1776 MHz): the ten reference cycles
started in lock counted the channel's divide sequence exactly and cut the 60 ps starting error to
30.7 / 19.7 / 23.0 ps at tt / ss / ff (vctrl moving +32 / +46 / +31 mV), 244 / 243 / 336 CPU s;
the settling runs settled to −0.9 / −36.0 / −3.8 ps with 1.67 / 3.03 / 1.28 ps rms (tt from 417 ns,
ff from 483 ns), 471 / 432 / 491 CPU s.

CI time [DR-8, DR-18]: that run took 22.4 minutes on 8 cores (the sign-off run of `tanktune`
1338 s of wall time and 5752 s of CPU, user and system of its children, as `tools/check.sh`
printed them: 96 CPU-minutes against the 200 allowed; `vco_core` 1 s). SIGNOFF OPEN for both
configurations, and `make check` ended "6 passed, 0 failed". A run before it (clean clone of
15b9d58) failed only because the settling run's logic image went unfound in a folder with capitals
in its path (doc/notes/loop-settle-path-case.md).

Plots: `doc/img/phase_noise.png` (phase noise by source at tt, make model at 6ce976f, before the
detector's gain was read into the filter), `doc/img/vco_tuning.png` (the first cut's tuning curves;
`python3 bench/vco.py --plot` under signoff writes `doc/img/tuning.png`), `doc/img/dtc_inl.png`
(first cut), `doc/img/lock_behav.png` (behavioural loop), `doc/img/lock_transient.png` (a full
transistor run before this session's pump and DTC changes; pending lock-transient-plot).

## Set-up and use

Needs the machine's EDA tools on PATH (ngspice 45, xschem, Icarus Verilog, Yosys, Verilator,
OpenROAD, Magic, Netgen, KLayout), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and
matplotlib, and **`signoff`**, the sign-off command this project is judged by. Only a `signoff run`
whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failure is on the
pending list (`signoff/pending`).

On a fresh machine two commands do everything:

    make          # the main job: the loop bench at typical on the default channel (1776 MHz)
    make check    # the tests: the project's own cases, then `signoff run` on each configuration

`make` runs the loop bench as CI judges it (the two-run form: ten reference cycles on transistors
started in lock, and the settling run; about 11 CPU-minutes at tt) and ends with "the loop locked
at tt" when the bench's `locked` is 1, failing otherwise; it also prints how long the full
transistor settling run would take (`make loop-full`: about 45 CPU-minutes at tt by the loop
bench's own rate in the CI-form run above);
`make loop CHANNEL_MHZ=1812.5` runs another LO channel (1750 to 1840 MHz; outside that range it
stops with an error and simulates nothing). `make bench B=vco CORNER=ss` runs one bench at one
corner; `make logic` runs the logic bench, `make model CORNER=tt` the model bench at a corner.
`.ci/run` installs what the project uses and calls `make check`.

## Layout of the tree

`xschem/` leaf cells, `spice/` the levels above them (coil, vco, pll_top), `bench/` ngspice decks
and bench scripts (`bench/behav/` behavioural blocks with the leaves' ports), `rtl/` logic,
`model/` loop model, `signoff/` configuration, locked limits and pending list, `doc/` datasheet,
review tables, design notes (`doc/notes/`) and plots (`doc/img/`). `doc/flow.md` gives the
conventions and the electrical contract between blocks.
