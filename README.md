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

Every analog block is a first-cut transistor leaf, and the oscillator core is drawn in Magic
(`layout/vco_core.tcl`, `make layout`) and signed off in its own configuration
(`signoff/vco_core.toml`: DRC, LVS, extraction and its range on the extracted core). Every bench
of the main configuration that holds the oscillator (vco, pfdcp, model, loop, power) simulates
the extracted core (the project's own Magic extraction, parallel fingers merged); the other
blocks are simulated from their schematics. The logic of the architecture is built in `rtl/`
(accumulator with noise-shaped truncation and a learning dither, pipelined a fb edge ahead;
sign-sign LMS that learns the DTC's gain word from reset and carries it between channels; band
search with the nearer-of-two choice; the pump trim from the band's measured gain; lock detection
with a 1 ns ref–fb window; a sequencer that waits on the blocks' `ready` and retries a lock that
never comes; registers with a sticky cal_fail; named synchronisers) and is closed around
real-number models of every analog block with assertions (`model/rn/`, parameters fitted by
`model/fit.py` from the model bench's blocks on the extracted core) in the logic bench, with each
corner's parameter file. From reset, with only a channel written, the model bench judges lock
time and the fractional spur on the word the logic leaves. The transistor loop runs in the
specification's two-run form at every corner (ten reference cycles on transistors started in
lock, and a settling run with the oscillator and dividers behavioural and fitted in the same run)
and locks at tt, ss and ff on the extracted core. The logic goes through the stock OpenROAD flow
on sky130hd (`make flow`, `flow/`; doc/flow.md, "The logic's flow"): routed clean, hold met at
both corners; setup is not yet met at the slow corner. The porting report is `doc/porting.md`,
the datasheet `doc/datasheet.md`, the longer sweeps `doc/sweeps.md` (`make sweep-channels`,
`make sweep-mismatch`, not in CI), the review table `doc/review.md`. Open, each with its figure
and reason in `signoff/pending`: the quadrature error under mismatch (issue 14), three logic
bench cases and with them the LMS fault's judgement, the logic's setup slack at the slow corner,
its power against its budget line, and the budget lines and limitations listed there; design
failures met on the way are in `doc/notes/`.

## Results

From the lead's CI-form runs: `CI=true bash .ci/run` on clean clones of 5829e26 and of b1a9f32
(the commits between change a layout-script refactor that leaves the extraction's element lines
equal, comments and docs) with the specification's shared folder beside them and an empty HOME,
this machine's ngspice-45, 8 cores (2026-12-23); the two printed the same figures and verdicts.
"extracted" marks a transistor simulation with the oscillator core's extracted netlist
(capacitance only) and every other block's schematic; "schematic" one of schematics alone;
"model" an estimate of the model, whose blocks those runs measured on the extracted core.
Per-corner figures are the benches' own printouts in those runs
(`build/signoff/tanktune/spec/BENCH/CORNER`).

| Row | Limit | tt | ss | ff | Mark | Status |
|---|---|---|---|---|---|---|
| vco_low (GHz) | ≤ 3.50 | 3.383 | 3.330 | 3.433 | extracted | met |
| vco_high (GHz) | ≥ 3.68 | 3.769 | 3.798 | 3.751 | extracted | met |
| band_overlap (%) | ≥ 20 | 61.2 | 56.9 | 64.4 | extracted | met |
| kvco_ratio, 80 mV local slopes [DR-10] | ≤ 2.0 | 1.41 | 1.24 | 1.75 | extracted | met |
| core_range (MHz; `signoff/vco_core.toml`, the core and its coil alone) | ≥ 0 | 97.5 | 126.8 | 61.1 | extracted | met |
| div_fmax (GHz) | ≥ 3.86 | 4.80 | 4.85 | 4.75 | schematic | met |
| iq_error (°) | ≤ 2 | 0.67 | 0.69 | 0.53 | schematic | met |
| iq_error_mismatch (°), five seeds at tt | ≤ 3 | 2.10–6.11 | | | schematic | missed (pending, after the recorded attempts) |
| lo_duty (%) | ≤ 3 | 0.72 | 0.59 | 0.81 | schematic | met |
| dtc_range (ps) | ≥ 572 | 591.4 | 640.4 | 615.5 | schematic | met |
| ref_spur (dBc) | ≤ −45 | −110.7 | −96.7 | −103.3 | extracted (the pump bench's oscillator gain) | met |
| ref_spur_mismatch (dBc), five seeds at tt | ≤ −45 | −112.1 to −104.9 | | | extracted | met |
| bias_start | 1 | 1 | 1 | 1 | schematic | met |
| sign_resolution (ps) | ≤ 2.3 | 0.234 | 0.312 | 0.234 | schematic | met |
| jitter (ps), worst of 1751.5, 1795.3, 1839.1 MHz | ≤ 2.5 (stretch 2.0) | 0.519 | 0.654 | 0.427 | model | met, stretch met |
| frac_spur (dBc), worst of eight channels | ≤ −42 | −52.2 | −49.2 | −51.6 | model | met |
| bw_low / bw_high (MHz) | ≥ 1.2 / ≤ 3.0 | 1.630 / 2.428 | 1.689 / 2.292 | 1.545 / 2.638 | model | met |
| phase_margin (°) | ≥ 50 | 59.2 | 56.5 | 56.9 | model | met |
| lock_time (µs), three channels × two phases | ≤ 40 | 32.1 | 33.9 | 31.7 | model | met (the tail's start not counted: pending) |
| loop_lock (two-run form: ten transistor cycles started in lock with the right count and sign, and the settling run locked) | 1 | 1 | 1 | 1 | extracted; settling run with oscillator and dividers behavioural, fitted in the run | met |
| loop_lock_tt | 1 | 1 | | | as above | met |
| step_agreement (%), 50 ps reference step against the model with the run's own parameters | ≤ 20 | 13.4 | 14.5 | 19.2 | settling run against model/loop.py | met (0.8 % of margin at ff) |
| power (mW), in lock at tt | ≤ 32 (stretch 20) | 16.86 (analog 14.98, logic 1.88) | | | extracted + synthesised logic | met, stretch met |
| logic_bench (failures of 22 cases and a unit test) | 0 | 1 | | | model | missed: mid_fraction, the band-gain count's start phase (pending) |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL | met |
| flow_drc, setup/hold slow/fast | | | | | | not built (pending, issue 8) |

Faults: two of three caught in those runs (signoff's faults group, 294-298 s): the bias start-up
device wired wrong (bias_start) and the pump's reference resistor at a quarter length (bw_high,
model bench at every corner); the LMS gain sign inverted cannot be judged while the clean logic
bench misses a case (pending; on a scratch copy of fe766df the patched bench read failures 14
against the clean 1). The configuration `vco_core` ended **SIGNOFF PASS**: drc (KLayout deck and
Magic's full rules), lvs (73 devices, 11 ports), pex, core_range at every corner and the layout
fault (a varactor's drain fingers left unconnected, caught by lvs).

The transistor loop in those runs (`bench/loop.py`, channel 1776 MHz, extracted core): the ten
reference cycles started in lock (band 8 / 8 / 10, range trim 4 / 4 / 6, 0.803 / 1.024 / 1.048 V at
tt / ss / ff) counted the channel's divide sequence exactly and cut the 59 ps starting error to
28.9 / 26.1 / 21.4 ps, 399 / 376 / 543 CPU s; the settling runs locked at +3.9 / −12.7 / +1.8 ps
with 1.83 / 3.25 / 1.34 ps rms (settled from 417 / 650 / 417 ns; drift 0.99 / 1.42 / 0.38 ps
against the 2 ps of the lock rule), 399 / 381 / 419 CPU s. The full transistor settling run (`make
loop-full`, this session's ngspice, 3d70f31, tt, extracted core): locked, +7.5 ps, 1.34 ps rms,
drift 0.35 ps, settled from 317 ns, 40 CPU-minutes (`doc/img/lock_transient.png`).

CI time [DR-8, DR-18]: the run of b1a9f32 took 22.5 minutes on 8 cores with nothing else running
(the sign-off run of `tanktune` 1311 s of wall time and 5766 s of CPU, user and system of its
children, as `tools/check.sh` printed them: 96 CPU-minutes against the 200 allowed; `vco_core`
28 s and 64 CPU s); that of 5829e26, beside one loop-full and one model run, 26.0 minutes (1523 s,
6971 s: 116 CPU-minutes). Both: SIGNOFF OPEN for `tanktune`, SIGNOFF PASS for `vco_core`, and
`make check` ended "6 passed, 0 failed".

The drawn oscillator core: `layout/vco_core.tcl` (Magic, the kit's device generators, placement
and routes by hand), `make layout`, which also writes the extraction every bench simulates
(`layout/extract.tcl`: capacitance only, parallel fingers merged, in one element order on every
machine); area vco_core.area_um2 = 21034 µm², wiring 1073 fF (xp 87.0, xn 88.2 fF, wiring and
device fringe). Drawing the core cost 100–165 MHz of range; the tank was re-centred (MOS
capacitor fingers 5.2 → 4.75 µm, bank MIM widths +10 %) and a charge-cancelling dummy added at
the tail filter's start-up bypass (the tail ready 3.8 / 4.0 / 3.5 µs after its bias, was 11.6 µs
at tt on the first drawn core). `doc/img/vco_core_layout.png` is the drawing.

Plots: `doc/img/vco_tuning.png` (the vco bench at tt, fe766df, extracted core; `make tuning` redraws it),
`doc/img/lock_transient.png` (make loop-full at tt, 3d70f31, extracted core),
`doc/img/phase_noise.png` (phase noise by source at tt: make model CORNER=tt at e020f97),
`doc/img/vco_core_layout.png` (the layout script at 095fe99), `doc/img/logic_layout.png` (the
routed logic, make flow-png), `doc/img/port_varactor.png` (make porting).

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
started in lock, and the settling run; about 13 CPU-minutes at tt) and ends with "the loop locked
at tt" when the bench's `locked` is 1, failing otherwise; it also prints how long the full
transistor settling run would take (`make loop-full`: 40 CPU-minutes at tt in this session's
ngspice; the loop bench's own estimate in the CI-form run above, 42 CPU-minutes);
`make loop CHANNEL_MHZ=1812.5` runs another LO channel (1750 to 1840 MHz; outside that range it
stops with an error and simulates nothing). `make bench B=vco CORNER=ss` runs one bench at one
corner; `make logic` runs the logic bench, `make model CORNER=tt` the model bench at a corner,
`make tuning CORNER=tt` the vco bench with its tuning-curve plot, `make layout` the drawn core and
its extraction.
`.ci/run` installs what the project uses and calls `make check`.

## Layout of the tree

`xschem/` leaf cells, `spice/` the levels above them (coil, vco, pll_top), `bench/` ngspice decks
and bench scripts (`bench/behav/` behavioural blocks with the leaves' ports), `rtl/` logic,
`model/` loop model, `signoff/` configuration, locked limits and pending list, `doc/` datasheet,
review tables, design notes (`doc/notes/`) and plots (`doc/img/`). `doc/flow.md` gives the
conventions and the electrical contract between blocks.
