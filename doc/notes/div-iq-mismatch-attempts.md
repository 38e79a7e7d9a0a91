# div2 + lobuf: iq_error_mismatch, the repair attempts of issue 6 (part 7)

**Seen.** Row iq_error_mismatch (five fixed seeds, tt) after the dummy buffer was wired as in
pll_top (div bench at commit b9a9d9a, leaves of 988b7f0), `signoff sim signoff/tanktune.toml div
--corner tt`: 2.10-6.11 deg, 2 of 5 seeds over 3 deg (div2's own share 0.74-2.56 deg); nominal
iq_error 0.67 deg, lo_duty 0.72 %, fmax 4.80 GHz; 357 CPU s for the corner and its five samples.

**Cause.** As in div-iq-mismatch.md: the delay of each buffer's self-biased input inverter,
driven by a slow CML edge, varies with its Vt mismatch; div2's own share reaches 2.6 deg.

**Attempt 1 (this issue).** lobuf input inverters 8 x minimum (MN1A/B 3.36 um, MP1A/B 10.08 um),
in a scratch copy (build/e3/att1, HEAD b9a9d9a with only that change), same command, tt, five
seeds: 1.62-4.41 deg, 1 of 5 over 3 deg (div2 share 0.71-2.67 deg); nominal iq_error 0.42 deg,
lo_duty 0.87 %, fmax 4.80 GHz; lobuf 1.17 mW against its 1.0 mW budget; 327 CPU s. Not kept: still
missed, over the buffer's power budget, ss and ff not run.

**Earlier attempts (first cut, div-iq-mismatch.md; each a different seed draw, so rough):** input
inverter 6 x minimum with a 3-stage chain: 2.4-5.6 deg at 1.05-1.07 mW a buffer; a shared source
under the two input inverters: worse; clock pair 20 um: div2 share 2.6 -> 2.2 deg, tank load over
25 fF.

**Fix: not found.** The buffer alone cannot close the row while div2 contributes up to 2.7 deg on
its own. Not tried here for lack of time: a CML pre-amplifier stage in lobuf (steeper edge at the
inverter, so its Vt offset costs less delay), resistive-feedback biasing of a differential input
pair, and larger div2 track/hold devices with lower-offset loads. The row stays pending.

## Attempts of the session of 2026-12-22, evening

Each in a scratch copy of HEAD 8a3a561 with only the change named, netlisted with `make
netlists`, run with `signoff sim signoff/tanktune.toml div --corner tt -j 1` (nominal tt run and
its five fixed seeds); CPU is the user time of that command (`/usr/bin/time`). Figures per seed
1-5; "div2" is div2's own share (div2_iq_error_deg). Seeds compare per device only where the
device list is unchanged (B0, A3, A4, A5); A2 and A6-A10 add or drop devices, so their draws differ.

| run | change | iq_error_mismatch, seeds 1-5 (deg) | div2 share (deg) | nominal iq / duty / lobuf / fmax | CPU |
|---|---|---|---|---|---|
| B0 | none (the reference, per seed) | 4.79 2.84 2.25 6.11 2.10 | 2.40 1.82 0.74 1.17 2.56 | 0.67 deg / 0.72 % / 0.991 mW / 4.80 GHz | 302 s |
| A2 | lobuf: CML pre-amplifier (nfet pair 4/0.15, 1p41 loads L=5, resistor tail about 250 uA) into the AC-coupled inverter; twin inverter dropped | 3.68 5.41 1.18 5.25 1.88 | 2.24 1.54 0.60 1.14 2.31 | 0.07 / 0.75 / **1.420** / 4.80 | 327 s |
| A3 | div2: loads RL* res_high_po_2p85 L=4.65 (4 x area, same R) | 4.90 3.28 2.42 6.20 2.13 | 1.39 1.15 0.79 0.94 2.09 | 0.70 / 0.88 / 1.001 / 4.80 | 315 s |
| A4 | lobuf: stage 2 twice as wide (MN2 1.6, MP2 4.8 um) | 6.26 3.17 2.68 6.59 1.32 | 2.43 1.84 0.76 1.20 2.54 | 1.28 / 0.18 / 1.020 / 4.80 | 310 s |
| A5 | div2: loads res_high_po_5p73 L=9.35 (16 x area) | 5.05 3.52 2.52 6.35 2.23 | 1.00 0.83 0.91 1.13 1.93 | 0.73 / 0.97 / 1.007 / 4.80 | 277 s |
| A6 | lobuf: input inverter 8 x minimum, paid for by dropping the twin inverter on inn (CIB into a 3.5 x 3.5 um MIM stand-in) | 3.53 2.28 2.29 4.72 1.47 | 2.58 1.76 0.44 1.27 2.77 | **2.11** / 0.88 / 1.001 / 4.80 | 298 s |
| A7 | A6 + A5 | 2.80 1.43 2.65 4.12 1.79 | 1.05 0.91 0.93 0.76 1.95 | 1.62 / 1.12 / 1.017 / 4.80 | 294 s |
| A8 | A7 with the stand-in 3.2 x 3.2 um (sized from the load measured below) | 2.80 1.41 2.65 3.64 2.15 | 1.04 0.90 0.92 0.76 1.94 | 1.12 / 1.13 / 1.017 / 4.80 | 277 s |
| A9 | A8 without stages 2 and 3 (the output driver on a1: two inversions, about half the chain delay) | 1.19 5.13 6.07 2.90 3.88 | 1.02 0.88 0.88 0.84 1.92 | 1.62 / 0.56 / 0.838 / 4.80 | 229 s |
| A10 | B0 without stages 2 and 3 | 7.45 6.31 3.95 4.17 7.47 | 2.52 1.89 0.84 1.30 2.47 | **2.60** / 1.84 / 0.805 / 4.80 | 242 s |

**Where the buffers' share arises** (B0, seeds 4 and 1, the sample decks rerun by hand with
every buffer's ga, a1, a2, a3 and out written; 13.7 and 13.0 CPU s): each stage's edge time,
relative to the I+ buffer's, in deg at the 1.84 GHz LO. Seed 4 (total 6.11): Q+ buffer -2.28
(input inverter), -0.39, -1.30, -1.30 (stages 2-4); I- buffer +0.78, +1.26, -0.79, -0.44; Q-
buffer -1.75, -0.59, -1.17, -0.87. Seed 1: I- +2.20, +1.14, -1.13, -0.41, its input +1.38 from
div2. The div2 outputs' single-ended crossings, as the buffers see them, differ by 0.1-1.4 deg.
So the self-biased input inverter is the largest single part (up to 2.3 deg), but stages 2, 3
and 4 each add up to 1.3 deg: every stage's delay varies by a few percent with its devices'
mismatch, and the chain is about 220 ps (146 deg) long. Stage 2's trip point against a1 is not
the cause: A4 cut the duty error under mismatch (0.5-1.0 % against 0.6-1.5 %) but not the I/Q
error.

**What the attempts show.** (1) div2's loads: 16 x resistor area (A5) cuts div2's own share on
the worst seeds (2.56 -> 1.93, 2.40 -> 1.00 deg) at the same current, but the total does not fall:
the buffers' share dominates. (2) The pre-amplifier (A2) senses inp - inn, so div2's single-ended
asymmetry goes (nominal 0.07 deg), but at 250 uA its edge at the inverter's gate is less steep
than div2's own: 0.34 V peak-to-peak and 3.0 mV/ps at most (scratch deck, ideal 0.25 V sines into
one buffer, tt) against 0.43 V and 4.4 mV/ps in B0 (seed 4 rerun above); the chain behind it is
unchanged, and it costs 0.43 mW: 1.42 mW against the 1.0 mW budget, worst seed 5.41 deg. A pre-amplifier that
doubles the edge rate needs about twice that current. (3) Dropping the twin inverter pays for an
8 x input inverter within 1.0 mW (A6, 1.001 mW: the budget is met only to the third digit), but a
MIM stand-in for its gate loads inn unlike inp: the measured input load at 1.84 GHz (scratch
deck, 0.25 V peak each side, tt) is 13.9 fF on inp and 15.3 fF on inn with a 3.5 um stand-in, and
its phase differs by 24 deg, so the nominal I/Q error rises to 1.6-2.1 deg (limit 2.0). (4) The
best combination (A7) is 1.43-4.12 deg, still 1.1 deg over the row on seed 4, and over the
buffer budget (1.017 mW). A8, with the stand-in resized to the measured load, is the nearest:
1.41-3.64 deg, seed 4 still 0.64 deg over the row, nominal 1.12 deg (B0 0.67: the stand-in is
still not the inverter's load), duty under mismatch up to 2.81 %, and 1.017 mW a buffer. (5)
A shorter chain is not the lever by itself: with the output driver on the self-biased a1 (A9,
A10) the power falls to 0.81-0.84 mW, but the driver's own trip point now meets a1's slow edge,
and the spread grows (worst 6.07 and 7.47 deg; A10's nominal 2.60 deg fails iq_error).

**Fix: not found.** With the chain as it is, every stage must be larger (more current) to cut its
delay spread, and the buffer is already at its 1.0 mW (0.6 mW of it drives the 100 fF mixer
load). The row needs a change of budget or of architecture: for example a shorter chain (fewer,
faster stages, so fewer degrees of delay to vary), or a quadrature correction after the buffers
(cross-coupling or a calibrated delay trim of the I and Q paths). None of A2-A10 is landed; ss and
ff were not run, since none met the row at tt.
