# tanktune logic: parts and their rules

The logic of the architecture ("Logic"), in SystemVerilog for sky130hd, one module a file under
`rtl/`. Figures below come from `signoff sim signoff/tanktune.toml logic --corner tt` on the logic
branch as landed (its commit message names the run) and from `python3 bench/logic.py --lock-time`.

| module | domain | rule |
|---|---|---|
| `accum` | fb | first-order, 16-bit fraction; carry → `mod` for the next reload; (r − ½) × gain → 8-bit DTC code, gain word in 1/16 code per LO period, plus lms's held offset (whole codes, in the first learn); first-order noise-shaped truncation of the code [DR-6]; a random sub-LSB inside the truncation wherever the gain tap learns (`dith`); `rhalf` = sign(r − ½) of the residue behind the code [DR-3] |
| `lms` | fb | offset tap on 16-cycle windows from the start, `off_done` after four reversals, then tracking [DR-2]; gain tap on sign × sign(r − ½) of the same edge [DR-3] over 2^(4+win) cycles, on equal counts of each residue half (no step when the flop gives one sign), 12-bit word, base step 2^step LSB (0.026 %) [DR-6] with a gear shift (doubles after three windows one way, halves at a reversal); in the first learn the DTC's mean delay held while the word walks, until the range trim search, and released at most 4.4 ps a 128-edge window; a learning channel's steps that the hold does not take capped at g / 64 (below); `rtrim` step on saturation (restart 3839 up, 3072 down), `cal_fail` when both saturate; held while `freeze` |
| `tt_fb` | fb | accum + lms + sign taken on fb's falling edge [DR-15] + Gray-coded fb-edge count; one input added, `dith` (default 0: the transistor loop's wrapper runs without it; the logic sets it wherever the gain tap learns) |
| `band_search` | ref | four SAR decisions (128, 128, 256, 512 cycles), the neighbour across the target over 512, a pair step when both read one way (at most two), the nearer of the two bands with the tie to the larger code [DR-1, DR-22; second plan review, case 2]; then the chosen band's counts at preset levels 0.42 and 1.38 V (512 cycles each, each started on a slip of the fb count, the same fb phase: within one count of the true figure): `gdev` [DR-14] |
| `pump_trim` | ref | pump code = round(dn / gdev) − 8, 0..15: Icp · K_VCO / N held at the design's value (dn 142 at reset: code 8 at 64.9 MHz/V, N = 15; chosen for bandwidth 1.31–2.64 MHz over the usable bands at tt, ss and ff with the detector gain measured into the drawn filter, note model-bw-low) [DR-5, DR-14] |
| `gain_scale` | ref | word(N) = word(N_base) · N_base / N, the gain word carried to a channel as its LO period (second plan review, case 1) |
| `seq` | ref | reset → ready → preset (pump off; capture of the word, trims and their N; tt_fb reset and reloaded with the scaled word) → band search and band gain → pump trim → close (lock detection on) → LMS after 128 cycles; a write to channel or band restarts from preset, and so does a lock lost and not raised again within 1024 cycles (8.5 µs: a slip relocks in place, an oscillator drifted past the control range searches again; case drift_past_rail) [DR-4], and a loop that never locks within 1024 cycles of closing (the never-locked watchdog: a full search again, `retries` counting the returns, saturating at 7, cleared by reset and by a channel or band write; cases ready_tied, wrong_first_band) [DR-23]; a calibration request runs the same at N_CAL = 14.75 (1770 MHz) with the gain tap on for 8192 cycles, the code dithered by a random LSB, and no lock reported (the watchdog off), then the channel |
| `lockdet` | ref | lock after four 64-cycle windows with count error ≤ 1, `pe_ok` every cycle and both signs [DR-11]; loss at a failed window, at once on a cycle whose error passes the 1 ns window, or at a ref − fb difference of ±2 since lock [DR-4] |
| `regs` | ref | channel, band and icp overrides, LMS steps and enables, calibration request (register 4 bit 7), gain preset at N_CAL, trim presets, pump-trim target dn; status: lock, cal_fail, band, state, cal_mode, gain word, trims, gdev and the pump code |
| `sync2`, `tt_logic` | both | two-flop synchronisers, a Gray count (decoded and registered in the ref domain: band_search and lockdet read it a ref cycle late, both ends of each window alike), the pe_ok retiming and tt_fb's static configuration (taken on fb while tt_fb is held in reset, settled then) are the only crossings; idle flops carry load enables, which the power bench's synthesis turns into sky130hd clock gates (note power-logic-budget) |

