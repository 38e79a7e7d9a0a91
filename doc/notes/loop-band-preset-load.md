# Transistor loop: band preset taken from the vco bench missed by 2 %

**Seen.** The first whole-transistor loop at typical (channel 1776 MHz) never locked: vctrl went to
the bottom rail within 50 ns and fb ran early by about 11 ps every nanosecond, slipping a cycle each
0.4 µs. An open-loop probe showed the divider counting right (15, 15, 14, 15, 15 …) but the LO at
1.807 GHz with vctrl forced to 0.77 V, where the vco bench's table gave 1.7725 GHz.

**Cause.** The band and vctrl preset came from the oscillator alone, loaded with the vco bench's
65 fF a side (div2's budget of 25 fF plus a 20 fF wire estimate, doubled before layout). In the IP
the tank sees only div2's measured 21.7 fF and no wire model, so it ran about 2 % (three bands)
faster, beyond what 0–1.5 V of control can pull.

**Fix.** The loop bench now presets band and vctrl from the IP as built: pll_top with the loop open
and vctrl forced, every band at 0.9 V, the two nearest bands at a second voltage (bench/loop.py,
`band_preset`). The vco bench keeps its doubled wire loads, as a schematic bench should before a
block is drawn; the difference between the two is the wire load that the layout will add back.
