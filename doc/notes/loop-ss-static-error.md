# Loop at ss: a static error of -36 ps, from the pump's up switches

**Seen.** In the CI-form run of 235bc54 the settling run at ss (bench/loop_settle.py, oscillator
and dividers behavioural, every other block on transistors) settled to a static phase error of
-36.0 ps (fb early), outside lockcheck's 30 ps: locked = 0 at ss, while tt (-0.9 ps) and ff
(-3.8 ps) locked. The lock voltage at ss is 1.04 V (tt 0.78 V, ff 0.93 V).

**Not the settling run's artefact.** The full transistor loop at ss (`LOOP_FULL=1 signoff sim
signoff/tanktune.toml loop --corner ss`, commit 9198a22, 1776 MHz, every block on transistors,
2 us from a 200 ps error; 1788 CPU s, 823 CPU s a simulated us, session ngspice) ends at
-32.05 ps (1.75 ps rms, drift 0.01 ps): locked = 0 as well, within 4 ps of the settling run.

**Where it lives** (scratch decks at signoff's ss header and the leaves of 9198a22, one ngspice
each; the detector and pump fed by the bias block at trim 8, the drawn filter, 13 fF for the
oscillator's vctrl input, closed around an ideal phase integrator of 1.99 MHz/V so that the loop
finds its own zero; 0.5-1.2 us, static error = mean fb - ref over the last 32 cycles):

| deck | edges | static error at 1.04 V |
|---|---|---|
| A: detector, pump, filter | ref and fb ideal, 46 ps 20-80 % | -19.4 ps (61 CPU s) |
| B: as A, fb through the transistor DTC (code 128, rtrim 4) from an ideal div, sign flop on ref and fb, ref a 20 ps pulse as in the loop bench | fb 36 ps, ref 12 ps 20-80 % | -32.7 ps (290 CPU s) |

Deck B gives the loops' figure (settling run -36.0, full run -32.1): the pump, the detector and
the edges the loop gives them are enough. Deck A at 0.70 V reads +7.0 ps: the pump's zero moves
by -78 ps/V of vctrl, and the loop at ss sits at the top of its range. The edges add about -13
ps at ss (a sharper ref edge is seen earlier by the detector; doc/notes/offset-pump-vctrl.md).

**Cause.** The up steering switches (pfet_01v8_lvt 17/0.35 um): their channel charge grows with
the output's voltage (the gate swings to 0 V under a source near vctrl), and the detector's
inverters drive their gates slower the wider they are. Deck A with the switch width as the only
change, ss, 0.70 / 1.04 V: 30 um -8.7 / -80.0 ps; 17 um +7.0 / -19.4; 12 um +8.4 / -0.7;
10 um +10.2 / +6.4; 8 um +12.2 / +13.9 ps. The down switches move both ends alike (7 -> 14 um:
+2.6 / +5.0 ps; 7 -> 3.5 um: -3.4 / -3.0 ps), so they set the level, not the slope. The dump
buffer (doc/notes/offset-pump-vctrl.md: 40 % of the slope at tt) was left as it is.

**Fix.** xschem/cp.sch: MSUo and MSUd 10/0.35 um (were 17). Deck A at 0.72 / 1.05 V: tt +11.2 /
+6.7 ps, ff +11.4 / +6.4 ps, ss +10.2 / +6.4 ps: -13 ps/V, the same at every corner. Deck B at
ss, 1.04 V: -9.6 ps (was -32.7). Up current alone against out at ss (DC, bias block): 130.5 uA
at 0.42-1.08 V, 127.6 uA at 1.38 V (128.5 down), 110.5 uA at 1.5 V (118.6 with 17 um): the
2 % up/down match over 0.42-1.38 V and the half current at 1.5 V keep.

**pfdcp bench, before and after** (`signoff sim signoff/tanktune.toml pfdcp --corner ss,tt,ff
--samples 0 -j 1`, session ngspice; before: the tree of 9198a22, 222 CPU s; after: 230 CPU s),
tt / ss / ff:

| figure | 17 um (9198a22) | 10 um |
|---|---|---|
| icp_ua | 163.4 / 129.7 / 205.3 | 163.4 / 129.7 / 205.3 |
| updn_mismatch_pct (0.42-1.38 V) | 1.62 / 1.85 / 1.57 | 1.60 / 1.84 / 1.52 |
| pd_gain_pct (into the filter) | 82.2 / 88.7 / 83.4 | 81.0 / 87.9 / 82.9 |
| pd_gain_min_pct | 66.1 / 74.6 / 68.9 | 65.0 / 77.2 / 62.2 |
| static_offset_ps (closed, 0.9 V, ideal edges) | -0.5 / -10.1 / +3.1 | +8.1 / +5.1 / +8.8 |
| updn_skew_ps | -19.6 / -37.7 / -11.1 | -2.6 / -10.7 / +1.1 |
| reset_pulse_ps | 409 / 528 / 332 | 417 / 540 / 337 |
| cpout_ripple_mv | 1.11 / 2.13 / 0.72 | 0.11 / 0.69 / 0.19 |
| ref_spur_dbc | -88.9 / -85.7 / -90.7 | -109.4 / -95.4 / -102.1 |

The narrower switches load the detector's up inverters less, so up now switches within 3 ps of
down at tt (was 20 ps late): the ripple and the reference spur fall by 10-20 dB. The detector
gain into the filter loses about 1 %, and its smallest local gain at ff 6.7 points.

**The loop bench after the fix** (`CHANNEL_MHZ=1776 LOOP_JOBS=1 signoff sim
signoff/tanktune.toml loop --corner C`, session ngspice, the tree of 9198a22 with cp.sch's
MSUo/MSUd at 10 um; 1776 MHz):

| corner | ten transistor cycles: count, sign, error first / last | settling run: locked, e0, rms, drift, settled | step_agree_pct | bench CPU s (user) |
|---|---|---|---|---|
| tt | 1, 1, 59.9 / 34.0 ps | 1, +3.32 ps, 1.43 ps, 0.34 ps, 333 ns | 12.36 | 608 |
| ss | 1, 1, 59.0 / 31.1 ps | 1, -12.96 ps, 3.32 ps, 1.31 ps, 650 ns | 17.51 | 594 |
| ff | 1, 1, 60.3 / 28.4 ps | 1, +3.84 ps, 1.65 ps, 0.44 ps, 358 ns | 13.85 | 717 |

Before (CI-form run of 235bc54): e0 -0.9 / -36.0 / -3.8 ps, locked 1 / 0 / 1, step_agree_pct
11.1 / 15.7 / 25.0. The ten cycles now close more slowly (error last 31-34 ps against 20-31 ps)
because the loop's zero is no longer 30 ps below the start. The loop's static error now lies
within the sign flop's trim reach at every corner (-17/+15, -27/+23, -12/+10 ps at tt, ss, ff;
doc/notes/offset-saff-trim-reach.md) at these lock voltages; over each corner's whole lock range
it is not run here.

**Open.** The pump's zero still moves by -13 ps/V (deck A); the dump buffer's tracking (about
-20 to -28 ps/V at tt in doc/notes/offset-pump-vctrl.md) is left. The model bench measures the
detector into an ideal source (model_pd.sp) and its fitted parameters change with this pump: its
figures and the logic bench's model/params/* (model/fit.py) were not regenerated here.
