# cp: a smaller dump-buffer sink costs detector gain at ff (not kept)

**Tried.** The pump draws 640 uA at tt (1.15 mW; pfdcp bench, cp_idd_ua, after the DR-14 repair)
against the 1.6 mW shared by DTC, PFD, CP, SAFF and bias; 240 uA of it is the dump buffer's
class-A sink (MNbs, 12 units), sized to take a whole up current at code 15. In lock the dump
node sees only the up/down mismatch and pulses of tens of ps, so the sink was cut to 6 units
(120 uA) with the up steering switches at 16 um to keep zero charge at lock.

**Seen.** pfdcp bench (signoff sim pfdcp --samples 0 -j 1, this session): tt 520 uA (0.94 mW),
detector gain into the filter 83.8 %, offset -0.8 ps, spur -90.8 dBc; ss 456 uA, 93.6 %, -9.6 ps,
-87.1 dBc; but ff 77.3 % (min local 58.7 %) against 83.0 % with the 240 uA sink. pd deck alone at
ff: 77.1 % at 6 units, 80.5 % at 8, 83.0 % at 12.

**Cause.** The sink sets the buffer's output-stage bias, hence how fast the dump node follows
out; at ff the pump current (205 uA) is largest against it, and the switch nodes carry more of
the lag back into the filter (doc/notes/pfdcp-detector-gain.md).

**Status.** Not kept: at 77 % the loop's least bandwidth at ff falls to about 1.21 MHz (logic's
codes, model estimate), no margin on bw_low. The 12-unit sink stays; the pump's power stays
over its share (budget-pump-power). Next: a class-AB dump buffer (its quiescent small, its
drive large), not a smaller class-A one.
