# Loop: the oscillator's frequency creeps for some 40 ns after its start

**Seen.** In bench/loop_tr.sp at tt (band 10, vctrl held at 0.80 V, 80 ns open), the LO period
went 562.27 ps at 5.5 ns, 562.60 at 14.5, 562.85 at 28, 562.92 at 41.6, then stayed within
0.03 ps (562.94) to 80 ns: 0.12 % in all, 0.07 % of it after the first 10 ns. The tank's swing is
full (1.0 V differential) by 3 ns whether the start kick is 80 or 640 fC; the centre tap p moves
from 1.28 to 1.31 V over the same tens of ns.

**Cause.** The run starts from the operating point, where the tank does not oscillate; the
oscillator's slow bias nodes (the centre tap and the varactor bias followers, each a large
capacitance on a microamp-scale source) then move to their values with the swing, and the varactor
capacitance with them. A larger kick does not shorten it.

**Consequence and fix in the bench.** A run that is to start in lock must hold the filter until
these nodes have settled: the loop bench holds vctrl, the pump node and C1 until 40 ns
(T_HOLD in bench/loop.py), where the remaining creep is about 70 ppm over the next 40 ns, a few ps
of fb drift over the ten cycles. The band preset reads the LO early (6-17 ns), 0.04-0.07 % high
against the settled LO at tt, ss and ff (its grid run measures both windows and carries the ratio
into the lock voltage). Cost: 40 ns of transistor run in the grid run and in the closed run each.
