# Model: bandwidth under 1.2 MHz at tt and ff

**Seen.** `signoff sim signoff/tanktune.toml model` (session ngspice; tt and ss at d3472db, ff at
8726cb0), model estimates: bw_min 1.1685 MHz at tt, 1.1900 at ss, 1.1285 at ff against the 1.2 MHz
row; bw_max 1.98 / 1.91 / 2.10 MHz (row 3.0 met), margin 60.1 / 57.2 / 56.9 deg (row 50 met). The
first cut's bench (116a15e) read 1.369 MHz at tt. With all sixteen bands ramped at ff (scratch,
3ac68a2's blocks) bw_min reads 1.100 MHz and bw_max 2.138: the bench's tank law for twelve bands
reads the spread 2-3 % short there.

**Causes.**
1. The detector gain. The first cut's pump deck fed its two pumps from one 20 uA source and read
   k_pd with ngspice's meas integ; with one pump on its own 20 uA (as pll_top wires ib_cp) and the
   charge integrated on the simulator's own time points, bench/model_pd.sp reads 0.930 (tt), 0.974
   (ss), 0.937 (ff) [DR-14].
2. The pump trim is chosen from the band's mean gain over 0.42-1.38 V for 1.9 MHz (model/loop.py
   icp_code_for, as the sequencer does), while the gain within a band spans about 1.5:1 (the vco
   row's kvco_ratio), so one band's bandwidth spans 1.17-1.95 MHz at tt (band 8, codes 11-12): with
   the target at the window's geometric centre the low end misses.

**After the pump's repair (30111ef: Icp8 R1 raised 1.3x, R1 47 kOhm).** At f560700: bw 1.1817-2.0465
MHz at tt, 1.1989-1.9878 at ss, 1.1893-2.2111 at ff; margin 57.4 / 58.6 / 53.0 deg; k_pd 1.017 /
1.008 / 1.058. bw_low still misses, by 0.1-1.5 %, at every corner.

**Fix (open at the time).** Raise Icp or the detector gain (the cp leaf, DR-14), or aim the trim
higher (the sequencer's target in the logic and the loop bench: for the 1.66:1 spread seen, about 2.1 MHz
keeps 1.3-2.2 MHz); the within-band gain ratio is the oscillator's.

**Fix: the model's pump code by the logic's own rule, and dn re-derived.** Two
faults in how the code was chosen. (1) The model chose the code from a first-order crossover aimed
at 1.9 MHz on the band's mean gain (codes 3-5 at tt), while the logic sets
code = round(dn / gdev) - 8 from its own count (pump_trim): the model judged a loop the logic never builds (with dn
135 the logic's rule gives codes 6-11 and, on the same blocks, bw 1.463-3.288 MHz, over 3.0 at
ff). (2) dn 135 was derived for the first cut's pump (191 uA, old R1), never for the repaired one (163 uA at
code 8 at tt, R1 47 kOhm).

