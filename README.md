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

Every analog block is a first-cut transistor leaf; the oscillator core is being drawn in Magic
(issue 7), and until its layout is signed in, every bench simulates the schematics. The logic of
the architecture is built in `rtl/` (accumulator with noise-shaped truncation and a learning
dither, sign-sign LMS with the gain word carried between channels as the LO period, band search
with the nearer-of-two choice, the pump trim from the band's measured gain, lock detection with a
1 ns ref–fb window, sequencer, registers, named synchronisers, clock gates) and is closed around
real-number models of every analog block (`model/rn/`, parameters fitted by `model/fit.py` from
the model bench's blocks) in the logic bench. The model bench measures every block at its corner
and gives bandwidth, margin, jitter (a noise budget by source), fractional spur and lock time. The
transistor loop runs in the specification's two-run form at every corner (ten reference cycles
on transistors started in lock, and a settling run with the oscillator and dividers behavioural
and fitted in the same run) and locks at tt, ss and ff; the transistor top (`spice/pll_top.spice`)
carries the lock detector's delay lines and the preset-level select the logic uses. Open: the
quadrature error under mismatch, the logic's OpenROAD flow (issue 8), the drawn core (issue 7)
and the budget lines listed in `signoff/pending`, each with its figure and reason; design failures
met on the way are in `doc/notes/`; the review table is `doc/review.md`; the datasheet
`doc/datasheet.md`.

## Results

From the lead's CI-form run: `CI=true bash .ci/run` on a clean clone of e1fc5af with the
specification's shared folder beside it and an empty HOME, this machine's ngspice-45, 8 cores
shared with three helpers' runs (2026-12-23). All on the schematic netlists; "model" marks an
estimate of the model. Per-corner figures are the benches' own printouts in that run
(`build/signoff/tanktune/spec/BENCH/CORNER`). Commits after it change the logic's learning dither
(76d0c99), the model parameters (da830ea) and the noise budget's dither term (6a79cde: jitter at
tt 0.537 ps from that run's measurements). The closing CI-form run, of 6d438eb (quiet machine,
29.0 minutes, sign-off 1650 s wall and 7090 s CPU, 118 CPU-minutes), gave the same verdicts (spec
24 of 30, faults 3 of 3, `vco_core` drc, lvs, pex and fault passing, SIGNOFF OPEN for both) and the
same figures but these: jitter 0.537 / 0.688 / 0.438 ps (the learning dither counted), power 16.88 mW
(logic 1.88).

| Row | Limit | tt | ss | ff | Mark | Status |
|---|---|---|---|---|---|---|
| vco_low (GHz) | ≤ 3.50 | 3.376 | 3.331 | 3.420 | schematic | met |
| vco_high (GHz) | ≥ 3.68 | 3.745 | 3.772 | 3.729 | schematic | met |
| band_overlap (%) | ≥ 20 | 70.8 | 65.8 | 73.8 | schematic | met |
| kvco_ratio, 80 mV local slopes [DR-10] | ≤ 2.0 | 1.20 | 1.27 | 1.55 | schematic | met |
| div_fmax (GHz) | ≥ 3.86 | 4.80 | 4.85 | 4.75 | schematic | met |
| iq_error (°) | ≤ 2 | 0.67 | 0.69 | 0.53 | schematic | met |
| iq_error_mismatch (°), five seeds at tt | ≤ 3 | 2.10–6.11 | | | schematic | missed (pending, after the recorded attempts) |
| lo_duty (%) | ≤ 3 | 0.72 | 0.59 | 0.81 | schematic | met |
| dtc_range (ps) | ≥ 572 | 591.4 | 640.4 | 615.5 | schematic | met |
| ref_spur (dBc) | ≤ −45 | −109.3 | −95.5 | −102.0 | schematic | met |
| ref_spur_mismatch (dBc), five seeds at tt | ≤ −45 | −110.5 to −103.7 | | | schematic | met |
| bias_start | 1 | 1 | 1 | 1 | schematic | met |
| sign_resolution (ps) | ≤ 2.3 | 0.234 | 0.312 | 0.234 | schematic | met |
| jitter (ps), worst of 1751.5, 1795.3, 1839.1 MHz | ≤ 2.5 (stretch 2.0) | 0.516 | 0.667 | 0.431 | model | met, stretch met |
| frac_spur (dBc), worst of eight channels | ≤ −42 | −52.2 | −49.2 | −51.6 | model | met |
| bw_low / bw_high (MHz) | ≥ 1.2 / ≤ 3.0 | 1.779 / 2.376 | 1.699 / 2.363 | 1.629 / 2.624 | model | met |
| phase_margin (°) | ≥ 50 | 59.8 | 56.7 | 57.8 | model | met |
| lock_time (µs), three channels × two phases | ≤ 40 | 36.7 | 36.8 | 35.5 | model | met |
| loop_lock (two-run form: ten transistor cycles started in lock with the right count and sign, and the settling run locked) | 1 | 1 | 1 | 1 | schematic; settling run with oscillator and dividers behavioural, fitted in the run | met |
| loop_lock_tt | 1 | 1 | | | as above | met |
| step_agreement (%), 50 ps reference step against the model with the run's own parameters | ≤ 20 | 15.6 | 16.8 | 12.6 | settling run against model/loop.py | met |
| power (mW), in lock at tt | ≤ 32 (stretch 20) | 16.85 (analog 14.99, logic 1.85) | | | schematic + synthesised logic | met, stretch met |
| logic_bench (failures of 20 cases and a unit test) | 0 | 0 | | | model | met |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL | met |
| flow_drc, setup/hold slow/fast | | | | | | not built (pending, issue 8) |

