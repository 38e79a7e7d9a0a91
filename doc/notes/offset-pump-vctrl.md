# Loop static offset: where the sign flop's 14 ps came from, and how it moves with vctrl

**Seen.** The model bench's pump offset (the fb delay at zero charge, bench/model_pd.sp) read
13.8 / 11.7 / 14.6 ps at tt / ss / ff against a sign-flop trim reach of 9.25 / 13.1 / 5.75 ps,
so the sign would be one-sided in lock [DR-2]. After the pump's rework on main (9fa2dcb: output
cascodes, trim law) the same deck reads 5.2 / 0.4 / 6.6 ps (model bench at da4da05 + the
scratch sign-flop deck of doc/notes/offset-saff-trim-reach.md, blocks.json at each corner).
The pfdcp bench's closed loop had meanwhile reported -2.3 / -17.6 / +5.1 ps (datasheet,
pfdcp.static_offset_ps): the two methods did not even agree in sign.

**Measured** (scratch decks under /tmp, this session's ngspice, pfd, cp and lpf as on main at
da4da05, one deck about 6 CPU-s; detector and pump at code 8 on 20 uA, 120 MHz edges as in
bench/model_pd.sp, charge per cycle at fb delays -20, 0, +20 ps, offset = delay at zero charge,
fb late positive):

| tt, offset in ps | vctrl 0.70-0.71 V | 0.9 V | 1.085-1.1 V |
|---|---|---|---|
| detector + pump into an ideal source (the model bench's method) | +6.8 | +5.2 | +3.4 |
| detector + pump into the drawn filter (the loop's case) | +6.9 | -1.7 | -11.0 |
| same, the dump buffer replaced by an ideal follower | +7.6 | | -3.5 |
| pump alone, ideal complementary 40 ps drive, into an ideal source | | -3.9 | |
| pump alone, ideal drive, into the drawn filter | -4.2 | -10.7 | -19.4 |

Into the drawn filter at the ends of each corner's lock range (the model bench's DR-1 line:
channels midway between bands lock at 0.711-1.085 V at tt, 0.665-1.148 V at ss, 0.731-1.067 V
at ff): tt +6.9 / -11.0, ss +4.1 / -31.3, ff +8.3 / -6.6 ps; at 0.9 V: -1.7, -12.3, +2.1 ps.

Rerun with the pump and filter of 30111ef (Icp8 165 uA, R1 47 kOhm, steering switches 17/7 um),
same decks and lock ranges: into the drawn filter tt +8.8 / -0.2 / -9.4, ss +6.8 / -9.9 / -27.2,
ff +9.7 / +3.1 / -6.2 ps (low end / 0.9 V / high end; the pump track's closed-loop figures at
0.9 V, -0.4 / -9.7 / +3.1 ps, agree); into an ideal 0.9 V source 4.6 / 2.3 / 4.6 ps.

The sign flop's own offset at trim 8 is +0.2 to +0.3 ps at every corner (saff bench). Input
paths: with linear edges into the filter at 0.9 V (tt), slowing fb's edge from 40 to 100 ps moves
the detector's zero by -13.45 ps and the sign flop's flip by -13.5 ps; slowing ref's edge the same
way moves them by +15.2 and +13.0 ps. The fb paths match within 0.1 ps; the ref paths within
0.5 ps while ref's transition stays within about 13 ps of fb's [DR-2]. No change was needed there.

**Cause.** Three parts, which add up at 0.9 V (tt: +9.0 - 10.7 = -1.7 ps):
1. The detector's drive, about +9 ps with either termination: the up side's outputs drive the
   pump's 24/0.35 um PMOS steering switches, the dn side's the 6/0.15 um NMOS ones, through the
   same inverters (up and upb cross about 20 ps after dn and dnb on both edges).
2. The pump itself, -4 ps into an ideal source but -11 ps into the drawn filter at 0.9 V, and
   falling by about 38 ps/V of vctrl at tt (-47 ps/V with the detector, -71 ps/V at ss, -43 ps/V
   at ff). About 40 % of that slope goes with the dump buffer's tracking: during the pulse its
   output strays from out by up to 21 mV at 0.7 V but 101 mV at 1.1 V (cpout itself moves 16 and
   34 mV), and an ideal follower in its place leaves -28 ps/V.
3. The model bench measures into an ideal 0.9 V source, where cpout cannot move during the
   pulse: that hides the slope and reads 7 ps (tt), 12.5 ps (ss), 4 ps (ff) too high at 0.9 V.
   The ~14 ps of the first measurement was mostly this and part 1.

**Fix, and what is open.** The sign flop's trim must span the loop's offset over the lock range,
-31 to +10 ps over the corners (-27 to +10 ps after 30111ef), not a single figure at 0.9 V: the trim repair and its state are
in doc/notes/offset-saff-trim-reach.md. Open, outside this track's files: the pump's vctrl slope
(track pump: the dump buffer's tracking and the steering switches' charge), and the model bench's
detector deck, which would match the loop only with the drawn filter at the lock vctrl (track
modelb). The real-number pump (model/rn/pfdcp_rn.sv) also adds UP_DN_MISMATCH times the reset
pulse to PUMP_OFFSET_S, though the measured zero-charge delay already contains the pump's
mismatch (1.2 % of a 389 ps pulse, 4.7 ps at tt).
