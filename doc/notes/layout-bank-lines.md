# layout: the bank's bottom-plate lines shorted through the columns' bars

**Seen.** First routed drawing of vco_core (layout/vco_core.tcl, this issue): LVS found 3
MIMs in the layout against 9 in the schematic, with one net holding 8 nfet and 4 pfet
source/drains and a MIM bottom plate (`signoff extract signoff/vco_core.toml vco_core`): the four
bp lines (and the four bn lines) were one net.

**Cause.** Each MIM column's bottom plate leaves on the generator's metal-4 bar at the column's
side, and that bar was run down to its bit's metal-4 line under the bank, inner bits on higher
lines. The pull-ups and pull-downs stood in one row in bit order from the centre out, the bit-3
pair outermost, so the bit-3 line (the innermost column's) ran out under the three outer columns
and crossed their bars on their way down to the lower lines: metal 4 on metal 4.

**Fix.** Each bit's pull-up (pfet 0.42/4) stands under its own column's span, between the
switch stubs and the next column out, so no line passes under an outer column's bar; the
pull-downs (nfet 0.42/0.5) are a row below, each drain stub running up through its pull-up's
drain. Two rules shaped the rest of the bank: metal 3 keeps 1.34 um from a MIM (Magic's capm.11),
so the lines, their stubs and the switches' bp/bn verticals stay that far under and beside the
columns; and the pull-ups' n-wells are merged (pitch 5.9 um under their 5.96 um cells), since
separate wells need 1.27 um. Run after the fix: `make layout; signoff run
signoff/vco_core.toml --only drawn` on the script with this fix: drc pass, lvs pass (72 devices, 11 ports).
