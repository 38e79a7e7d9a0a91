# pfdcp: static phase offset from the steering switches

**Seen.** With standard-threshold steering switches (pfet_01v8 30/0.15, nfet_01v8 10/0.15) the
detector and pump delivered -5.0 fC a cycle at zero phase error (tt, into 0.9 V), i.e. a static
phase offset of about 26 ps with fb late (20 ps at ff, 29 ps at ss). The sign flop's trim covers
only ±8 ps [DR-2], so the loop's zero would lie outside it. With the same pump driven by ideal
matched edges the charge was -0.09 fC, and switch width (15 to 60 µm) hardly changed it.

**Cause.** The PMOS switches' threshold (about 1 V on a source near 1.0 V) made the up pair steer
only near the bottom of the gate swing, so the up current started late and stopped early against
the down pair, which steers elsewhere on its swing; the detector's real (slower, unequally loaded)
edges turn that into charge. A second trap: the charge measured into an ideal 0.9 V source differs
from the charge into the drawn filter (cpout moves by 20-30 mV during the pulse and the dump node
lags it), by up to 5 fC.

**Fix.** Low-threshold switches, pfet_01v8_lvt 24/0.35 and nfet_01v8_lvt 6/0.15, the widths chosen
from the charge at zero phase into the drawn filter (variants from 15 to 40 µm and 5 to 10 µm were
run; 24/6 gave +0.2 fC). The bench now measures the detector's transfer into the filter, and the
locked run reports the offset at the detector's inputs (static_offset_ps) and the up/down output
skew separately (updn_skew_ps).
