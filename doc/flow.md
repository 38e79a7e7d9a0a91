# tanktune design flow and block interfaces

How the sources are laid out, how a leaf becomes a netlist, how a bench is written, and the
electrical contract between blocks. The block list, ports and budgets follow the architecture
(tanktune architecture, sections "Blocks" and "Budgets").

## Layout of the tree

| folder | holds |
|---|---|
| `xschem/CELL.sch` | one leaf cell a file, transistors of the kit only, sizes explained in text beside each device |
| `spice/` | hand-written SPICE above the leaves: `coil.spice` (pi model), `vco.spice`, `pll_top.spice` |
| `bench/` | plain ngspice decks (`*.sp`) and the command scripts that drive them (`*.py`); behavioural models used only by benches in `bench/behav/` |
| `rtl/` | synthesisable SystemVerilog, one module a file |
| `model/` | the Python loop model and noise budget |
| `signoff/` | `tanktune.toml` (configuration), `tanktune.limits.toml` (locked copy), `pending` |
| `doc/` | datasheet, review table, `notes/` (one short note per design failure: cause and fix), `img/` (small PNGs) |
| `tests/cases/` | test inputs the project writes; `tests/faults/` planted-bug patches |
| `build/` | everything generated (never committed) |

## Leaf cells (xschem)

A leaf is drawn with kit symbols (`sky130_fd_pr/*.sym`) and connected by net labels
(`lab_pin.sym`) placed on each device pin, so that no wire geometry is needed. Ports are
`iopin.sym`/`ipin.sym`/`opin.sym`; **the order in which the port symbols appear in the file is the
subcircuit's port order**, and it must be the order given below. Bus bits are separate ports,
most significant first (`band3 band2 band1 band0`). Beside each device (or group) a text object
(`T {...}`) gives the reason for its size in a few words.

Pin offsets of the kit symbols, relative to the symbol origin (unrotated):
`nfet_01v8`/`pfet_01v8`: G (-20,0), B (20,0), D (20,-30) and S (20,30) for the nfet, S (20,-30)
and D (20,30) for the pfet; `res_high_po_*`, `cap_mim_m3_1`: P/c0 (0,-30), M/c1 (0,30), B
(-20,0) for the resistor.

`make netlists` writes `build/netlist/CELL.spice` with

    xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
        --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist xschem/CELL.sch

(make `~/.xschem` first where HOME lacks it). The result is a `.subckt CELL ...` with the kit's
device names (`sky130_fd_pr__nfet_01v8` ...), which signoff and the benches include.

## Benches

Benches run under `signoff sim signoff/tanktune.toml BENCH --corner tt` while designing. signoff
puts the corner's models, `.temp`, `.param vdd=...` and the cells ahead of a deck, so a deck names
no model file and no cell file: it instantiates cells by name and feeds them from `{vdd}`.
It prints each figure as `name = number` (with `echo` in `.control`); every `meas` whose value is
used is checked. Method trap; 50 time steps a cycle for frequency, 200 for jitter.

A command bench (`command = "python3 bench/X.py"`, `cell = [...]`) writes its own decks into
`$SIGNOFF_DIR`, starting each with `.include $SIGNOFF_HEADER` and `.include $SIGNOFF_NETLIST`,
runs `ngspice -b` there (single thread, `set ngbehavior=hsa`), prints figures as `name = number`
on standard output (nothing else there of that form), and exits non-zero when any simulation
fails or any measure is missing. Parallel runs (the oscillator sweep) use a pool of single-thread
ngspice processes. Benches share no results and write no cache.

Levels above the leaves (`spice/vco.spice`, `spice/pll_top.spice`) are `.include`d by the deck
itself with `$ROOT`-relative paths, never listed as cells.

## Electrical contract between blocks

