# flow: fb's clock tree alone takes the 1.5 ns that code and mod are given at ss

**Seen.** On the routed logic (make flow, flow/ at commit 9cdcbf6) the fb tree's latency to its
registers is 1.64-1.91 ns at ss 100 C 1.60 V and 0.65-0.75 ns at ff -40 C 1.95 V (OpenSTA,
report_clock_latency, propagated clocks, 5 % derate), so code, mod, trim and rtrim, which the
block contract wants settled within 1.5 ns of fb's rising edge at the logic's pin [DR-16], read
slacks of -1.60 to -2.86 ns at ss (code[0] -1.603, code[7] -2.113, mod[0] -2.029, mod[1] -1.674,
rtrim[2] -2.859) and, at ff, -0.119 ns on rtrim[2] (its path carries a delay buffer that the
flow's hold repair put on the output).

**Cause.** The one tree of fb reaches about 700 flops (tt_fb and the fb-side configuration);
the dozen output flops of accum and lms sit at its leaves like the rest. The contract counts
from fb at the pin, so the tree's insertion delay is part of the 1.5 ns.

**Fix (open).** Give the output flops their own short branch of fb (few sinks next to the fb pin,
a clock of their own in the SDC with the same source, or the tree built with them as a separate
group), so that their clock arrives in a few hundred ps; or move the budget by taking code and
mod one LO cycle later in pscnt. Either needs the logic bench and the loop bench again.