## pe_ok: every cycle's ref–fb error within 1 ns [DR-11]

Two flops in `tt_logic` and two delay lines in the analog IP (ports `ref_d`, `fb_d`: ref and fb
delayed by d). `pe_a`, clocked by fb_d, samples ref: 1 when ref rose before fb + d. `pe_b`,
clocked by ref_d, samples fb: 1 when fb rose before ref + d and is still high. pe_ok = pe_a ·
pe_b (pe_a through a sync2, pe_b retimed by ref 7.3 ns after ref_d): the error t_fb − t_ref lies
in [−min(d, t_high − d), d], t_high fb's high time (1.7–2.5 ns on transistors). The delay is two
sky130hd dlygate4sd3_1 in series; from the kit's Liberty tables (1.3 fF load, 23 ps slew) it is
1.03 ns at tt 25 °C 1.80 V, 2.00 ns at ss 100 °C 1.60 V and 0.72 ns at ff −40 °C 1.95 V. Any d in
0.5–2 ns separates a loop in lock (errors of picoseconds) from one off lock or slipping (errors
that sweep the period). The real-number model `model/rn/pedly_rn.sv` delays both by 1 ns.

What the transistor top (`spice/pll_top.spice`, track looptr's) needs, not done here: the two
delay lines (ref and fb each into two dlygate4sd3_1, or an equivalent 1 ns inverter chain), their
outputs to the logic's `ref_d` and `fb_d` inputs, and the preset level select below.

## The band's gain and the pump code [DR-14]

The filter's preset takes three levels, `pre_lvl` 0 vmid, 1 0.42 V, 2 1.38 V (taps beside vmid
in the bias block; in the model `lpf_rn`). After the band is chosen, band_search counts fb edges
for 512 cycles at each end level: gdev = 512 · 0.96 V · K_VCO / (2 N f_ref), about 8.5 at
62 MHz/V and N = 15, one count 12 % of it. Since the crossover goes as kpd · Icp · R1 · K_VCO /
(2N), holding Icp · gdev holds it against the band's gain, the channel and the corner's
oscillator; kpd and Icp·R1 are the pump's (its leaf). Both windows start on a slip of the
synchronised fb count, so both start at the same fb phase and gdev lies within one count of its
true figure (before, at random phases, within two: pending band-gain-count-phase). The pump code
reads 10 at full gain (gdev 8 at 1776 MHz at each corner) and 15 at 70 % gain (case
pump_trim_low_gain). The transistor top needs the preset level select (`pre_lvl[1:0]` from the
logic to the filter's preset switch and two level taps) — a port the analog IP does not have yet.

## The gain word between channels (second plan review, case 1)

The word is 16 T_LO / LSB: the LSB stays when the channel moves, T_LO does not. Each pass
through PRESET captures the word, trim and range trim in use with the N they ran at and loads
tt_fb with the word scaled to the N about to run (gain_scale). The gain tap learns wherever the
fraction is 0.05 or more from an integer and is frozen within 0.05; a near-integer channel runs
on the word learnt at the calibration channel (1770 MHz, fraction ¾, on request: register 4
bit 7) or at the last fractional channel, scaled. The host's gain preset is the word at 1770 MHz.
Wherever the gain tap learns (the calibration channel, and any channel 0.05 or more from an
integer) accum adds a random u, uniform in [0, 1) LSB, inside its truncation: at a fraction of
small denominator (¾, ¼, ⅝) the residues fall in a few classes and the noiseless loop's sign
decisions and truncation pattern on each are fixed, so the sign-sign tap found a median,
0.2-0.6 % off the mean (notes logic-cal-integer, at the calibration channel, and
logic-channel-dither, on channels). The dither costs 0.29 LSB (0.7 ps) rms of white timing error
on fb in lock on every learning channel, an estimate of about 0.23 ps rms of LO jitter in
quadrature (note logic-channel-dither); a near-integer (frozen) channel runs without it.
When the tap stops (the sequencer leaving LMS) lms
replaces the word by its running mean over about the last four windows, so the word carried to
the next channel is not one sample of the walk. The DTC's product on that edge takes the same
mean, also when the stop comes while the range trim search waits to apply its word (its word is
announced to accum only while gain_en is high; 5efaecd, found in the review of issue 29's logic:
before it, one edge's code at the entry to PRESET, with the pump off, came from the search's word;
no bench case reaches that state). Case cal_integer: preset 1 % off, calibration,
then 1800 MHz: word 3632 against the fitted 3633.4 (tt), held; case write_while_locked relearns at 1830 MHz after the
write from 1776 MHz: 3568 against 3571.3 (tt); cases learn_eighth_1755 and learn_eighth_1815
learn at fractions ⅝ and ⅛ from a preset 1 % off. The bench runs every case with each
corner's parameter file (Bench, below), and its misses are on the pending list.

## The gain word from reset [DR-20]

After a cold reset (rst_n) the IP learns the DTC's gain word by itself; a host writes only the
channel. `learnt` (register 8 bit 11, output of tt_logic) is 0 at the cold reset and rises when
tt_fb's gain tap has converged on any channel (lms `conv`: four reversals of the gain step taken at
the base step or twice it, counted since the word last restarted; the word off 0 and 4095; no
cal_fail; in the first learn, the range trim search below done). It is a reference-domain flop, so
tt_fb's reset at each PRESET, channel writes, relocks and calibration requests keep it; only rst_n
clears it. The learnt word, trims and their N are the base carried to later channels (the capture
at PRESET, as in the section above).

