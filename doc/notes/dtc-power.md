# dtc: power over its 0.6 mW budget

**Seen.** 0.725-0.768 mW over the corners (dtc bench, power_mw: the vdd pin over the sweep; the
20 uA into ib is the bias block's) at commit 72683f0, against 0.6 mW.

**Cause.** Most of it is the ramp node's recharge in reset: C_r (fixed cap CF 0.85 pF, the DAC's
0.66 pF and the drains and gates on r) from where the sink left it to vdd, 120 million times a
second. The sink's current is set by the DAC's total capacitance and the full scale
(I = C_dac vdd / 600 ps, about 2 mA with the minimum 1 x 1 um MIM unit), so the levers are C_r
other than the DAC, the ramp's start margin above the trip, and how far below the trip r goes
before the sink stops.

**Attempts** (coarse sweeps, every eighth code, tt, rtrim 3; supply current against INL
peak-to-peak over codes 8-248; doc/notes/dtc-inl-bow.md has the INL side):
1. The stop: the two minimum inverters after t1 and the 1 um NOR pull-down on the cascode gate
   let r run on about 0.15 V under the trip. 1/2 and 2/4 inverters and a 6 um pull-down:
   415 -> 395 uA (-5 %), INL 1.08 -> 1.04 ps. **Kept.**
2. CF 20.5 -> 19, 18 or 16 um square: -6 %, -9 %, -15 %, but the code-0 start comes nearer the
   trip and the INL grows to 1.42, 2.32 and 7.2 ps. Not kept.
3. Cascode MSW 64 -> 40 um (less drain on r): -5 %, INL worse at ff (1.74 -> 1.88 ps). Not kept.

**Measured with 1** (`signoff sim signoff/tanktune.toml dtc --corner C`, this session's ngspice):
power_mw 0.714 at tt, 0.730 at ss, 0.682 at ff (was 0.752, 0.768, 0.725); inl_fourier 0.356,
0.039, 0.487 ps.

**Where it goes** (estimate from the figures above, tt): the charge drawn a cycle is the DAC's
swing, C_dac vdd (1.2 pC, fixed by 255 minimum units and vdd), plus C_r times the code-0 start
margin and the run-on under the trip, which is the sink current times the time from the sink's
start to code 0's crossing (about 2 mA x 0.5 ns, 1 pC): the margin that the INL needs because
of the start transient (doc/notes/dtc-inl-bow.md). Resetting r below vdd or shrinking CF only
trades that margin's voltage for its time. The plates' own recharge adds about 0.6 pC.

**Open.** Still 14-22 % over. The next step is a DAC with a smaller total capacitance (a bridge
split of the low bits), which lowers the sink current in proportion; it changes the noise (the
ramp's jitter grows as the current falls) and needs its own jitter run.