| signal | from → to | level |
|---|---|---|
| `vdd`, `vss` | supply | 1.71–1.89 V, 0 V |
| digital controls (`band*`, `code*`, `rtrim*`, `icp*`, `trim*`, `mod*`, `preset`, `en`) | logic → blocks | CMOS, 0 / vdd, separate ports, MSB first |
| `ib` | bias → vco_core, div2, dtc, cp | 20 µA DC flowing into the pin from a PMOS mirror in `bias` (pin between 0.3 V and vdd − 0.4 V); each user sinks it in its own diode-connected nfet and mirrors it |
| `xp`, `xn` | vco → div2 | tank nodes, common mode = V(p) (moves with vctrl, about 1.0–1.6 V), at least 0.25 V peak each side; div2 loads each side with at most 25 fF |
| `ip in qp qn` | div2 → lobuf (3 inputs on each output: ±, feed/dummy) | CML, as div2 states in its schematic |
| `out` of lobuf | → mixer 100 fF, or presc23/pscnt (feed) | CMOS, 0 / vdd |
| `div` | pscnt → dtc `in` | CMOS, ≈120 MHz, rising edge is the timing edge; high ≥ 2 ns (longer than the DTC's delay at code 255 plus 0.2 ns) |
| `mod*`, `code*` | logic (fb domain) → pscnt, dtc | settled within 1.5 ns after fb's rising edge at every corner (the fb-to-mod budget below); the DTC reads its code only while `in` is low |
| `fb` | dtc `out` → pfd `fb`, saff `ck`, logic clock | CMOS, rising edge is the timing edge |
| `ref` | 120 MHz CMOS → pfd `ref`, saff `d` | rising edge is the timing edge |
| `up upb dn dnb` | pfd → cp | CMOS; up raises vctrl |
| `out` of cp / `cpout` of lpf | cp → lpf | 0.3–1.5 V |
| `vctrl` | lpf → vco | 0.3–1.5 V; a higher vctrl gives a higher frequency |
| `vmid` | bias → lpf | ≈ 0.9 V, for preset |
| `ready` of dtc and of vco_core | each leaf's start-up timer → pll_top (one sky130hd and2_1) → `ready` → the logic's sync2 | CMOS, an inverter on each leaf's bypass gate; 0 while the bias is off (`en` low), rising once the leaf's bypass has opened (dtc bench at e1c32fd: 3481 ns after its bias current at tt; vco bench at d8738f9: the core's tail within 0.1 % 3.9 µs) and staying high; `ready` of pll_top is their AND |

### The fb-to-mod budget

Division n runs from div edge n to div edge n+1 and counts 14 + mod_n, where mod_n is what the
logic sets at fb edge n (`rtl/accum.sv`, its header). The logic's outputs must settle in time:

| step | time after div edge n | source |
|---|---|---|
| fb edge n: div through the DTC, at code 255 | up to 1.66 ns at tt, 1.93 ns at ss | the blocks' DTC delay at code 255 (tanktune design review, "Review of the built loop", smaller findings); the loop bench's DTC on the bias block measured 1.62 ns at tt and 1.88 ns at ss at range trim 4 (issue 13, track C's runs) |
| pscnt samples mod (its reload, q1 falling) | 7 ck periods plus the flop's delay: 4.0 ns at 1840 MHz at tt; taken as at least 3.5 ns at every corner and channel (7 × 0.543 ns at 1840 MHz, less 0.3 ns for the mod flop's setup) | the pscnt leaf's schematic notes; `rtl/accum.sv` |
| so fb to mod settled at pscnt's input | at most 3.5 − 1.93 = 1.57 ns at ss (1.84 ns at tt) | |

The contract is therefore **mod and code settled within 1.5 ns after fb's rising edge** at every
corner: the logic's clock-to-output, its wiring and any buffer together. The synthesised fb-domain
logic takes about 0.33 ns (the accumulator's flops), so 1.2 ns are left. The same 1.5 ns suits the
code: the DTC reads it only while div is low, and div falls 6 ck after it rises (3.26 ns at
1840 MHz); a code changing 1.66 + 1.5 ns after div (tt) is in before div falls, at ss up to
0.17 ns after it, which leaves the DTC's plates over 4.1 ns of div's low time (8–10 ck) to settle.
The transistor loop (bench/loop_tr.sp) gives the logic this whole 1.5 ns (d_cosim's output
delay), not the flops' own 0.3 ns, so its count check shows the loop at the contract's limit.

Sign conventions: `up` high means fb is late (ref leads) and raises vctrl; saff `sign` = 1 means
ref's edge came before fb's (fb late).

## Port lists (subcircuit order)

    vco_core  vdd vss xp xn p vctrl band3 band2 band1 band0 ib ready
    coil      xp xn p
    vco       vdd vss xp xn vctrl band3 band2 band1 band0 ib ready  (spice/vco.spice: core + coil)
    div2      vdd vss ckp ckn ip in qp qn ib
    lobuf     vdd vss inp inn out
    presc23   vdd vss ck mc out
    pscnt     vdd vss ck ckin mod1 mod0 mc div
    dtc       vdd vss in out code7 code6 code5 code4 code3 code2 code1 code0 rtrim2 rtrim1 rtrim0 ib ready
    pfd       vdd vss ref fb up upb dn dnb
    cp        vdd vss up upb dn dnb out icp3 icp2 icp1 icp0 ib
    lpf       vss cpout vctrl preset vmid
    bias      vdd vss en ib0 ib1 ib2 ib3 vmid
    saff      vdd vss ck d trim3 trim2 trim1 trim0 sign

`cp` carries an `ib` port that the architecture's port list lacks: its buffer amplifier needs a
bias current. `bias` gives four 20 µA outputs: ib0 → vco_core, ib1 → div2, ib2 → dtc, ib3 → cp.

`ready` of `vco_core` and of `dtc` is each leaf's own start-up state (an inverter on its bypass
gate); `pll_top` (spice/pll_top.spice, hand-written, ports in its header) ANDs the two into its
output `ready`, its last port.

## The logic's flow

`make flow` takes the logic (rtl/*.sv, top `tt_logic`) through the stock OpenROAD flow
(ORFS, `$FLOW_HOME`) on sky130hd: `flow/run.sh` runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with its work under `build/flow/`
(never committed). ORFS's make leaves the block as it is when nothing it depends on has changed,
so a second call is a no-op. `make check` builds it (`check: ... layout flow`) before sign-off,
as it builds the drawn core; the `flow` bench (bench/flow.py) calls flow/run.sh again (a no-op
then) and only reads, and the power bench only reads the routed netlist and parasitics. So ORFS
runs once in CI and no bench writes what another reads. `make flow-png` draws
doc/img/logic_layout.png (tools/layout_png.py). The flow's `make lvs` fails as installed:
nothing here rests on it.

Settings (flow/config.mk):

| setting | why |
|---|---|
| CORNERS = slow fast, SLOW_LIB_FILES ss_100C_1v60, FAST_LIB_FILES ff_n40C_1v95 | the stock flow repairs one corner otherwise; the kit's outermost Liberty at and beyond the specification's 1.71-1.89 V and -40 to 125 C (none for ss above 100 C) |
| SYNTH_ARGS = -noabc | Yosys's own ABC inside `synth` skipped on sky130hd; the flow maps with its ABC script after |
| DFF_MAP_FILE = flow/cells_dff_hd.v | the stock mapping leaves unmapped the flops that load a preset while reset is low (lms's word and trims): they become set/reset flops (dfbbp), the same value at every instant |
| CORE_UTILIZATION 40, aspect 1 | room for hold buffers and four clock trees |
| HOLD_SLACK_MARGIN 0.1, SETUP_SLACK_MARGIN 0.05 ns | margin for the routed parasitics against placement's estimate |
| SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL = flow/post_cts.tcl | the SDC read again with the tree built (`::clock_tree_built` 1, the path passed as TT_SDC since SDC_FILE is unset there), clocks propagated, setup repair bounded at 300 moves, hold repair, detailed placement |
| SKIP_INCREMENTAL_REPAIR = 1 | no second repair after global routing: an unbounded setup repair there grinds on the accumulator's path (doc/notes/flow-accum-setup.md) |
| flow/pad.tcl before each legalisation | conb_1 beside some cells breaks npc.2: one site of padding each side |
| NUM_CORES = nproc, at most 8 | the routed block does not depend on it: make flow of 5676910's logic on 2, 4 and 8 cores gave the same routing iterations and flow bench figures (setup -2.645 / +0.115 ns, hold 0.420 / 0.150 ns, 15.67 mW); 8 took 1145 s of wall time and 5882 CPU s alone on this machine, 4 took 1574 s and 5119 CPU s in the CI-form run of 5e6fd5c |

Constraints (flow/constraint.sdc; ports and clocks only, each line with its reason): `ref`
(ref_clk) and `fb` at 8.333 ns, fb high 1.7 ns (its shortest high time on the transistors, so
the falling edge that takes `sign` [DR-15] comes at 1.7 ns); `ref_d` and `fb_d` (the lock
detector's delayed copies) at the same period, 2.0 ns late (the longest window d). A 5 % derate on
cells and nets, early 0.95 and late 1.05. `sign` valid 0.81 ns after fb's rising edge (the sign
flop's firing and settling, DR-15) and taken on fb's falling edge, as rtl/tt_fb.sv does (`sgn_f`
on `negedge clk`); `code`, `mod` (and `trim`, `rtrim`) settled within 1.5 ns of fb's rising
edge at the pin [DR-16]: output delay = period - 1.5 ns with propagated clocks, so the tree counts.
The ref-domain controls of the blocks within half a period; the host's port (we, addr, wdata,
rst_n's release) 2.0 ns after ref, its outputs 2.0 ns before the next edge. ref and fb are
asynchronous: every crossing (sync2, the Gray count, the configuration taken in reset, the reset
synchroniser, pe_ok's samplers) is bounded to 4.0 ns, clock latency aside, with no hold check;
`ready` likewise from its pin. fb's cycle is 8.33 ns in lock; off lock (band search at a band's
end) it can be shorter, which the setup slack must then cover.

The bench `flow` (bench/flow.py, `no_corners`: the flow times its own corners) prints
route_violations (the router's last DRC count plus antenna nets from the flow's final check),
worst setup and hold slacks at slow and fast (one OpenSTA session a corner with that corner's
Liberty only, flow/timing.tcl, on 6_final.v with 6_final.spef), the total negative setup slack,
cells, cell, core and die area, and logic_power_mw (bench/power_logic.tcl at tt, the power
bench's logic figure).

Figures (`signoff sim signoff/tanktune.toml flow --corner tt`'s script, bench/flow.py, on the
build of flow/ from the rtl of commit 23f13ad; at 9cdcbf6 in brackets):

| figure | value |
|---|---|
| route_violations (DRC + antenna) | 0 (0 + 0) [0] |
| setup_slack_slow_ns / hold_slack_slow_ns | -2.747 / 0.462 (setup TNS -545.1 ns) [-15.782 / 0.194, TNS -767.4] |
| setup_slack_fast_ns / hold_slack_fast_ns | +0.050 / 0.176 (TNS 0) [-0.119 / 0.140] |
| cells (the flow's standard-cell count, fill aside) | 13 265, 977 flops in the routed netlist [11 097, 872 flops] |
| cell / core / die area (cells with taps) | 101 037 / 200 067 / 205 073 µm² [84 317 / 169 282 / 173 622] |
| every net 0.1, sign 0.5, clocks at their rate (logic_power_mw, the power bench's) | 13.71 mW [11.94] |
| inputs 0.1, sign 0.5, propagated (logic_power_propagated_mw, not used) | 25.96 [147.17] |

The accumulator (rtl/accum.sv, "Pipeline") forms its residue one fb edge ahead and the product
for the next edge in the cycle before it, in carry-save form, from the word's next value that lms
announces (rtl/lms.sv, g_alt to g_sh); its last cycle holds the error loop, the doublet test and
the clamp. Its pipeline registers load on fb edges while tt_fb is held in reset, so tt_fb needs
one fb edge in reset before its first edge: tt_logic's reset synchroniser gives four, and the
decks that run tt_fb or accum alone clock it with (fb AND rst_n) OR NOT rst_n (note
logic-accum-preload-edge). The codes and moduli at the ports are those of the one-cycle form edge
by edge (the logic bench's per-case figures are unchanged; note flow-accum-setup, "Attempts").

What misses: the slow corner by 1.2-2.8 ns on many one-cycle paths (band_search's decision
-2.75, gain_scale's division step -2.33, lockdet -2.32, accum -2.09, lms -1.97) and on the
outputs trim, mod, rtrim and code (-2.42 to -2.27), whose 1.5 ns is taken by fb's tree (note
"flow: after the accumulator's pipeline, the slow corner misses by about 2 ns on many paths",
and "flow: fb's clock tree alone takes the 1.5 ns"); the power, 13.7 mW against the 1.5 mW line,
with no clock gating (note "flow: the routed logic's power").

The power bench on the build from 23f13ad's rtl (`signoff sim signoff/tanktune.toml power --corner
tt`, worktree at 23f13ad with the decks' gates of note logic-accum-preload-edge): ip_mw 28.672 =
analog_mw 14.967 + logic_mw 13.705, logic_cells 10 606; row power met (at most 32 mW), power_stretch
missed (at most 20 mW); 203 CPU s, 205 s wall. (The same bench with f322f51's accum and deck on
that build: the same ip_mw, phase_err_mean_ps -4.88 against -5.05.)

At 9cdcbf6, the power bench on the same build (`signoff sim signoff/tanktune.toml power --corner tt`, worktree
at commit b3229fc): ip_mw 162.13 = analog_mw 14.967 + logic_mw 147.17, logic_cells 8875; rows power
and power_stretch missed on that logic figure (292 CPU s, 296 s wall). Since then the power
bench takes the vectorless figure, every net at 0.1 (11.94 mW on that build: ip_mw about 26.9),
since the propagated one is the adder cells' artefact (note "flow: the routed logic's power").

Cost at 23f13ad's rtl (make flow from synthesis on, 3 threads, beside other loads): wall 1036 s,
CPU 2626 s (2573 user + 53 sys), of which detailed routing 2072 s (767 s wall) and global routing
325 s; the block is larger (13 265 cells) and routes longer than at 9cdcbf6.

Cost (make flow from nothing at commit 9cdcbf6 on this machine, 4 threads, beside other loads):
wall 827 s, CPU 1956 s (1908 user + 48 sys), of which detailed routing 1340 s, global routing
276 s, global placement 128 s, the rest under 60 s each. That is 33 CPU-minutes of CI's 200 (about
100 used today), about 16 minutes of wall on a 2-core machine; the bench itself takes 11 s when
the block is built.
