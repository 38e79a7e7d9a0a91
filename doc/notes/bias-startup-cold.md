# bias: a third stable state cold at 1.80 V or less

**Seen.** Run at -40 °C (tt, 1.80 V), the bias bench printed `started = 0` with 2.61 µA on every
output, 20.31 µA at tt, 27 °C; 0.69 µA at ss, 1.71 V, -40 °C. Both supply ramps gave the same
figure, and so did `en` rising after 2 µs low with the supply up: a DC state, not a slow start. The
cell started at 1.89 V and from 27 °C up. In pll_top this left the oscillator's tail off and the
pump's up current at a fifth of its down current while `ready` rose as usual (issue 20). The
sign-off corners never met it: tt is 27 °C, ss 125 °C, and ff is -40 °C only at 1.89 V.

**Cause.** The start-up device MSU3 (gate on su) ran from pb to nb. While su was high it tied the
PMOS diode MP2 to the NMOS diode MN1, a path from vdd to vss through two diodes whose current is
set only by how far the supply exceeds |Vtp| + Vtn: cold at 1.80 V, about 1.3 µA in the core with
pb and nb both near 0.63 V. MSU2 (W/L 2/2, gate on nb) is the only device that pulls su down, and
at 0.63 V it sinks less than the pull-up MSU1 gives, so su stayed at the rail and MSU3 stayed on.

**Fix.** MSU3 is now an NMOS follower from vdd into nb (W/L 0.42/1): while su is high it lifts nb
and lets the beta multiplier's own gain carry the core to its designed point, and it never joins
pb to nb, so no two-diode path exists. Once the core runs MSU2 pulls su down and MSU3's source
(nb) sits above its gate. The designed point is unchanged (bias bench: 20.31 / 21.98 / 19.92 µA
at tt / ss / ff, as before).

**Runs.** Scratch sweep outside the project (the cell alone, session ngspice): tt, ss, ff against
typical, high, low and crossed resistor and capacitor corners, -40, 0, 27, 85, 125 °C, 1.71, 1.80,
1.89 V (225 runs), each from a 1 µs and a 10 ns supply ramp, from `en` rising with the supply up
(raised, low for 2 µs, raised again) and with the outputs into diode-connected nfets as well as
0.6 V sources, a run counted as started when every case gives at least 12 µA: the old cell stuck
in 45 runs, every pairing at -40 °C with 1.71 and 1.80 V and at 0 °C with 1.71 V (0.68-3.98 µA);
the new one started in all 225, every case of a run within 0.1 µA of the others. Timed at four
pairings (ss high -40 °C 1.71 V, ff low 125 °C 1.89 V, tt 27 °C 1.80 V, ff high -40 °C 1.71 V): no
overshoot past the settled current, and 15 µA reached 0.23-1.0 µs after the supply or `en` where
the settled current is above it. The same cell with MSU3 at W/L 1/0.5 also started in all 225; the
smaller follower was kept for its smaller injection. In the project: `signoff sim
signoff/crossings.toml bias` at its five corners (60 runs) starts in every run (each run's
ib_min_ua within 0.05 µA of its ib_max_ua); 24 of them still print `started = 0` because their
current lies outside the bench's 15-25 µA window (12.5-37.3 µA over the crossings), which is the
spread of issue 21. The planted fault (MSU3's gate on enb) still reads `started = 0` at tt, ss
and ff. Not run: pll_top with the bias as wired at the cold crossings (the
cell-level runs with diode loads stand for it).