Now `model/loop.py` `icp_code_for` applies pump_trim's division to gdev as band_search counts it
(`gain_count`: whole counts of fb edges in 512 reference cycles at 0.42 V and 1.38 V, N of the
channel, each the nearer whole number, the likelier of the two a window's start phase gives), and
reads dn from rtl/regs.sv's reset value (`reset_dn`); bench/logic.py's DN must agree with it, or
its expect_icp cases fail. The counts over every usable band, 0.42-1.38 V and 1750-1840 MHz span
gdev 7-10 at tt, ss and ff. Sweeping dn 100-149 with that rule on the model bench's blocks.json
at tt, ss and ff (every band ramped, 7db885a; `signoff sim ... model --corner C --out D` at
4099f31 with this change): dn 113-115 gives bw 1.289-2.763 MHz over the three corners (7.4 %
above 1.2, 8.6 % below 3.0), pm >= 55.0 deg; 116-122 lifts the top to 2.918 (2.8 % margin), 112
and under drop the bottom to 1.201. dn = 115 (code 8 at gdev 7.19 counts: K_VCO 52.6 MHz/V at
N = 15, where code 8's 163 uA and the drawn filter give 2.07 MHz at tt) is the plateau's end
that also does best when the counts read off (below). Code by count: gdev 6 -> 11, 7 -> 8,
8 -> 6, 9 -> 5, 10 -> 4. (On the committed model/blocks of f560700, four bands ramped and the
tank law between, the same dn gives 1.287-2.817 MHz.)

**Checked** (session ngspice, this change rebased on 4099f31): `signoff sim
signoff/tanktune.toml model --corner C`: bw 1.3095-2.3652 MHz, pm 58.51 deg, lock 33.182 us,
jitter 1.0771 ps, spur -52.24 dBc at tt; 1.2891-2.1809, 57.69, 37.863, 1.5124, -49.19 at ss;
1.3362-2.7629, 55.03, 35.756, 0.5819, -51.62 at ff: bw_low, bw_high, phase_margin and
lock_time met at every corner. `python3 bench/logic.py --workdir D`: failures 0, unknown
outputs 0 (18.5 s user); pump codes 5-8 (15 in the cases pump_trim_low_gain and vctrl_rail, as
they mean).

**Open: the count's start phase (in the logic).** Each 512-cycle count is the floor or the
ceiling of 512 F(v) / (2 N f_ref) as the window's start falls against fb, so gdev lies anywhere
strictly within 2 counts of its mean (the logic bench shows it: 1776 MHz, band 7, gdev 8 in case
mid_fraction and 9 in reset_in_lock). With dn 115 on the same blocks: gdev as floor or ceiling
of the mean difference gives bw 1.224-2.855 MHz (2.0 % and 5.1 % margins); with the two windows
read the opposite ways (rare at the extremes: ff band 6 at 1801.4 MHz reads 6 for 7.92, code 11,
3.23 MHz, 0.13 % of start phases; ss band 1 at 1836.0 MHz reads 11 for 9.15, code 2, 1.178 MHz,
0.01 %) bw_high and bw_low can miss, and no dn holds both ends then. The model bench judges the
nearer count only. The cure is in band_search, not in dn: a gain count finer than 12 % of gdev
(longer windows cost lock time, 37.9 us of 40 at ss now; or the fb phase at the windows' ends).

**The detector's gain into the drawn filter (lead, this session).** bench/model_pd.sp measured the
pump's charge into an ideal 0.9 V source: k_pd 0.937-1.06, against 0.82-0.89 that the pfdcp bench
reads into the drawn filter (the pfdcp bench; the static offset differs the
same way, note offset-pump-vctrl). The deck now drives the drawn filter (lpf leaf, preset released
at 1 ns): `signoff sim signoff/tanktune.toml model --corner C --out D` at 026a64e + the deck change,
dn 115 (session ngspice): k_pd 0.816 / 0.872 / 0.803 and static offset -0.14 / -9.78 / +3.57 ps at
tt / ss / ff (pfdcp bench at ad2700c: 82.2 / 88.7 / 83.4 %, -0.5 / -10.1 / +3.1 ps); bw
1.0868-1.9418, 1.1346-1.9194, 1.0765-2.163 MHz: bw_low missed at every corner, so dn 115 had
been chosen on a gain 15 % high. The same sweep on those three blocks.json: dn 140-143 gives
1.312-2.641 MHz with the nearer count (9.4 % above 1.2, 13.6 % below 3.0), pm >= 54.7 deg, and
1.217-2.729 MHz when a count reads one off; 148 lifts the low end to 1.364 but leaves 8.7 % at the
top; 124-139 leave the low end within 0.5 % (124-131) or 4.4 % (132-139). dn = 142 (8.875 counts
at code 8: K_VCO 64.9 MHz/V at N = 15), the middle of the 140-143 plateau. The start-phase
caveat above stands: with both windows read the opposite ways the figures reach 1.209-3.003 MHz.
