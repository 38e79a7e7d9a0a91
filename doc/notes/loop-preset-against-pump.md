# Loop: the filter preset cannot hold vctrl against the pump

**Seen.** Started with the filter's preset switch closed (vctrl and C1 tied to vmid, as the
sequencer holds them during band search), the whole-transistor loop at typical began with vmid at
0.52 V instead of 0.89 V and the pump node at 0.03 V; vctrl then swung from 0.2 to 1.5 V before
the loop settled, and the run took 0.9 µs to lock.

**Cause.** Two things together. The detector's flops are dynamic: with its inputs at rest they
have no DC state, and the operating point left the fb side half set, so the pump sank its full
current through the whole operating-point transient. And vmid is a 2 × 32 kΩ divider (about
16 kΩ source) in the bias block, which cannot hold 13 pF against 200 µA: 200 µA × 16 kΩ is more
than the whole supply. In the IP the same happens during band search, when ref and fb run at
different rates and the pump's average current is far from zero.

**Fix in the bench.** The loop bench starts from a stated preset state (bench/loop_behav.py,
`preset_state`): the operating point as ngspice finds it with preset high, then the detector
cleared and the filter put at vmid, started as a whole; preset is released 0.5 ns before the
first reference edge, and the reference rests high as fb does. Two other starts were tried at
typical: with preset open and vctrl charged to the expected lock voltage, the restarted tank's
irregular first edges threw the phase error to 2–3 ns and the loop took 1.2 µs to settle; with
preset open and the reference resting low, the mean phase error still drifted 2.8 ps across the
lock window after 2 µs (lockcheck allows 2 ps).

**Open in the design.** While `preset` is high the pump must be off (detector held in reset or
pump disabled, which needs a port on pfd or cp) or vmid must be buffered. Listed in
signoff/pending as preset-against-pump.
