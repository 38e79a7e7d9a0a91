# tanktune porting report: Razavi's 1.8 GHz oscillator on SKY130 at 1.8 V

tanktune's oscillator carries the constant-gain tuning of Razavi, "A 1.8 GHz CMOS Voltage-Controlled
Oscillator" (ISSCC 1997, SP 23.6) to SKY130: the tail current stays fixed, the frequency moves with
the tank's common mode at node p, set by a triode PMOS network to the supply and a clamp, the
varactor anodes move the opposite way as p falls, and a second tail device holds the current. This
report says what changed in the port and why, each change with the figures that show its cost or
gain and the run that made them. The published figures appear only as context.

## Runs cited

- **make porting**: `make porting` at 7809fb9 on this machine's ngspice-45 (session ngspice), tt,
  27 °C, 1.8 V, the kit's combined models; three plain decks run from the project's root and read by
  `bench/port.py` (figures in `build/porting/figures.txt`, not committed):
  - `bench/port_varactor.sp` (kit devices alone, no layout): one side of the core's varactors
    (nfet_01v8, L = 0.5 µm, W = 1.1 / 2.05 / 2.4 / 4.0 µm, two each, 19.1 µm in all, as
    `xschem/vco_core.sch` MV0p–MV3p) on one anode, gate at 1.37 V, against a
    `sky130_fd_pr__diode_pw2nd_05v5` junction diode: C and G at 3.6 GHz, the channel's resistance;
    3.2 CPU s;
  - `bench/port_coil.sp` (the coil model alone): `spice/coil.spice`, differential impedance over
    0.1–100 GHz; under 0.1 CPU s;
  - `bench/port_headroom.sp` (extracted): the drawn core's extraction (`make layout`) with its coil,
    the vco bench's vctrl ramp (0.30 → 1.50 V in 100 ns) in bands 0, 8 and 15, with replicas of the
    tail, the second tail and the clamp reading their currents; 20.9 CPU s.
