# saff: hysteresis from a NAND latch on the StrongARM outputs

**Seen.** First cut: the StrongARM outputs `op`/`on` drove a NAND SR latch directly. The saff bench
(tt) found the sign flip at dt = +3.05 ps when the latch held 0 from the previous cycle, and at
dt = -2.22 ps when it held 1: about 5.3 ps of hysteresis, resolve_ps = 3.06 (limit 2.3), although
the offset (mean of the two) was only 0.4 ps.

**Cause.** A NAND input's load depends on the latch state: with q = 0 the lower series nfet of the
gate on `op` is on, so `op` sees its channel capacitance, while the gate on `on` sees a floating
series node. The more heavily loaded output regenerates more slowly, so the StrongARM tends to repeat
its last decision.

**Fix.** `op` and `on` each drive an equal inverter (0.5/1.0 um), whose input load does not depend on
the latch state; the inverters set a NOR SR latch. With the same bench, the "after 0" and "after 1"
thresholds now agree within 0.01 ps (flip at +0.30 ps), resolve_ps = 0.30 at tt.
The bench keeps the test that exposed it: every decision cycle is preceded by a cycle that sets the
latch to the opposite sign.
