# bias: output current spread 12.5-37.2 µA over the specification's ranges

**Seen.** Over tt, ss and ff against typical, high, low and crossed resistor and capacitor
corners, -40 to 125 °C and 1.71 to 1.89 V, each output gave 12.5-37.2 µA (20.3 at tt, 27 °C,
1.80 V): 37.2 at ss, 125 °C, R low; 12.5 at ff, -40 °C, R high. In pll_top this shortened the
DTC's ramp past one LO period, lifted the oscillator's low end and cut its swing (issue 21). The
bias bench's own window (15-25 µA) failed in 24 of the 60 runs of the crossings.

**Cause.** The beta multiplier ran in strong inversion on res_high_po:
I = 2(1-1/√K)²/(µCox (W/L) R²). R enters squared (±15 % sheet, so 0.77-1.38 in current), and
µ ∝ T^-1.2 (fitted to the old cell's 1.61:1 at tt) with R's small TC1 (+0.51e-3/K) leaves I
rising about as T^1.2/R², 1.6:1 over -40 to 125 °C. The sign-off corners pair hot with high R
(ss) and cold with low R (ff), where the two cancel; the crossings add them.

**Fix.** Keep the beta multiplier and its start-up; change what sets V(rs) and what R is.
- Weak or moderate inversion makes V(rs) = n Vt ln K, independent of µ, so R enters once, not
  squared. A PTAT voltage over R is flat only if R rises as T (3.3e-3/K). The kit has no such
  resistor with a tight sheet: n+ diffusion +1.42e-3 (±10 %), p+ diffusion +1.26e-3 (±16 %),
  nwell +1.48e-3 with a large TC2 (±27 %), res_iso_pw +3.5e-3 (±27 %), metals +3.2e-3 (±15 % and
  0.12 Ω/sq or less), res_high_po +0.51e-3, xhigh_po negative. Mixing n+ diffusion with
  res_iso_pw trades TC for sheet spread one for one and gains nothing. With n+ diffusion and
  equal lengths (K = 4 or 8) the cell gave 16.0-25.5 µA (DC sweep below, plain mode): the PTAT
  term still over-tilts.
- So V(rs) gets a second, nearly temperature-flat term: MN1 (the diode) at L = 0.5 has a higher
  threshold than MN2 at L = 1 (the halo's reverse short-channel step, 43 mV at equal current
  density, within 2.5 mV from -40 to 125 °C; 48 mV at ss, 38 mV at ff). With K = 4,
  V(rs) = 51 mV PTAT + about 30 mV flat = 82 mV at tt, rising 1.6e-3/K (75-96 mV), and n+
  diffusion's TC1 matches it: at tt, 1.80 V, I stays within 19.9-20.6 µA from -40 to 125 °C.
- RS: res_generic_nd, W = 4, L = 273 (8.2 kΩ), body at vss (junctions reverse-biased by under
  0.1 V). W = 4 holds the active-width corner (±22.5 nm, which moves with the transistor corner)
  to 1 %; W = 2 gave 16.9-24.4 µA (plain mode). MN1 W/L = 2.5/0.5 × 6, MN2 5/1 × 24
  (moderate inversion: at weaker inversion the PTAT slope rises, at stronger R's exponent does).
- nb sits at 0.55-0.71 V (0.76 V at tt in the old cell), where the old MSU2 (W/L 2/2) could not
  hold su down at ff, -40 °C, 1.89 V (su at 1.5 V, MSU3 left on); MSU2 is now W/L 5/1 × 5, and
  su stays under 7 mV at every point of the DC sweep.
What remains: R's ±10 % sheet (current 18.1-22.4 µA at tt) and the threshold step's process
spread (ss +3 %, ff -3 %) set the corners of the window; 1.71 to 1.89 V moves it ±0.9 %
(MN2's drain follows vdd).

**Runs.** Scratch sweeps outside the project (session ngspice, signoff's model header). The design
sweeps ran in ngspice's plain mode; the figures below, except where marked, with `set
ngbehavior=hsa`, as signoff runs the kit (in plain mode the L = 0.5 device reads up to 2 % apart:
ff, -40 °C, 1.89 V, R low gave 21.66 µA plain, 22.08 in hs mode):
- DC over 135 points (tt/ss/ff × R typical/high/low × -40/0/27/85/125 °C × 1.71/1.80/1.89 V):
  old cell 12.49-37.20 µA, new 17.34-23.95.
- Start-up sweep, 225 runs (the five passive pairings; each from a 1 µs and a 10 ns supply
  ramp, `en` rising twice with the supply up, into 0.6 V and into diode-connected nfets): all
  started, every case of a run within 0.07 µA; 17.31-23.95 µA over the 225 (tt 17.84-23.18,
  ss 18.39-23.95, ff 17.31-22.42). The same sweep without hs mode: 17.03-24.09, all started.
  Start-up from `en` to 15 µA (plain mode): 0.48 µs at tt (old cell 0.41), 0.72 µs at ss, R high,
  -40 °C, 1.71 V; no overshoot past the settled current.
- Mismatch, 40 seeds at tt (kit's MC_MM_SWITCH, DC, plain mode): σ 0.43 µA (old cell 1.00 µA).
- Output noise at tt into 0.6 V: 74 pA/√Hz at 1 kHz, 7.2 at 1 MHz (old cell 128 and 12.8).
- Compliance unchanged (same output devices): at vdd - 0.3 V each output gives 2.6 % less
  than at 0.6 V at tt, as before.
In the project: `signoff sim signoff/tanktune.toml bias`: started = 1, ib 20.00 / 19.13 /
22.08 µA, vmid 0.887 / 0.842 / 0.931 V, power 0.232 / 0.204 / 0.276 mW at tt / ss / ff;
`signoff sim signoff/crossings.toml bias` at its five corners, 60 runs: started = 1 in all,
tt_cold 19.77-20.76, ss_cold 18.44-19.42, ff_cold 21.44-22.42, ss_lowrc 22.82-23.95,
ff_highrc 17.34-18.19 µA, power 0.189-0.293 mW; current with `en` low as before (up to 0.48 µA
at ff, 125 °C, the same in the old cell). The planted fault (MSU3's gate on enb) on a scratch
copy of the tree reads `started = 0` at tt. Not run: the blocks fed by the bias (dtc, vco,
pll_top) with the new cell; Monte Carlo over process.
