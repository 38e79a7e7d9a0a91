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

The whole loop locks on first-cut transistors at typical; the logic of the architecture is now
built in `rtl/` (accumulator with noise-shaped truncation, sign-sign LMS, band search, lock
detection, sequencer, registers, named synchronisers; sign taken on fb's falling edge) and is
closed around real-number models of every analog block (`model/rn/`, parameters from
`model/fit.py`) in the logic bench. The model bench (`bench/model.py`) measures the blocks at its
corner and gives bandwidth and margin; its noise budget, spur and lock-time parts, the loop at ss
and ff, the two-run form of the loop bench and the power bench's lock are not finished: issue 6
(logic, model and corners) is partly landed. The band, DTC gain word and vctrl of the transistor
loop are still preset by the loop bench. Nothing is drawn. What is not met or not built is listed,
with its reason and figure, in `signoff/pending`, which CI prints; the design failures met on the
way are in `doc/notes/`; the review table is `doc/review.md`.

## Results

Figures from a CI-form run: `signoff run signoff/tanktune.toml` as `.ci/run` runs it, with the
stock ngspice, on a clean clone (2026-12-21). That run's own loop bench was stopped part-way, so
the transistor loop's figures come from `signoff sim signoff/tanktune.toml loop --corner tt` with
the same stock build and the loop bench as of commit 2a9318b (later commits only bound its run
times and widen its band-preset window), the bench that CI and `make` run. All on the schematic
netlists. "met" and "missed" are signoff's words; `signoff/pending` says why each open
row is open.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| vco_low: lowest frequency over all bands, 0.3–1.5 V | ≤ 3.50 GHz | 3.376 | 3.332 | 3.418 | met |
| vco_high: highest frequency over all bands | ≥ 3.68 GHz | 3.748 | 3.778 | 3.729 | met |
| band_overlap: least overlap of adjacent bands | ≥ 20 % | 71.4 | 66.8 | 73.9 | met |
| kvco_ratio: highest/lowest gain, 0.42–1.38 V, worst band | ≤ 2.0 | 1.15 | 1.32 | 1.29 | met |
| div_fmax: ÷2 and prescaler chain divide correctly | ≥ 3.86 GHz | 4.80 | 4.85 | 4.75 | met |
| iq_error: quadrature error into 100 fF | ≤ 2° | 0.67 | 0.70 | 0.53 | met |
| iq_error_mismatch: five fixed seeds at tt | ≤ 3° | 2.69–6.81 | | | missed (pending) |
| lo_duty: duty-cycle error into 100 fF | ≤ 3 % | 0.72 | 0.59 | 0.81 | met |
| dtc_range: full scale after range trim | ≥ 572 ps | 618.6 | 658.2 | 604.3 | met |
| ref_spur: detector, pump and filter bench with measured Kvco | ≤ −45 dBc | −92.5 | −90.3 | −92.6 | met |
| ref_spur_mismatch: five fixed seeds at tt | ≤ −45 dBc | −94.4 to −92.8 | | | met |
| bias_start: starts on slow and fast supply ramps | 1 | 1 | 1 | 1 | met |
| sign_resolution: SAFF resolves both signs | ≤ 2.3 ps | 0.30 | 0.35 | 0.29 | met |
| loop_lock_tt: the transistor loop locks at typical | 1 | 1 | | | met |
| loop_lock: the same at every corner | 1 | 1 | not brought up | not brought up | open (pending) |
| jitter, frac_spur, bw_low, bw_high, phase_margin, lock_time, step_agreement | model | | | | not built (pending) |
| power: whole IP at typical, transistors in lock plus logic | ≤ 32 mW | analog IP alone: 14.98 mW (loop run) | | | bench not built (pending) |
| logic_bench, logic_reset, flow_drc, setup/hold slow/fast | logic | | | | not built (pending) |

Block figures beside the rows, from the same CI run at tt: oscillator tail 2.64 mA, 4.93 mW,
Kvco 51.7–71.7 MHz/V (45.2–84.6 over corners), band step 19–22 MHz, vctrl load 13.7 fF; ÷2
1.67 mA; LO buffer 0.99 mW each; DTC LSB 2.43 ps, INL 6.5 ps peak-to-peak, largest in-band
Fourier component 0.89 ps, 0.73 mW, code change 0.2 ns after its edge moves the next
conversion by 0.024 ps [DR-3]; pump 191 µA, Icp·R1 5.95 V (5.66 at ss, 6.25 at ff) [DR-5],
filter zero 0.40 MHz and poles 7.3 and 25.5 MHz [DR-9]. The loop law of `model/loop.py` with the
plan's values gives 1.88 MHz and 59.6° [DR-7, DR-9].

The transistor loop at typical (that run, channel 1776 MHz, N = 14.8): band 10 chosen, vctrl
settles at 0.787 V against 0.760 V estimated by the band preset; the phase error stays inside
30 ps from 333 ns on, and over the last 32 reference cycles of the 2 µs run its mean is 3.6 ps,
its spread 0.35 ps rms (1.24 ps peak-to-peak) and its drift 0.30 ps: `locked = 1`. The whole
analog IP draws 14.98 mW there. The run cost 871 CPU s per simulated µs with the stock ngspice
(about 33 minutes for the corner). The lock transient `doc/img/lock_transient.png` is from
`make` (the same bench at tt with the session's faster ngspice build, as of commit c3c0172:
band 10, `locked = 1`, mean 3.41 ps, 0.34 ps rms, inside 30 ps from 508 ns, 14.98 mW,
182 CPU s per µs); the behavioural loop's
is `doc/img/lock_behav.png`, the oscillator's tuning curves `doc/img/vco_tuning.png`, the DTC's
INL `doc/img/dtc_inl.png`.

CI time (DR-8): a second CI-form run (clean clone of commit aa1ddb7, stock ngspice, empty HOME)
ended `SIGNOFF OPEN`, `5 passed, 0 failed`, in 45.6 minutes on 8 cores, the sign-off run taking
2735 s; its transistor loop at tt printed `locked = 1` with the figures of the `make` run above
(874 CPU s per µs). Its loop operating point at ss, which stalled, was stopped by hand after
9 minutes; later commits stop such a run after 600 s. This is over the 30-minute aim
(doc/notes/loop-bench-cost.md).

### Figures of the partly landed issue 6 (2026-12-22)

Each from `signoff sim signoff/tanktune.toml BENCH --corner C` with this machine's ngspice at the
commit named, on the schematic netlists; model figures are estimates of the model.

| Row or figure | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| vco_low (GHz) | ≤ 3.50 | 3.374 | 3.331 | 3.416 | vco, 50aa811 (schematic) | met |
| vco_high (GHz) | ≥ 3.68 | 3.742 | 3.770 | 3.726 | vco, 50aa811 | met |
| band_overlap (%) | ≥ 20 | 70.1 | 65.1 | 73.6 | vco, 50aa811 | met |
| kvco_ratio, 80 mV local slopes [DR-10] | ≤ 2.0 | 1.43 | 1.36 | 1.85 | vco, 50aa811 | met |
| iq_error (°) / lo_duty (%) / div_fmax (GHz) | 2 / 3 / 3.86 | 0.67 / 0.72 / 4.80 | | | div, b9a9d9a (dummy as in pll_top) | met at tt |
| iq_error_mismatch (°), five seeds | ≤ 3 | 2.10–6.11 | | | div, b9a9d9a | missed (pending) |
| dtc_range (ps) / code-jump error [DR-16] | ≥ 572 | 618.1 / 0.80 ps | | | dtc, 580de05 | met at tt |
| bias_start | 1 | 1 | | | bias, 988b7f0 | met at tt |
| bw_low / bw_high (MHz) | ≥ 1.2 / ≤ 3.0 | 1.369 / 1.947 | not run | not run | model, 116a15e (model) | bench exits non-zero (pending) |
| phase_margin (°) | ≥ 50 | 60.3 | not run | not run | model, 116a15e (model) | pending |
| lock_time (µs) | see limits | | 24.8 (1750 MHz, provisional ss parameters) | | `bench/logic.py --lock-time`, 9edd538 (model) | not yet in the model bench (pending) |
| logic_bench (failures) | 0 | 3 of 11 cases | | | logic, 9edd538 (model) | missed (pending) |
| logic_reset (unknown outputs) | 0 | 0 | | | logic, 9edd538 | met |
| power (mW) | ≤ 32 | 14.5 analog + 2.66 logic, off lock | | | power, 1c664eb | not in lock (pending) |
| jitter, frac_spur, step_agreement | | | | | | not built (pending) |
| loop_lock | 1 | 1 (previous session) | stalls | stalls | loop | pending |

The behavioural loop with `rtl/tt_fb.sv` (LMS off) through d_cosim and the gain word in 1/16 code
(3844 at 1776 MHz, band 9) locked: 0.02 ps static error, 1.32 ps rms, settled in 358 ns
(`python3 bench/loop_behav.py --tstop-us 2`, db83dd2). The transistor loop was not rerun with the
new accumulator in this session. The real-number models' open-loop self-check
(`make -C model/rn check`, bf8edeb) gives 0 failures in Icarus and Verilator.

## Set-up and use

Needs the machine's EDA tools on PATH (ngspice 45, xschem, Icarus Verilog, Yosys, Verilator,
OpenROAD, Magic, Netgen, KLayout), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and
matplotlib, and **`signoff`**, the sign-off command this project is judged by. Only a `signoff run`
whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failure is on the
pending list (`signoff/pending`). This cut aims at SIGNOFF OPEN: in the CI-form run above every
failure but the stopped loop bench's was on the list, and the loop bench's rows at typical were
met in its own run.

On a fresh machine two commands do everything:

    make          # the main job: the transistor loop at typical on the default channel (1776 MHz)
    make check    # the tests: the project's own cases, then `signoff run` on each configuration

`make` ends with "the loop locked at tt" when the bench's `locked` is 1 and fails otherwise;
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