- **CI-form run of 3080309**: `.ci/run` on a clean clone of 3080309; figures are the benches'
  own printouts in it (vco, div and model benches at tt, ss, ff; extracted core). The model bench's
  phase noise is read from its `noise.json` by `python3 bench/port.py build/porting
  <run>/build/signoff/tanktune/spec/model/CORNER/noise.json` (model/noise.py's own `osc_l`).
  That run ended SIGNOFF FAIL (loop_lock at ff, the pump-resistor fault's run, one of the
  project's own tests, and the rows already pending); the vco, div and model benches printed every
  figure cited here, and their rows passed except iq_error_mismatch, which is pending.
- Notes in `doc/notes/` with the runs they name.

## Context: the published oscillator beside this one

| | Razavi, ISSCC 1997 (published, context only) | tanktune (this design) | mark, run |
|---|---|---|---|
| frequency | 1.8 GHz | oscillator 3.383–3.769 / 3.330–3.798 / 3.433–3.751 GHz at tt / ss / ff over 16 bands; LO 1.75–1.84 GHz after ÷2 | extracted; vco bench, CI-form run of 3080309 |
| tuning range | 120 MHz | one band over 0.3–1.5 V: 60.0 (band 15) to 74.9 MHz (band 0) at the oscillator at tt, 30–37 MHz at the LO; all bands 386 MHz (193 MHz at the LO) | extracted; same run |
| gain | 114 MHz/V | 40.3–68.7 / 44.5–78.1 / 32.5–66.6 MHz/V at the oscillator over 0.42–1.38 V (80 mV local slopes), half that at the LO; within-band ratio 1.41 / 1.24 / 1.75 | extracted; same run |
| phase noise | −100 dBc/Hz at 500 kHz | free-running oscillator at 3.595 GHz: −99.6 / −98.3 / −101.4 dBc/Hz at 500 kHz; at the LO (÷2, −6.02 dB): −105.6 / −104.3 / −107.4 dBc/Hz (−114.4 / −113.2 / −116.2 at 1 MHz) | model (blocks measured on the extracted core); model bench, CI-form run of 3080309, band 6 / 6 / 7 |
| current | 2.3 mA from 3.3 V | core 2.73 / 2.61 / 2.84 mA from 1.8 / 1.71 / 1.89 V (4.92 / 4.46 / 5.37 mW); ÷2 1.67 / 1.63 / 1.71 mA (3.00 / 2.79 / 3.24 mW) | core extracted, vco bench; ÷2 schematic, div bench; CI-form run of 3080309 |

The published oscillator's 120 MHz come at 114 MHz/V; this one covers its range with a 4-bit bank
and keeps the varactors' gain low (50–75 MHz/V planned: tanktune architecture, section Blocks
[DR-5]) so that the loop's bandwidth spread stays inside 1.2–3.0 MHz. Its phase noise is that of the
free-running oscillator at the LO; in the loop the oscillator adds 0.199 / 0.262 / 0.164 ps of the
0.521 / 0.650 / 0.432 ps integrated LO jitter (10 kHz–40 MHz, worst fractional channel; model bench,
CI-form run of 3080309).

## 1. MOS varactors in place of junction diodes

**What changed.** The varactors are nfet_01v8 devices with source and drain tied to an anode node,
gate on the tank, body on vss: an inversion-mode MOS capacitor whose capacitance falls from the
oxide's to the depleted minimum as the anode rises past the gate's voltage less a threshold. Four
groups on four anode levels about 0.3 V apart (ah = vctrl + 0.4 V, a = vctrl + 0.1 V, am = a − 0.27
V, a2 = vctrl − 0.6 V) make the gain flat (doc/notes/vco-kvco-peaked.md).

**Why.** The specification names nfet_01v8 varactors, and a junction diode gives too little
capacitance ratio inside 1.8 V, and none to spare once the tank swings 0.5 V a side, since it must
stay out of forward bias at the swing's trough.

**Figures** (make porting; one tank side; the diode scaled to the MOS side's largest capacitance, so
58.7 µm² of pw2nd; tuning as Δf = f·ΔC/(2·C_side) with the 1.271 pF a side that resonates the coil
at 3.6 GHz; "under the swing": the first-harmonic capacitance with 0.54 V peak a side, the band 8
swing at vctrl 0.9 V of the headroom run):

| | MOS side (core's devices) | pw2nd diode, same largest C |
|---|---|---|
| C, small signal | 80.0 → 20.9 fF (anode 0 → 1.8 V, gate 1.37 V): ratio 3.83 | 80.0 → 46.6 fF (reverse bias 0 → 1.8 V): ratio 1.72 |
| C under the swing | 79.6 → 21.0 fF: ratio 3.80 | ratio 1.36 over 0.54–1.8 V (kept out of forward bias at the trough); 1.25 over 0.54–1.37 V, the reverse bias a cathode at p (1.37 V) allows with its anode at or above 0 V |
| tuning it gives a side, under the swing | 83 MHz | 24 MHz (0.54–1.8 V); 18 MHz (0.54–1.37 V) |
| gain shape | a bell: slope peaks at 102 MHz/V at anode 0.66 V, half-height width 0.80 V; flat gain needs several groups on staggered anodes | monotonic, steepest at low reverse bias: slope 33 MHz/V at most, falling 2.9:1 over 0.54–1.8 V (2.2:1 over 0.54–1.37 V) |
| Q at 3.6 GHz, the model's own | 319 at 80 fF, 1459 at 21 fF (the card's diffusion and body resistance) | over 4·10⁸: the card's series resistance, rs = 981·10⁻¹² over the area in µm², is about 10⁻¹¹ Ω |
| Q with the loss the model leaves out | 63 at 80 fF (channel 154 Ω, R/12 in series with the inverted part); 3.5 at worst, anode 0.65 V, mid-transition | 33 at 0 V, 57 at 1.8 V, if the card's rs is read as 981 Ω·µm² (16.7 Ω for 58.7 µm²), an interpretation, not the model |
| the loss as a parallel resistance a side, against the coil's 312 Ω | 2.65 kΩ at worst (tank Q 10.5 % lower at that bias, small signal); 34.8 kΩ at 80 fF (0.9 %) | 18.3 kΩ at 0 V under the rs reading above (1.7 %) |

The BSIM4 cards are quasi-static (acnqsmod = 0), so the model's own Q omits the channel: the second
Q row adds a branch of the capacitance above the minimum in series with a twelfth of the channel's
resistance (channel fed from both ends), measured with 10 mV across a copy of the devices; an
estimate, marked so. `doc/img/port_varactor.png` draws the C-V curves (make porting at 7809fb9).

**Cost and gain.** The MOS gives 3.5 times the diode's tuning for the same largest capacitance under
the swing (83 against 24 MHz a side), so the fixed tank capacitance can be the bank and MIM rather
than a large diode's own minimum. The price is the bell: one group's gain peaks over 0.8 V of its
anode, which a single group turned into 8–424 MHz/V over 0.42–1.38 V (the note "vco: one varactor
bias gives a peaked gain", tt); the core's four groups, a native follower and res_high_po taps
flatten it to a ratio of 1.41 / 1.24 / 1.75 at tt / ss / ff (limit 2.0; vco bench, CI-form run of
3080309), and the curve slides along vctrl with p's corner shift
(doc/notes/vco-kvco-corner-shift.md), which is why the gain spans 32.5–78.1 MHz/V over corners
against the 50–75 planned (pending budget-kvco-range). The Q lost in the transition is small against
the coil's because the varactors are a small part of the tank (80 fF of 1.27 pF a side).

## 2. Clamp and headroom reworked from 3.3 V to 1.8 V

**What changed.** At 1.8 V the PMOS network, the tank's swing about p, the pair and the tail mirror
all share 1.8 V. The port changed the network around p (doc/notes/vco-clamp.md,
vco-follower-dead-zone.md, vco-kvco-corner-shift.md):
- the clamp is an nfet_01v8_lvt follower from vdd (gate and drain on vdd), p ≥ vdd − Vgs, about 1.0
  V; a diode-connected pfet_01v8 in its place held p at 0.4–0.8 V and collapsed the tail (first cut,
  tt: 0.5 mA instead of 2.2 mA, 0.02 V differential at vctrl 1.5 V);
- a fixed triode pfet (MP0, gate on vss, 25 µm) sets p once the vctrl-driven triode (MP1, 18/0.3 µm,
  cut from 30 µm) is off, so p moves about 0.11 V (the note's run; 0.097 V in the headroom run
  below), not the whole control range;
- the tuning triode and the anodes are driven by a native nfet_03v3_nvt follower (a = vctrl + 0.1 V
  over all of 0.3–1.5 V); an nfet_01v8 follower was dead below vctrl 0.6 V (gain 0–23 MHz/V there);
- the second tail MT2 is gated by a2 = vctrl − 0.6 V (low-Vt follower).

**Figures** (make porting, port_headroom, extracted core, tt; means over ±20 mV of vctrl on the
ramp):

| vctrl (V) | 0.30 | 0.42 | 0.90 | 1.38 | 1.50 |
|---|---|---|---|---|---|
| p, band 8 (V) | 1.422 | 1.403 | 1.352 | 1.336 | 1.325 |
| tail node s, mean / least (V) | 0.566 / 0.499 | 0.549 / 0.480 | 0.505 / 0.439 | 0.491 / 0.424 | 0.478 / 0.413 |
| tail MT1 (mA); share of its current at 0.6 V drain | 2.648; 99.7 % | 2.627; 99.4 % | 2.604; 98.5 % | 2.636; 98.3 % | 2.634; 98.3 % |
| second tail MT2 (mA) | 0.000 | 0.000 | 0.000 | 0.029 | 0.084 |
| clamp MCL, mean (µA) | 0.06 | 0.07 | 0.06 | 0.15 | 0.29 |
| swing a side, peak (V): band 0 / 8 / 15 | 0.60 / 0.54 / 0.50 | 0.60 / 0.54 / 0.49 | 0.60 / 0.54 / 0.50 | 0.62 / 0.56 / 0.51 | 0.63 / 0.57 / 0.52 |

p falls 0.097 V over the range in band 8, 1.422 → 1.325 V (0.097 V in band 0, 0.098 V in band 15;
its ripple at twice the oscillation adds about 0.03 V peak to peak). The clamp's current stays under
0.3 µA on average (peaks of 6.6–10.4 µA with the ripple on p) against a 2.6 mA tail: at tt it does
not act. Nor does it at ss, where p sits lowest but above its 1.0 V (1.22–1.11 V in the note "vco:
the gain curve slides along vctrl with the corner", schematic core of that note's run; "p stays
above 1.11 V in the bench at ss", `xschem/vco_core.sch`). Its role is a bound: it holds p near 1.0 V
should the PMOS network fall weaker than its corners, short of the collapse the first cut's diode
clamp showed. The tail keeps 98 % or more of its saturated current at tt with its drain at 0.41–0.51
V at the lowest point of the ripple (all three bands); MT2 adds at most 0.08 mA, at the top of the
range. The swing over every band and corner (vco bench, CI-form run of 3080309, differential peak,
least–greatest): 0.99–1.26 V at tt, 0.82–1.19 V at ss, 1.10–1.30 V at ff; the core draws 2.73 / 2.61
/ 2.84 mA. Gain: 40.3–68.7 / 44.5–78.1 / 32.5–66.6 MHz/V, ratio 1.41 / 1.24 / 1.75 (same run).

**Cost and gain.** 1.8 V leaves about 0.4–0.5 V across the PMOS network, 0.5–0.6 V of swing a side
and 0.4–0.5 V for the tail, so p can move only about 0.1 V: p's share of the tuning is small and the
varactor anodes, driven the opposite way, carry most of it. The supply and the PMOS corner move p
itself (1.22–1.11 V at ss, 1.55–1.45 V at ff in the note's runs), which slides the gain curve by
about ±0.15 V of vctrl and spreads the gain over corners.

## 3. A pi-model coil in place of the stacked spiral

**What changed.** The coil is `spice/coil.spice`, outside the drawn core (reached at xp, xn and p):
two 1.5 nH halves, each with 3.39 Ω in series for Q = 10 at 3.6 GHz, and at each end 40 fF of oxide
to a 400 Ω substrate resistance. It is not drawn: the specification sets a pi network with Q of 10
outside the block, and the drawn cell stops at the tank's nodes.

**Figures** (make porting, port_coil, the model alone, centre tap at AC ground):

| at 3.6 GHz | |
|---|---|
| differential inductance | 3.08 nH |
| Q with the substrate branches | 8.85 (series branches alone: 10) |
| parallel resistance, differential | 624 Ω (312 Ω a side) |
| tank capacitance that resonates it, a side | 1.271 pF |
| self-resonance | none below 100 GHz: Im Z stays positive (least 1.9 Ω) and peaks at 32.0 GHz; the lossy substrate branches (branch Q 2.8 at 3.6 GHz) and no capacitance across the winding keep the model inductive |

**Cost and gain.** With Rp = 624 Ω the tail's 2.6 mA gives a differential peak of about (2/π)·I·Rp =
1.03 V, and 0.99–1.26 V is measured (vco bench above); by the same relation the tail current for a
given swing goes as 1/Q: Q 5 would need about 5.2 mA (4.7 mW more), Q 15 about 1.7 mA (hand scaling
of Rp = Q·ω·L, an estimate). The model carries no inter-winding capacitance, so it says nothing of a
drawn coil's self-resonance, its area or its coupling to the rest of the chip; a stacked spiral
would trade Q and self-resonance for area. None of this is measured here: the coil's Q, L and
parasitics are an assumption of the specification until a coil is drawn and extracted.

## 4. One double-rate oscillator with a CML ÷2 in place of two coupled oscillators

**What changed.** One oscillator runs at 3.50–3.68 GHz and a CML master-slave divide-by-2
(`xschem/div2.sch`) makes I and Q at 1.75–1.84 GHz, instead of two 1.8 GHz oscillators coupled into
quadrature.

**Figures:**

| | tt | ss | ff | mark, run |
|---|---|---|---|---|
| ÷2 supply current (mA); power (mW) | 1.669; 3.00 | 1.631; 2.79 | 1.712; 3.24 | schematic; div bench, CI-form run of 3080309 |
| ÷2 in lock, power-by-block split (mW) | 3.02 | | | schematic; doc/notes/power-by-block.md (4ff4cdf) |
| a second core, as this one (mW) | 4.92 | 4.46 | 5.37 | extracted; vco bench, CI-form run of 3080309 |
| ÷2 load on each tank side (fF) | 21.7 | 22.1 | 21.2 | schematic; div bench, same run |
| I/Q error, nominal, at the buffers' outputs (°; row ≤ 2) | 0.67 | 0.69 | 0.53 | schematic; div bench, same run |
| the same, ÷2's own outputs (°) | 0.07 | 0.09 | 0.09 | same |
| I/Q error under mismatch, five fixed seeds (°; row ≤ 3) | 2.10–6.11 (÷2's own 0.74–2.56) | | | schematic; div bench, same run; **open**: pending tanktune:spec:iq_error_mismatch |
| free-running oscillator L(500 kHz) at 3.595 GHz → at the LO (dBc/Hz) | −99.6 → −105.6 | −98.3 → −104.3 | −101.4 → −107.4 | model; model bench, same run |

**Cost and gain.** Power: the divider costs 3.0 mW at tt, less than a second core as this one (4.9
mW, with a second coil beside it). A 1.8 GHz core with the same Q and capacitance would have four
times the inductance and twice the parallel resistance, so about half this core's current for the
same swing (hand scaling, an estimate): two such cores would draw about this one core's 4.9 mW
before their coupling devices, so the divider's 3.0 mW is the choice's price in power, less what the
coupling devices would draw (not estimated here). It is chosen for:
- quadrature set by the divider's symmetry, not by a coupling strength: 0.07–0.09° at ÷2's outputs
  and 0.53–0.69° after the buffers, nominal; under mismatch the row is missed (2.10–6.11° against
  3°, most of it in the LO buffers' chains; doc/notes/div-iq-mismatch-attempts.md), and it stays
  open;
- phase noise: division by 2 takes 6.02 dB off the oscillator's phase noise at the LO (the model's
  −105.6 dBc/Hz at 500 kHz at tt); the divider's and buffers' own noise is not counted by the model
  (doc/model.md, section "Noise budget");
- one coil instead of two (area, and no coupling between two coils), and an oscillator not at the LO
  frequency, where a transmitter's own output could pull it (a reason of the architecture, not
  measured here). The cost besides power: the fixed parasitics on each tank node, the div2 input's
  21.7 fF and the drawn core's own 87–88 fF (doc/datasheet.md, section "Area"), are 8.6 % of the
  1.271 pF a side that resonates the coil at 3.6 GHz; a 1.8 GHz tank on the same coil would hold
  four times the capacitance, and they would be a quarter of that share. And the divider must toggle
  at 3.86 GHz or more at ss (4.80 / 4.85 / 4.75 GHz at tt / ss / ff with the prescaler chain, div
  bench, same run).

## What is open

- The quadrature error under mismatch (pending tanktune:spec:iq_error_mismatch).
- The gain's spread over corners against the 50–75 MHz/V plan (pending budget-kvco-range).
- The coil is a model with an assumed Q; no spiral is drawn or extracted.
- The varactor comparison is at tt only, with one gate bias (p's middle, 1.37 V) and quasi-static
  models; the MOS Q with its channel and the diode's Q from its series resistance are estimates.
- The headroom run is at tt only; p at ss and ff is taken from the notes' runs on the schematic
  core.
