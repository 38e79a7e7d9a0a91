# dtc: DAC bottom plates not settled at the input edge

Seen: delay(127) was 20–50 ps longer than delay(128) (non-monotonic at the MSB), bit weights
grew by 2.2× a bit instead of 2×, and node r sat 20–40 mV above vdd just before the edge.

Cause: the first bottom-plate gates were NORs with minimum code-side nfets and two series
pfets. When the code changed in reset, the 340 fF plate of bit 7 moved through a
current-limited minimum nfet (about 1 ns time constant, 3 ns tail), and the reset node was
dragged with it. A later check showed a code change 1.5 ns before the edge still left 30 ps
of error.

Fix: each plate is driven by an inverter scaled with the bit (24/24 µm for bit 7 down to
minimum), fed by a small NAND of inb2 and the inverted code: bp = NOT NAND(inb2, NOT code).
A code change in reset now settles to 1 fs within 3 ns and to 0.7 ps within 1.5 ns; the code
pins load the logic with one minimum inverter each.