- A learning channel (0.05 or more from an integer) learns on the channel as before. While
  `learnt` is 0 (`fast`), the window is a quarter as long (64 fb cycles at win 4, K = 16 of each
  residue half), the gear starts at 256 LSB steps (the reset word lies 26 % under to 39 % over the
  DTC's), and once the walk has turned at a small step the step stays at most twice the base (a
  noisy short window then reverses rather than walking off again). The DTC's mean delay, g / 32
  codes, is held while the word walks (lms, "The mean delay held"): each step's LSBs go into an
  offset added to every code, so the LO does not take the walk up, and once the walk has turned
  the offset is released at max(1, g / 1024) LSB each 8 cycles (at most 4.4 ps a 128-edge
  window, within 10 ppm). The range trim search waits until the offset has been 0 for 255
  cycles; `conv` counts its reversals from then. A step the offset does not take (upward beyond
  what it holds, or any step of the relearn after the search) is capped at g / 64 a window.
- A near-integer channel (nint 15 with frac < 3277 or nint 14 with frac > 62259: 1794–1806 MHz,
  the only such region in 1750–1840 MHz) is not frozen while `learnt` is 0: once the gain tap
  runs (after the loop has closed and the offset tap has settled) accum runs period doublets
  (`split`): on isolated edges one LO period moves from the divider to the DTC (that
  cycle's division one shorter, the next edge's code gain / 16 codes larger, the following
  division one longer), so the doublet's edge is off by the DTC's error over one period and the
  edge after it, its return, is not; lms takes the sign of those two edges only, and a window ends
  when it holds K = 16 of each. A doublet fits on the residues below about 0.06–0.08 of the period
  (at least one class of any fraction of denominator up to 16), since the code's centre is
  gain / 32 (below); a doublet ends on the next edge, so the split ends on a pair boundary when
  `conv` rises, the word becomes its running mean and the tap freezes as on any near-integer
  channel. Here the gear starts at 64 LSB steps. A doublet's code carries a whole period on every
  other edge, so the codes' mean is (r + 1/2) g / 16 and a step of s moves it by s / 16 codes:
  the held offset takes 2 s (steps of 16 LSB or more) and takes twice as long to release. While
  the step is held and the walk has not yet turned, a window takes K / 4 of each (8 edges), so
  the walk from the reset word ends about a microsecond after the offset tap settles; otherwise
  a window lasts at least 128 cycles (64 after the search), an upward step that the offset does
  not hold is capped at g / 128 once the walk has turned, and the relearn after the search at
  g / 64. The range trim's step waits (at most 4096 cycles) until the residue is below 1/8
  (accum's `rlow`), where the doublets fit at the new trim too and the relearn starts at once
  (near an integer the residue crawls, and at residues near 1 the predicted word's error moved
  the LO 11-12.5 ps; note logic-split-first-learn).
  The modulus stays in 0..2 by construction (accum's header). The
  first form, a half-period split of the accumulator's step, leaves fb T/2 off on every other
  edge and does not learn (note logic-split-half-period).
- Lock is reported as before, on the reset word scaled to the channel: the word learns in lock.
  Until `learnt` the fractional spur is that of a word still walking (DR-20 measured −26 / −12 /
  −28 dBc at 1800.1 MHz for the former reset word; not rerun for this one); a host that needs the
  spur row waits for `learnt`. The walk does not carry the LO past 10 ppm after the lock flag
  beyond 40 µs from reset: the lock-time mode, on the LO's own phase, gives the model bench's
  lock_us 38.467 / 38.625 / 36.933 µs at tt / ss / ff (between-bands channels; `signoff sim` at
  26c9bf8 and the same in the CI-form run of 5e6fd5c), at most 38.62 µs over a scratch sweep of those
  channels at 26c9bf8, and on the near-integer channels at most 39.55 µs at ss, 36.75 at tt and
  39.06 at ff over scratch sweeps at 5676910 ("Lock time" below). What keeps it so: the mean
  delay held while the word walks (above; without it the LO came within 10 ppm up to 43.5 µs
  after reset at ss and ff, note logic-first-learn-lo-move; held by half on splits, up to 93 µs,
  note logic-split-first-learn), the reset word for the DTC's longest range, and the code
  r · gain / 16 (its centre, the code of residue 1/2, at gain / 32, not 128), so the delay at
  residue r is r T at any range trim and the search's trim step moves fb only by the law's error
  and the DTC's INL (the rtrim pin follows the restarted word on its edge; note
  logic-first-learn-trim7).

The host may still write the gain preset (register 5, the word at 1770 MHz) and the trim presets
(register 6), and request a calibration (register 4 bit 7). A write of register 5 replaces the
base word and sets `learnt` (the host's word is taken as the learnt one, and a near-integer
channel is then served frozen on it); a write of register 6 replaces the base trims and leaves
`learnt` as it is; a calibration keeps `learnt` (and sets it when the calibration converges). The
reset values are those of rtl/regs.sv's header: gain preset 1656 at 1770 MHz, trim 8, range
trim 7 (the DTC's longest range, so that the first learn never starts on a range short of a
period; the models' words there are 1582 / 1192 / 2246 at tt / ss / ff, so 1656 lies 39 % over
ss's and 26 % under ff's).

From reset values, channel only (`make logic` on the logic of 5676910 with the committed
parameter files, fitted from the model bench at 7fea8f3, cases reset_*; the word's error against
the bench's least-squares word at the channel and at the range trim it ends on, and `learnt`'s
rise, counted from the run's start):

| channel | tt | ss | ff |
|---|---|---|---|
| 1776 MHz (fraction 0.8) | −0.07 %, 59 µs, trim 3 | −0.10 %, 89 µs, trim 0 | −0.04 %, 71 µs, trim 5 |
| 1799.9 MHz (N 14.9992) | −0.03 %, 118 µs | +0.05 %, 169 µs | −0.02 %, 117 µs |
| 1800.1 MHz (N 15.0008) | −0.11 %, 101 µs | +0.00 %, 151 µs | −0.02 %, 119 µs |
| 1805 MHz (N 15 + 1/24) | +0.05 %, 67 µs | +0.01 %, 131 µs | −0.06 %, 97 µs |

Every run ends on the range trim the rule picks from the DTC's measured table (3 / 0 / 5).

The cases allow 0.35 % (model/spur.py reaches −42 dBc at 1800.1 MHz at 0.52 % at ss and 0.66 % at
tt and ff). The aim of a few tens of microseconds for the first learn is not met (59–169 µs; on
the near-integer channels see "Lock time"): the first learn and the relearn after the range trim
search are two walks, the held mean's release takes up to about 30 µs at ss before the search
(one LSB each 8 cycles on a word some 460 LSB over the DTC's) and about 60 µs on a split (the
offset held in full is twice as large; twice the rate read 10.8 ps in a window near 1800 MHz,
note logic-split-first-learn), a split's trim step waits for a residue below 1/8, and at a
near-integer channel a doublet fits only near the ends of the residue's sweep, once a sweep
(1200 edges at 1800.1 MHz). The cost in logic: 5038 → 6715 sky130hd cells (Yosys with bench/power_logic.ys on
the RTL of 1d07973 and of e572d4a), most of it the search's shift-add registers and the
doublet's adders.

## Range trim

After the first learn at the preset range trim r (7 from reset), the word g at channel N gives
the DTC's LSB, 16 T_LO / g. The DTC's full scale goes as 1 / (123 − 12 r): its sink has 126 − 12 r
mirror units (42 fixed, and legs of 48, 24 and 12 switched off by the trim's bits, each leg with
its own cascode), less about 3 for the charge each leg's cascode node takes from the ramp when
the sink starts (note dtc-range-spread). So the word at trim r′ is g (41 − 4 r′) / (41 − 4 r).
lms takes the lowest r′ whose word at 1750 MHz (the lowest channel, the largest word) is at most
3968, 4095 less 1/32 of full scale (room for the LSB's drift while the tap tracks):

    g · N · 256 · (41 − 4 r′)  ≤  3968 · (1750 / 120) · 256 · (41 − 4 r)

the left side from A = g × N (13 shift-add cycles) stepped down by 4A a trim, the right side one
of eight constants; the word restarts at g (41 − 4 r′) × round(2^16 / (41 − 4 r)) / 2^16 (13
shift-add cycles), and the gear relearns from 32 LSB steps. Adders and shifts only; about 35 fb
cycles with the tap held; once in each run while `learnt` is 0. After that a word that would
pass 4095 (or 3968 while split) steps the range trim as before (restart at 3839, or 3072
downward). The law's prediction from trim 7 lies within 2.9 % of the DTC's measured full scale
at every trim, fed by the bias block, over tt, ss and ff against typical, high, low and crossed
R and C, −40 to 125 °C and 1.71 to 1.89 V (18 pairings, scratch runs at 1f090f0, note
dtc-range-spread), and the search lands on the rule's trim in all 18; with the present models
it keeps trim 3 at tt, 0 at ss and 5 at ff, the rule's (the model bench at 7fea8f3: every spur
run ends there). The same rule is in the model bench (bench/model_dtc.sp) and the loop bench's
DTC preset (bench/loop.py).

## cal_fail [DR-21]

`cal_fail` (register 8 bit 1, output of tt_logic) is sticky in the reference domain: set from
tt_fb's synchronised cal_fail (lms: the word and the range trim both at an end), cleared only by
rst_n or a write of 1 to register 8 bit 1 (a failure still present sets it again on the next
cycle). A run whose word failed (cal_fail) or sits saturated (4095 with range trim 7, or 0 with
range trim 0) is never captured as the base at PRESET: the base keeps the last good word and trims
(or the reset preset). The sequencer's policy on failure: it serves the channel on that last good
word, scaled, and reports lock as usual; cal_fail reads 1 until the host clears it; `learnt` is
not changed (a failed first learn leaves it 0, so the next channel learns again). Cases:
calfail_near_integer (a host preset, the DTC at 30 %, a calibration request, then 1800.1 MHz:
cal_fail 1 at the end, the word the host's within 2 LSB), calfail_w1c (the same, cleared by the
host at cycle 22000: 0 at the end), calfail_from_reset (no host write, the DTC at 30 %: the first
learn fails at trim 7, a calibration fails again, cal_fail 1 and learnt 0 at the end); all three
pass with the tt, ss and ff parameter files and miss on the logic of 1d07973 (logic bench, trees of
58460c7, 4beb123 and e572d4a, and the same cases on 1d07973's RTL).

## Start-up, `ready` and the never-locked watchdog [DR-23]

The sequencer leaves READY only on `ready` (synchronised in tt_logic): the analog IP's start-up
timers say that the bias, the DTC and the oscillator's tail are up, so the band search never
counts during their start. Case ready_late holds fb and ready from the logic for 4 µs after the
enable (the extracted core's tail start, 3.5–4.0 µs): the search opens 68 cycles after ready and
the loop locks at every corner. Case ready_tied is the design review's failing case: ready tied
high while no fb edge comes for 4 µs; the first decisions read missing edges as a slow band, the
loop closes on a wrong band and never locks. The watchdog (no lock within 1024 cycles of CLOSE,
outside calibration) sends the sequencer back to PRESET for a full search, which finds the band:
two searches and lock at cycle 8447 / 8447 / 8319 at tt / ss / ff (logic bench at 7c6ffe8). Case
wrong_first_band runs the oscillator 2 % fast through the search and restores it at the close,
so the chosen band cannot reach the channel: retry and lock at 8576 / 7503 / 7442. The count of
returns is register 8 bits 14:12 (`retries`, from seq; tt_logic and regs carry it to status). The
watchdog's 1024 cycles against the first lock of a right band: closing to lock took 256–576
cycles over the 66 single-search runs that locked in the logic bench at f744d66 (three parameter
files), so a slow first lock is not retried.

## Lock time [DR-22]

`python3 bench/logic.py --lock-time --params FILE --channel-mhz F --phase-deg P --workdir D
[--cycles N]` starts from the IP's reset values with only the channel written and prints
`lock_us`, from reset release to the later of (a) the LO within 10 ppm for good and (b) the lock
flag. The 10 ppm rule runs on the LO's own phase, the oscillator model's LO cycles at each divider
edge against the channel's ideal: no divider edge after (a) at which the mean of the last 128
edges differs from the mean of the 128 before by more than 10 ppm of 128 reference periods
(10.7 ps), over every alignment of the windows. (fb's phase would not do: in lock fb follows ref
while the DTC's mean delay moves, and the LO takes the move up; note logic-first-learn-lo-move.)
It prints these with the word, trims, learnt, retries and the search's pair steps at the run's
end (the bench's docstring has the whole list); bias and DTC start-up (the models' times), band search with the
band's gain, the pump trim and the loop's settling are all inside it. The search is now 2848
reference cycles (23.7 µs) plus 544 a pair step and the band gain's two waits for a slip of the
count (up to 256 cycles each, about 75 on average): its first three decisions count 128, 128 and
256 cycles (note logic-search-windows: 64, 64, 128 gave more pair steps than they saved); the
pair's two 512-cycle counts decide the nearer band and the band gain's two set the pump code,
and stay. The band gain's windows start at the same fb phase (a slip of the synchronised count),
which brings gdev within one count of its figure (−0.81..0.73 counts over 8 channels × 8 phases
at each corner, against −1.17..1.53 at random phases; note logic-mid-fraction-gain-count) for
1.2 µs on average.

A scratch sweep of the lock-time mode at 26c9bf8 (16 000 cycles, long enough for `learnt`; the
model bench's fifteen between-bands channels for each parameter file, the midpoints between
neighbouring bands at 0.9 V plus 0.3 MHz, and 1758.72, 1762.0, 1783.40 MHz; start phases 0, 90,
180, 270°; the committed parameter files):

| parameters | runs | lock_us | runs with a pair step (never two) | without | LO within 10 ppm after the flag |
|---|---|---|---|---|---|
| tt | 104 | 29.48–38.47 µs | 5: 34.42–38.47 µs | 29.48–34.55 µs | 35 runs, by at most 1.72 µs |
| ss | 100 | 28.80–38.62 µs | 1: 38.62 µs (1752.621 MHz at 180°, flag 37.59) | 28.80–36.93 µs | 100 runs, by at most 3.17 µs |
| ff | 112 | 27.65–38.21 µs | 4: 35.06–38.11 µs | 27.65–38.21 µs (1773.369 MHz at 90°, flag 31.23) | 86 runs, by at most 7.58 µs |

The same sweep on the logic before the mean was held (4db089b) read 43.53 µs at ss (19 runs over
40) and 43.68 at ff (5 over).

On the near-integer channels (split, the gain learnt on period doublets) a scratch sweep of the
lock-time mode at 5676910 (24 000 cycles, 200 µs; 1794.05–1805.95 MHz in 0.1 MHz steps and,
at ss, 1799.505–1800.495 MHz in 0.01 MHz steps; start phases 0, 90, 180, 270°; the committed
parameter files):

| parameters | runs | lock_us | runs with a pair step (never two) | LO within 10 ppm after the flag | `learnt`: median, latest; runs without it in 200 µs |
|---|---|---|---|---|---|
| tt | 480 | 30.10–36.75 µs | 25: at most 36.75 µs | 463 runs, by at most 1.96 µs | 76.6, 119.8 µs; 7 (1796.25 and 1803.75 MHz) |
| ss | 480 | 30.70–39.55 µs | 2: at most 39.55 µs (1803.85 MHz at 180°, flag 38.07) | 480 runs, by at most 3.85 µs | 145.4, 196.1 µs; 6 (1796.25 MHz at each phase, 1799.85, 1800.05) |
| ff | 480 | 30.65–39.06 µs | 77: at most 39.06 µs (1796.45 MHz at 180°, flag 36.41) | 480 runs, by at most 4.73 µs | 90.4, 135.5 µs; 0 |
| ss, 1799.505–1800.495 MHz | 400 | 31.28–36.97 µs | 0 | 399 runs, by at most 4.06 µs | 158.0, 199.1 µs; 25 |

The same grids on the logic of 9ad003c (20 000 cycles; phases 0 and 180° only at tt and ff) read
5 of 480 runs over 40 µs at ss (40.66–93.22 µs), 6 of 240 at ff (40.23–40.74 µs) and 4 of 400
near 1800 MHz at ss (47.08–63.78 µs); the cases lock_time_split_1803p85 and
lock_time_split_1798p15 keep two of them (note logic-split-first-learn). At 1796.25 and 1803.75
MHz (1/32 from N = 15) the relearn after the range trim search can read zero sums window after
window and `learnt` stays 0 (9ad003c the same at 1796.25 MHz at ss). The aim of 20 µs is not reached: what is left is about 1.7 µs of
start-up (the models' bias and DTC, before the tail's start is counted), 0.5 µs of preset,
24–25 µs of search with its gain and 2.7 µs of close and lock detection, and at ff up to 7.6 µs
of the walk up (an upward step capped at g / 64 a window while the wrong word's spur fades); a
shorter search needs counts finer than whole fb edges over shorter windows. The model bench's
lock_us is the official figure.

Since fd66f0e a SAR decision that reads dev = 0, the trial band within one count of the target,
ends the SAR and measures the pair around that band at once: it was the one reading that could
mislead the search (at 1786.421 MHz and 90° the first trial, band 8, read "fast or exact" at 128
cycles, the SAR ran to 9/10 and stepped its pair twice, 41.46 µs by the fb rule of then). The
128-cycle first decisions against 64 and 256: note logic-search-windows. The 20 µs aim stays open
(pending logic-lock-time-aim).

## The word the logic leaves on the spur channels

The lock-time mode run for 40 000 cycles (333 µs) from reset values on the model bench's spur
channels, at 9797c81 with the committed parameter files (gain word / range trim / learnt_us):

| MHz | tt | ss | ff |
|---|---|---|---|
| 1751.5 | 3724 / 4 / 63.3 | 3851 / 2 / 80.6 | 3756 / 7 / 63.0 |
| 1776 | 3676 / 4 / 57.0 | 3796 / 2 / 124.2 | 3703 / 7 / 58.7 |
| 1795 | 3642 / 4 / 65.1 | 3951 / 1 / never | 3937 / 4 / never |
| 1799.9 | 3629 / 4 / 76.5 | 3758 / 2 / 136.2 | 3654 / 7 / 125.8 |
| 1800.1 | 3630 / 4 / 78.0 | 3754 / 2 / 176.6 | 3653 / 7 / 127.4 |
| 1805 | 3617 / 4 / 65.7 | 3741 / 2 / 138.9 | 3643 / 7 / 107.3 |
| 1812.5 | 3600 / 4 / 50.5 | 3722 / 2 / 91.2 | 3627 / 7 / 54.5 |
| 1839.1 | 3548 / 4 / 49.5 | 3663 / 2 / 101.9 | 3575 / 7 / 60.9 |

At 1795 MHz (fraction 0.958, inside the freeze zone of 0.05 from N = 15) the word is not learnt
within the run at ss and ff (learnt 0, range trims 1 and 4 against 2 and 7 on the other channels):
an open point of the gain-word logic. The model bench's frac_spur uses the word and trim its own
run of this mode leaves.

## Bench

`python3 bench/logic.py` (`make logic`) builds tt_logic with the real-number models (model/rn) in
Verilator (-j 1) once for each corner's parameter file (model/params/tt_params_tt.sv, _ss.sv,
_ff.sv) and runs every case in tests/cases/logic with each, bounded by reference cycles; it
prints `failures_tt`, `failures_ss`, `failures_ff` and `failures` over all three, each missed
case named with its parameter file and reason; a case that fails stays in. Every case starts
from the IP's reset values with only the channel written; a case that wants a host write says
so (gain_preset_pct, cal_at, w1c_calfail_at, write_at), and the bench reads register 8 between
writes as a host polling status. The models' assertions print `ASSERT <block>.<check>:` lines,
counted by name in each run: a case lists those it expects in expect_assert, and any other
firing, or a listed one that does not fire, is a failure. In Icarus it also runs the unit test
of the two dividers (bench/logic/tb_units.sv: gain_scale on 2000 seeded words and N of 14–16,
pump_trim on every gdev and dn in steps of 7, mismatches counted in failures) and the reset test
of the whole logic (unknown_outputs). `+trace=N` on the binary (or `trace = N` in a case) prints
the sequencer, band, pump code, word, trims and register 8 every N cycles. Cost: `signoff sim signoff/tanktune.toml logic --corner tt` at
9797c81 (three builds, 32 cases each, the unit and reset tests): 83.0 s CPU, 86.7 s wall, this
session's Verilator (failures_tt 1, _ss 0, _ff 2). A run costs 0.25–0.45 CPU s per 10 000
reference cycles (lock-time mode on the eight spur channels at each corner, 40 000 cycles a run:
1.0–2.0 s with Python's start) and a build 13–18 s; the lock-time mode builds once per work folder
(a stamp of its sources beside the binary).
