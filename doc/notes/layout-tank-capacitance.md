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
