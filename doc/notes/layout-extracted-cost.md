# layout: the extracted core costs 4-6 times the schematic's simulation time (open)

**Seen.** Magic's extraction of the drawn core (`signoff extract signoff/vco_core.toml vco_core`)
lists 322 devices where the schematic has 72 instances: each finger of a multi-finger device is
one instance (the tail MT1 alone is 130), and every MIM unit one capacitor. With them, at tt on
the session's ngspice:
- core bench (`signoff sim signoff/vco_core.toml core --corner tt`, scratch copy with the core
  bench and the re-centred sizes): 70.4 s user, against 14-18 s on the schematic;
- vco bench (`signoff sim signoff/tanktune.toml vco --corner tt`, scratch copy with the layout key
  on vco_core): 566-598 s user, against 92-102 s on the schematic; CI's ngspice is 3-4 times
  slower again, about 35-40 CPU-min a corner for this bench alone.

**Cause.** ngspice evaluates each instance; the schematic's `m` evaluates one. The parasitic
capacitors (258 in the extraction) cost little beside the transistors.

**Open.** A remedy measured but not built: the project's own extracted netlist (`extracted` in
the configuration: it must match the schematic and hold at least half of Magic's capacitance),
made from Magic's by merging the parallel fingers of each device into one instance with `m`, its
junction areas taken per finger and oriented to the device's drain and source. On the same scratch
copy that netlist (62 transistors from 288 fingers, every capacitor kept) ran the core bench in
17.9 s user at tt and gave range_margin_mhz 90.899 against 90.897 with Magic's own (3383.8-3770.9
MHz in both). Whether the main configuration's benches run the extracted core that way is for the
issue's part 3.

**Fix.** `make layout` now writes the project's own extraction with Magic alone (layout/extract.tcl:
capacitance only, cthresh 0, `ext2spice merge aggressive` with `-d`), and both configurations name
it as vco_core's `extracted` netlist; signoff matches it against the schematic (lvs: 73 devices
and 11 ports) before any bench simulates it. It lists 97 instances (parallel fingers merged with
m; MIM units of a bit stay one each) and 1073 fF of wiring. The inner nets are labelled in the
layout (s, rf1-rf3, ibf, sb, bon, tm, tmb, byp, pu, a, ah, am, a2, bp0-3, bn0-3), so the benches'
probes and initial conditions (xcore.ibf and the like) reach the same nets as on the schematic.
At tt, session ngspice: the core bench 18.0 s user against 63.4 s on Magic's finger-by-finger
netlist (scratch runs on the tank of 3964315, before the re-centring: range_margin_mhz -25.6
against -31.5, the difference mostly the junction areas of the note below); the vco bench 104 s
user (the re-centred tank before the bypass dummy, scratch) against 566-598 s.

**A trap on the way** (the note "layout: merged fingers multiply a node's junction area"): without
`-d` the merged netlist put each node's whole junction area on one finger and m multiplied it.
