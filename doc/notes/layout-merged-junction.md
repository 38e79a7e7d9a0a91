# layout: merged fingers multiply a node's junction area

**Seen.** The first merged extraction of the drawn core (Magic, `ext2spice merge aggressive`,
capacitance only, no other option) gave the tail node s 824.8 um2 of source/drain area (m times
ad summed over its devices) and xp 31.68 um2, against 92.6 and 3.96 um2 in Magic's unmerged,
finger-by-finger netlist of the same GDS (`signoff extract signoff/vco_core.toml vco_core`). On s
that is about 0.7 pF of junction capacitance the drawing does not have.

**Cause.** Magic gives a node's whole junction area and perimeter to the first device terminal on
it and zero to the rest. Merging then keeps that first finger's values on the merged instance, and
ngspice multiplies them by m (8 for the pair's halves, 130 for the tail).

**Fix.** `ext2spice -d` shares each node's area and perimeter among the terminals on it before the
merge, so m times a finger's share is the node's drawn area: with it s reads 92.601 um2 and xp 3.96
um2 (layout/extract.tcl, in `make layout`). The unmerged netlist, for its part, counts the area of
a device whose source and drain are one net (the varactors, the MOS capacitors) once more on that
net: the anode a reads 6.51 um2 there against 4.73 um2 shared, which is MFA's source (4 x 0.29 =
1.16 um2) and the two varactors' three 2.05 x 0.29 um stripes each (3.57 um2). The shared figure
is the drawing's. That difference is most of the 6 MHz the merged netlist reads above the unmerged
one at the top of the range (core bench at tt, before the re-centring: 3654.4 against 3648.5 MHz).
