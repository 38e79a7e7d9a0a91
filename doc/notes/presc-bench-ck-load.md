# presc bench: the clock's input load read 2 fF from the source's energy

**Seen.** The chain bench first gave the ck input load as 1.5-2.4 fF, an order below the gate area
of the clock devices (three flops on ck, about 20 fF expected).

**Cause.** The load was computed from the average power of the ideal clock source,
P = C V^2 f. An ideal voltage source driving gate capacitance directly has no series resistance
to dissipate in: it delivers C V^2 / 2 on the rising edge and takes it back on the falling edge,
so its net energy is only the small part lost inside the gates' own channels.

**Fix.** The bench now takes the charge the source moves: half the integral of |i(vck)| over
whole ck periods, divided by vdd and by the number of periods. It reads 21-24 fF over the
corners, which is the load the feed LO buffer must drive.
