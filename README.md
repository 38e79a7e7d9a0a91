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

From the lead's CI-form run of 5e6fd5c: `CI=true bash .ci/run` on a clean clone with the
specification's shared folder beside it and an empty HOME, this machine's ngspice-45, 8 cores
(2026-12-25). Every row at every corner, with its limit, margin and mark, is the datasheet's
section "Rows" (generated from that run's report by `tools/rows_table.py`). In short:
`tanktune` **SIGNOFF OPEN**: every row met at every corner except iq_error_mismatch (2.10–6.11°
on the five seeds against 3°, issue 14), step_agreement (21.14 % at ss against 20), logic_bench
(11 listed misses over the three parameter files) and setup_slow (−2.645 ns at the slow corner;
the flow's other rows met: routing 0 violations, hold 0.420 / 0.150 ns, setup at fast
+0.115 ns; −2.600 ns, hold 0.376 / 0.182, fast +0.101 on the logic of 5efaecd, CI-form run of ef7bb26), each on `signoff/pending` with its reason; the stretch rows: jitter 0.512 / 0.657 /
0.452 ps met against 2.0, power 30.57 mW missed against 20 (the row's 32 mW met: analog 14.90,
logic 15.67 mW from the routed block without clock gates). Lock time from reset, the LO within
10 ppm by its own phase and the lock flag, 38.47 / 38.63 / 36.93 µs (model, between-bands
channels), at most 36.75 / 39.55 / 39.06 µs on the near-integer channels (logic bench sweeps at
5676910), and the fractional spur on the word the logic leaves −58.71 / −57.43 / −64.09 dBc at
tt / ss / ff (model). Faults: the bias start-up device and the pump's reference resistor caught;
the LMS gain sign pending while the clean logic bench misses. `crossings` and `vco_core`
**SIGNOFF PASS**. `make check`: 8 passed, 0 failed.

Crossings (`signoff/crossings.toml`: tt cold; ss and ff cold at 1.71 V, R and C high and low; ss hot with R and C low; ff cold at 1.89 V with them high; ff hot at 1.71 V with them low): the bias, DTC and oscillator benches meet every row there (bias bench at d016793, vco bench at d8738f9, dtc bench at e1c32fd and 75ec6b1).

The transistor loop (CPU figures from the CI-form run of 8aeaf65; `bench/loop.py`, 1776 MHz, extracted core, the DTC on the
logic's range trims 3 / 0 / 5): the ten reference cycles started in lock counted the channel's
divide sequence exactly (511 / 470 / 690 CPU s at tt / ss / ff); the settling runs, judged over
120 cycles before a step at 4.0 µs, locked with drift 0.94 / 0.80 / 1.00 ps against the lock
rule's 2 ps (953 / 920 / 1030 CPU s); step agreement 16.72 / 20.97 / 12.36 % there, 16.28 / 21.14 /
13.02 % in the run of 5e6fd5c (1776 MHz, a learning channel whose logic issue 29 did not change; not
investigated).

CI time (CI-form run of 5e6fd5c, on a machine slower than the last): `make flow` 1574 s wall and
5119 CPU s; the sign-off run of `tanktune` 4405 s and 17608 CPU s (293 CPU-minutes against its
200); `crossings` 673 s and 4466 CPU s; `vco_core` 61 s and 139 CPU s; the whole `.ci/run` 6744 s
(112 minutes) on 8 cores, which a 2-core machine would not finish inside CI's 120 minutes
(pending ci-two-core-time; doc/ci-time.md). CI of e074c23 failed on the loop bench's 50-minute
clock at ff (note ci-loop-bench-bound): the loop bench now runs its closed cycles and settling
run side by side with a 90-minute stall clock, `make flow` uses up to 8 threads, and `make check`
runs it beside the crossings and vco_core sign-off runs (CI-form run of ef7bb26: flow 1471 s and
crossings 898 s side by side; the loop bench 46-49 minutes a corner under load; CI-form run of
ce98538: flow 1642 s beside crossings 854 s, tanktune's spec check 3484 s and OPEN on the pending
rows, the loop bench 40-45 minutes a corner).

The drawn oscillator core: `layout/vco_core.tcl` (Magic, the kit's device generators, placement
and routes by hand), `make layout`, which also writes the extraction every bench simulates
(`layout/extract.tcl`: capacitance only, parallel fingers merged, in one element order on every
machine); area vco_core.area_um2 = 21707 µm², wiring 1089 fF with the `ready` buffer drawn (xp 87.0, xn 88.2 fF, wiring and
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
