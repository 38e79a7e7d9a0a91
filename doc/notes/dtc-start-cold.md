# dtc: the start-up bypass near its threshold cold left the bias filter millivolts off

**Seen.** At the cold crossings the dtc bench's start-up check failed: the ramp mirror's filtered
gate ibf was 5.09 / 86.0 / 3.16 mV from the diode's ib 8 µs after the bias current arrived, at
tt_cold / ss_cold / ff_cold, against at most 0.1 mV (`signoff sim signoff/crossings.toml dtc`
at d016793; the bias current 20.0 / 18.4 / 21.5 µA there, on track A's bias). The note "benches:
the DTC and the oscillator at the crossings" had the same misses with an ideal 20 µA, so not the
bias. ibf is the DTC's gain: 0.1 mV is about 0.1 % of it.

**Cause** (scratch copies of bench/dtc_start.sp with ibf, ib and the bypass gate saved, and the
switches' resistance at 10 mV across with their source at 1.0 V; at d016793).
- The bypass did not charge the 14 pF in its time. At −40 °C the error while the bypass was
  closed fell only from 92 to 5.2 mV over 2.2 µs at tt_cold (a time constant of about 0.6 µs),
  and from 225 to 86 mV at ss_cold. The switches were a standard pfet 4/0.15 with its gate at 0
  and its source on ib (~1.0 V), so its Vsg is ib itself, and a standard nfet 1/0.15 with vdd on
  its gate and its source near 1.0 V. Their resistance: pfet 4.2 / 7.3 / 18 kΩ at ss / tt / ff,
  but 89 / 42 / 15 kΩ at ss_cold / tt_cold / ff_cold; the nfet 261 kΩ at ss, 13.9 MΩ at ss_cold.
  Cold, both sit at their threshold.
- Once the bypass opens, nothing pulls ibf in within the run: the filter's four triode nfets
  (0.42/10, vdd on their gates, source near 1.0 V) are 2.2 MΩ each at tt_cold and 29.5 MΩ at
  ss_cold, 9-118 MΩ on 14 pF. Whatever ibf lacks at the opening stays there.
- Hot, the timer (a sink mirrored from ib) opens the bypass earlier with more current: at
  ss_lowrc it opened at 2.3 µs while ib itself was still 0.17 mV from its final value (the bias
  block's own tail), and ibf kept that error. The charge of a 2/0.35 switch at turn-off added
  about 0.1 mV hot.

**Fix** (xschem/dtc.sch).
- The bypass is one low-Vt pfet, 2/0.35 (sky130_fd_pr__pfet_01v8_lvt), driven by an inverter of
  its own (bypb = NOT byp, a squared edge): about 4.4-7.9 kΩ at every corner, cold included
  (a 4/0.35 measured 2.2-3.9 kΩ), 60-110 ns on the 14 pF. The
  nfet switch is gone.
- A dummy low-Vt pfet 1/0.35, drain and source on ibf, takes back the half of the switch's
  channel charge that goes to ibf at turn-off; its gate bypd = NOT bypb, one inverter later,
  so it turns on as the switch turns off.
- The timer's capacitor is 4 × 10/10 µm MOS instead of 3, so the bypass opens 2.9-3.8 µs after
  the bias current (was 2.2-2.9): the bias block's own ib has settled to within 0.05 mV by then
  at every corner run. The DTC's ready rises with the opening; the oscillator core's tail
  (about 3.5-4 µs) stays the later of the two at tt, ss and ff, so the IP's ready does not move
  there.
  The model bench's start deck read this DTC ready at 94 µs at tt: an artefact of that deck's
  10 µs time step across the bypass opening, not of the circuit (note "dtc: the model bench's
  start deck stepped across the bypass opening").

Scratch runs of bench/dtc_start.sp on the fix (ibf from ib at 8 µs, mV; bypass opening, ns):
tt 0.012, 3478; ss 0.001, 3538; ff 0.019, 3136; tt_cold 0.009, 3407; ss_cold 0.030, 3690;
ff_cold 0.006, 2875; ss_lowrc 0.069, 2949; ff_highrc 0.005, 3752; ff_hot 0.018, 2894; and ss,
R and C low, 125 °C, 1.89 V (the highest current of the pairings, 23.9 µA) 0.004, 3237.
Variants tried on the way, each at the nine corners: the low-Vt switch alone in place of the
standard pfet (ss_lowrc 0.18 mV: the early opening and its charge); with the nfet kept (charge
0.2 mV hot); with switches on the filter's inner nodes (no gain); with the timer at 3 × and the
dummy (ss_lowrc 0.10-0.14 mV).

**Runs** (the dtc bench on this note's commit, `signoff sim signoff/tanktune.toml dtc --corner C`
at tt / ss / ff and `signoff sim signoff/crossings.toml dtc --corner C` at the crossings, this
machine's ngspice). Start-up: bias current, µA; ibf from ib at 8 µs, mV (at most 0.1); ibf within
0.2 mV, ns; bypass opening = ready port, ns, all from the bias current's arrival. Then the
bench's trim (the logic's rule), full scale, INL p-p, largest in-band Fourier component of the
INL, code-jump error, all ps, and power, mW:

| corner | ib | at 8 µs | within 0.2 mV | opening | rtrim | full scale | INL | Fourier | jump | power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.85 | 0.013 | 2063 | 3478 | 3 | 665.8 | 0.62 | 0.065 | 0.119 | 0.682 |
| ss | 18.90 | 0.012 | 2566 | 3538 | 0 | 624.6 | 0.84 | 0.148 | 0.096 | 0.734 |
| ff | 22.03 | 0.017 | 1622 | 3137 | 5 | 645.3 | 0.60 | 0.058 | 0.080 | 0.638 |
| tt_cold | 20.01 | 0.008 | 1864 | 3407 | 3 | 658.3 | 0.71 | 0.085 | 0.077 | 0.685 |
| ss_cold | 18.37 | 0.031 | 2226 | 3690 | no value (below) | | | | | |
| ff_cold | 21.44 | 0.007 | 1628 | 2876 | 5 | 603.9 | 0.81 | 0.090 | 0.085 | 0.533 |
| ss_lowrc | 23.49 | 0.053 | 2367 | 2948 | 6 | 711.3 | 0.57 | 0.105 | 0.188 | 0.537 |
| ff_highrc | 17.80 | 0.020 | 1772 | 3754 | 0 | 707.4 | 0.71 | 0.123 | 0.091 | 0.842 |
| ff_hot | 22.04 | 0.015 | 2121 | 2895 | 5 | 601.0 | 0.43 | 0.051 | 0.118 | 0.561 |

The start-up check holds at all nine; dtc_range is met at eight. At ss_cold the bench stops in
its trims run, as it did before this change (d016793): code 255 at range trim 7 comes 4.03 ns
after in's edge, after in has fallen (the note "dtc: no range trim reached an LO period over the
bias current's spread", Left), so signoff records no value there. The conversions run from the
operating point, where the bypass switch is off and the dummy is a gate on ibf, so this change does not
enter them.

Against d016793 (the same bench from a scratch copy of that commit, tt / ss / ff, before → after):
range trim 3 / 0 / 5 at both; full scale 665.92 → 665.76, 623.59 → 624.55, 645.35 → 645.30 ps;
INL 0.584 → 0.621, 0.848 → 0.840, 0.607 → 0.602 ps; in-band Fourier 0.069 → 0.065,
0.151 → 0.148, 0.061 → 0.058 ps; code jump 0.141 → 0.119, 0.126 → 0.096, 0.069 → 0.080 ps;
power 0.682 / 0.734 / 0.638 mW at both. Full scale at each trim 0-7 within 0.03 % at tt and ff;
at ss (125 °C) 0.15-0.16 % longer at every trim, a gain offset the LMS word takes up (its cause
not traced). Jitter is the model bench's and was not run here.
