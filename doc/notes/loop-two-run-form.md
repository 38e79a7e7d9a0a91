# Loop: the settling run of the two-run form (bench/loop_settle.py)

**What it is.** The specification (section The check) lets two runs stand in for the whole
transistor settling run where that takes over 30 minutes a corner: a settling run with the
oscillator and dividers behavioural, fitted to their transistors at that corner, every other block
on transistors; and ten reference cycles on transistors alone started in lock (bench/loop.py,
track looptr). This note is about the first. bench/loop.py calls it with its band, lock voltage,
range trim and gain word:

    bench/loop_settle.py --header H --netlist N --workdir D --channel-mhz F --band B
                         --vctrl-preset V --rtrim R --gain-word G [--png P]

**The oscillator and dividers with no carrier** (bench/behav/vcodiv.sp with
bench/behav/divchain_cosim.sv). The LO phase is integrated, theta = fch t + q, where only the
deviation q = integral of (f_LO(vctrl) - fch) dt is a node (a current into 1 nF, 1 V a cycle), so
it stays near the phase error and the tolerance costs no phase. div rises where theta crosses the
LO cycle that ends the division (nxt, plus the measured delay of div after the LO edge), over a
ramp as long as the measured rise; the logic side (Icarus, in the deck's single d_cosim with
rtl/tt_fb.sv) holds div high for the measured high time, takes mod 7 LO periods after div rises
as the counter does (its schematic's sampling rule) and moves nxt on by 14 + mod. The div edge
is analog, so its time does not depend on when the co-simulation sees it. With no 3.6 GHz
waveform the time step follows the transistor blocks (DTC ramp, detector, pump, sign flop).

**The fit, in the same run** (benches share no results; no cache):
- bench/loop_settle_fit.sp: the IP's front end as pll_top wires it (bias block, oscillator in the
  band, div2, six LO buffers with their loads, presc23, pscnt at /15, the DTC as div's load).
  vctrl: 30 ns of start-up 120 mV under the preset (the tank's start-up drift, about 1.4 MHz at
  the LO over 25 ns, fades there; not fitted), then the preset +-80 mV in 40 mV levels of 12 ns.
  Each level's frequency is taken over one whole division (15 periods of the prescaler's clock):
  over shorter windows the prescaler's load pattern moves the LO edges by about 0.5 MHz. A cubic
  through the five levels is f_LO(vctrl) (straight beyond them); the same run gives div's delay
  (82 ps at tt), its rise and fall (34 and 23 ps, 20-80 %), its high time (3.39 ns) and the vctrl
  input's capacitance (AC at the operating point, 14.3 fF). About 60 CPU s at tt (session).
- bench/loop_settle_pump.sp: the drawn filter's R and C as bench/model_lpf.sp reads them, and the
  detector with the pump fed by the bias block at trim 8, out at the preset: charge a cycle at fb
  delays of -20, 0, +20 ps gives kpd*Icp (180.6 uA at tt against Icp 191 uA: kpd 0.946) and the
  static offset (+17.5 ps at tt). About 13 CPU s.

**The settling run** (bench/loop_settle.sp): a 60 ns open-loop run of the same deck (vctrl held)
finds the fb grid and checks the gain word (below), the reference is placed 200 ps ahead, then the closed run goes from the preset
(vctrl, the pump node and C1 at the preset by .ic) to 1.6 us, where the reference is delayed by
50 ps, and on to 2.2 us. bench/lockcheck.py judges lock, its rule unchanged, on the 32 cycles
before the step.

