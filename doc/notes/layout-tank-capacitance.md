# layout: the drawn core runs below its schematic (open: re-centring)

**Seen.** The core bench on the extracted core at tt (a scratch copy of this layout with the core
bench, `signoff sim signoff/vco_core.toml core --corner tt`, 289 s user): 3319.2-3648.8 MHz,
range_margin_mhz -31.2, against 3430.6-3818.9 MHz and +69.4 on the schematic with the same bench.
The vco bench on the extracted core at tt (scratch copy with the layout key on vco_core in
tanktune.toml and the bench's load at 25 fF a side instead of 65; `signoff sim
signoff/tanktune.toml vco --corner tt`, 598 s user): fmin 3.3134, fmax 3.6409 GHz, Kvco 38.4-63.3
MHz/V (ratio 1.42), against 3.3761, 3.7454 GHz and 47.2-70.3 MHz/V (1.20) on the schematic.

**Cause.** Capacitance the schematic does not hold. In signoff's flat extraction (capacitance
only, `signoff extract signoff/vco_core.toml vco_core`) xp carries 91.0 fF and xn 92.6 fF:
- 53.7 fF to vss, of which about 31 fF lies inside the MOS capacitors MC1/MC2's own cells (their
  gate poly against their source/drain contacts; a flat Magic extraction with their gates left
  unconnected reads xp-vss 20.6 fF against 51.9);
- 19.3 fF to the bank's bottom plates: the MIM top plates' fringe, which adds to each bit's
  switched capacitance (9.5 fF on bit 3's 8 units);
- 7.9 fF to the tail node s (the pair's drains against its sources), 6.6 fF between xp and xn,
  and 3 fF to the anode and bias nets.
The routing itself (spines, tracks and the bus over the bank) is within the 40 fF a side the
benches carried for wiring; the devices' own extracted fringes are not.

**Open.** Re-centring the bank and the fixed capacitance on the extracted core (the issue's part
3). The layout script's head holds what that changes, one variable each: the bank's MIM unit
widths (cw0-cw3), the MOS capacitors' finger count (mcnf, each finger also about 1.3 fF of
in-cell fringe) and the varactor widths (vw0-vw3); each must equal the schematic's for LVS.

**Fix (re-centring on the extracted core).** Less fixed capacitance and a wider bank: the MOS
capacitors' fingers MC1/MC2 4.75 um from 5.2 (23 fingers of L = 1 a side) and every bank MIM
unit 10 % wider (cw0-cw3 3.73 / 3.44 / 3.30 / 3.22 um from 3.39 / 3.13 / 3.00 / 2.93), in the
schematic (edited in xschem) and in the layout script's head together. The benches' load on xp and
xn is div2's input alone (25 fF a side): the doubled wire estimate is gone, since the core's own
wiring is now in the netlist they simulate. Runs on the extracted core (the project's own
extraction of the note "layout: the extracted core costs 4-6 times the schematic's simulation
time"), session ngspice:
- `signoff run signoff/vco_core.toml` at fe766df: core_range 97.5 / 126.8 / 61.1 MHz at tt / ss /
  ff (bands 3389.0-3777.6, 3335.7-3806.8, 3438.9-3759.2 MHz; smallest overlap 61.4 / 57.2 /
  64.5 %); drc and lvs pass (73 devices), wiring 1073 fF.
- the vco bench in `signoff run signoff/tanktune.toml` at fe766df: fmin 3.383 / 3.330 / 3.433 GHz,
  fmax 3.769 / 3.798 / 3.751 GHz, kvco_ratio 1.41 / 1.24 / 1.75, Kvco 40.3-68.7 / 44.5-78.1 /
  32.5-66.6 MHz/V, band step up to 27.9 / 34.2 / 22.9 MHz (the same figures, to three digits, as
  a run of the re-centred tank before the bypass dummy was added).

The wider bank costs gain spread: the within-band ratio at ff rose from 1.55 (schematic) to 1.75
against 2.0, and the largest band step at ss (34.2 MHz) passes the architecture's 30 MHz line,
where the band search's nearer-of-two choice was budgeted (pending budget-band-step).