Faults: all three caught in that run (signoff's faults group, 3 of 3, 291 s): the bias start-up
device wired wrong (bias_start), the pump's reference resistor at a quarter length (bw_high, model
bench at every corner) and the LMS gain sign inverted (logic_bench). The configuration `vco_core`
ended SIGNOFF OPEN (its layout not yet signed in).

The transistor loop in that run (`bench/loop.py`, channel 1776 MHz): the ten reference cycles
started in lock counted the channel's divide sequence exactly and cut the 59 ps starting error to
24.8 / 25.2 / 27.5 ps at tt / ss / ff, 405 / 403 / 586 CPU s; the settling runs locked at −0.6 /
−11.7 / +5.7 ps with 1.56 / 3.64 / 1.46 ps rms (settled from 417 / 558 / 400 ns), 479 / 465 / 536
CPU s. The full transistor settling run (`make loop-full`, this session's ngspice, c9c5375, tt):
locked, 2.2 ps, 1.35 ps rms, settled from 367 ns, 46 CPU-minutes (doc/notes/top-loop-full.md).

CI time [DR-8, DR-18]: that run took 33.4 minutes on 8 cores shared with three helpers' runs (the
sign-off run of `tanktune` 1995 s of wall time and 7322 s of CPU, user and system of its children,
as `tools/check.sh` printed them: 122 CPU-minutes against the 200 allowed; `vco_core` 1 s).
SIGNOFF OPEN for both configurations, and `make check` ended "6 passed, 0 failed".

The drawn oscillator core (issue 7, begun): `layout/vco_core.tcl` (Magic, the kit's device
generators, placement and routes by hand), `make layout`; `signoff run signoff/vco_core.toml` at
60db616 (session tools): drc (KLayout deck and Magic's full rules), lvs, pex and the layout fault
pass; area 21034 µm², wiring 1129.6 fF (xp 91.0, xn 92.6 fF). Its core bench (extracted, at
2d397ba) reads range_margin_mhz −31.5 / −5.1 / −47.6 at tt / ss / ff: the drawn wiring lowers the
bands 100–165 MHz; the re-centred sizes waiting for the main configuration's layout key give
90.5 / 119.5 / 66.6 (pending vco_core:spec:core_range). `doc/img/vco_core_layout.png` is the
drawing. Every figure in the table above is on the schematic.

Plots: `doc/img/phase_noise.png` (phase noise by source at tt: blocks from make model CORNER=tt at
e1fc5af, the budget of 6a79cde with the learning dither), `doc/img/lock_transient.png` (make
loop-full at tt, c9c5375), `doc/img/vco_tuning.png` (the first cut's tuning curves; `python3
bench/vco.py --plot` under signoff writes `doc/img/tuning.png`), `doc/img/dtc_inl.png` (first
cut), `doc/img/lock_behav.png` (behavioural loop).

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
transistor settling run would take (`make loop-full`: 46 CPU-minutes at tt in this session's
ngspice; the loop bench's own estimate in the CI-form run above, 53 CPU-minutes);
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