**step_agree_pct.** e_k = t_fb - t_ref (lockcheck's pairing); e0 = mean of e_k over the 32 cycles
before the step; m(t) = model/loop.py phase_step() for a -50 ps reference step, with kpd*Icp and
the filter measured above, C3 plus the measured vctrl load, K_VCO twice the fitted LO slope over
80 mV at the settled vctrl, N the channel's. step_agree_pct = 100 max |(e_k - e0) - m(t_k - t_k0)|
/ 50 ps over the 0.59 us after the step (70 cycles).

**The gain word: the loop bench's preset does not cancel the DTC.** From the open-loop run the bench
reads the gain word that cancels the DTC in this deck: each fb interval minus its div interval is
the DTC's delay change, which should be (N - N_k) LO periods; their least-squares ratio, times the
word given, is `gain_word_in_loop`. A run at tt with 3707 (the word from the first cut's 600 ps
full scale) gave uniform fb intervals (8.3335, 8.3336, 8.3331 ns) and locked with 2.2 ps rms; with
2966 (bench/loop_dtc.sp's end points, 813.9 and 1588.2 ps at codes 0 and 255, rtrim 4: 3.04 ps)
the intervals were 8.356, 8.358, 8.244 ns, a 20 % gain error, and the bench read 3700. At the
dtc leaf of 42b20f3's tree (f60ede7), open-loop runs only (`--stop-after-open`, channel 1776 MHz):

| corner | rtrim | word from loop_dtc.sp end points | word in the loop (this bench) | LSB in the loop |
|---|---|---|---|---|
| tt | 4 | 2966 (3.04 ps) | 3700 | 2.43 ps |
| ss | 4 | 1769 (5.09 ps) | 3173 | 2.84 ps |
| ff | 6 | 3746 (2.41 ps) | 4053 | 2.22 ps |

Cause (found by the operating points): bench/loop_dtc.sp sets `.options rshunt=1e9` (as
bench/loop_tr.sp does, for the whole deck's operating point). The DTC's bias filter (four triode
nfets, about 1 MOhm or more at rest, 14 pF) carries no DC current, so a 1 GOhm shunt on its gate
node pulls it down: xd.ibf 0.969 V against 1.018 V at its ib pin (tt), the sink current falls and
the LSB grows. The same deck without rshunt gives 762.8 and 1383.0 ps at codes 0 and 255 (2.432 ps,
word 3704), as the loop reads. Not code settling: the same deck with the code stepping 0 -> 128 ->
0 each cycle, 1.5 ns after the input edge, gives 813.9 and 1199.6 ps, its static values. The fix
belongs to the loop bench (looptr's decks: no shunt on the DTC's filter, or that node set at its
ib pin's voltage); with the words it gives now the settling run would start 20 % (tt) to 44 % (ss)
off in gain and could not lock. The settling run takes the word it is given (the LMS is off, as in
the transistor loop); `--gain-in-loop` runs it with the word it reads instead (what the LMS would
settle to), and both words are printed.

**Why 1.6 us before the step.** From 200 ps the error crosses zero near 200 ns and swings to about
-33 ps (the charge on C1 comes back through R1): at 1.0 us the last 32 cycles still drift by 9.9 ps
(a trial run at tt), against lockcheck's 2 ps. The lock rule is unchanged; the run is long enough
for it.

**Numerics.** With XSPICE devices ngspice lowers trtol to 1; the deck sets
`xtrtol=3` in its control section (a run folder's .spiceinit is not read under signoff) with a largest step of 30 ps. Against a 5 ps, trtol 1 reference run, fb
edges of the open-loop deck moved by 1.3 ps spread (trtol 3, 30 ps), 3.6 ps (trtol 1, 30 ps) and
7.8 ps (trtol 7, 30 ps); 50 and 100 ps steps moved them by 16 and 30 ps, mostly in the DTC's
plate step and sink start. The per-cycle pattern of e_k at lock (1.7 ps rms at tt) is the same in
a trtol 1, 20 ps run: it is the DTC's (INL with the noise-shaped code), not numerical noise. The
co-simulation lags ngspice by a few ps where a step is rejected ("XSPICE time is behind vtime",
hundreds a run): the only timing that passes through it is the code's arrival within its 8 ns
cycle and the div pulse's end, so the bench counts the lags (cosim_lags) and does not fail on
them. Two Icarus instances cannot run in one ngspice process ("This VVP simulation has already
run"): the logic and the divider's digital half are one module (bench/behav/settle_cosim.sv).

**Cost** (session ngspice, this machine): closed run 113 CPU s per simulated us at tt (2.2 us:
about 250 s), fit 60 s, pump 13 s, open 6 s: about 330 CPU s a corner, over the track's aim of
about 180 s. The time goes in the transistor blocks' device evaluations (about 320 devices, 0.75 ms
an iteration, 45 time points a ns, most at the 30 ps largest step); the full transistor loop costs
210-250 CPU s a us in the same build. At CI's 3-4x: about 20 minutes a corner.

**Figures** (each from `python3 bench/loop_settle.py` on signoff's header and netlist of the corner,
session ngspice, channel 1776 MHz): see the table at the end, filled from the runs named.
