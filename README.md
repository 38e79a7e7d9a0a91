# tanktune

tanktune is a fractional-N frequency synthesizer IP for SKY130 at 1.8 V ± 5 %, −40 to 125 °C. From a
120 MHz reference it gives quadrature local-oscillator clocks (I and Q, both polarities, each into
100 fF of mixer load) from 1.75 to 1.84 GHz for a low-power RF transceiver. Its LC oscillator
carries Razavi's constant-gain tuning ("A 1.8 GHz CMOS Voltage-Controlled Oscillator", ISSCC 1997) to
this process at twice the LO frequency; a CML divide-by-2 makes the quadrature. A first-order
accumulator sets a 14/15/16 divider each reference cycle, and a constant-slope digital-to-time
converter on the divider edge cancels its quantisation error before a tri-state detector and
charge pump. Sign-sign LMS calibration and band search are planned in the logic (see "State").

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

RESULTS_TABLE

## Set-up and use

Needs the machine's EDA tools on PATH (ngspice 45, xschem, Icarus Verilog, Yosys, Verilator,
OpenROAD, Magic, Netgen, KLayout), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and
matplotlib, and **`signoff`**, the sign-off command this project is judged by. Only a `signoff run`
whose last line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failure is on the
pending list (`signoff/pending`), which is the case today.

On a fresh machine two commands do everything:

    make          # the main job: the transistor loop at typical on the default channel (1776 MHz)
    make check    # the tests: the project's own cases, then `signoff run` on each configuration

`make loop CHANNEL_MHZ=1812.5` runs another LO channel (1750 to 1840 MHz; outside that range it
stops with an error and simulates nothing). `make bench B=vco CORNER=ss` runs one bench at one
corner. `.ci/run` installs what the project uses and calls `make check`.

## Layout of the tree

`xschem/` leaf cells, `spice/` the levels above them (coil, vco, pll_top), `bench/` ngspice decks
and bench scripts (`bench/behav/` behavioural blocks with the leaves' ports), `rtl/` logic,
`model/` loop model, `signoff/` configuration, locked limits and pending list, `doc/` datasheet,
review tables, design notes (`doc/notes/`) and plots (`doc/img/`). `doc/flow.md` gives the
conventions and the electrical contract between blocks.
