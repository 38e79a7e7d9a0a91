# Loop: the settling run of the two-run form (bench/loop_settle.py)

**What it is.** The specification (section The check) lets two runs stand in for the whole
transistor settling run where that takes over 30 minutes a corner: a settling run with the
oscillator and dividers behavioural, fitted to their transistors at that corner, every other block
on transistors; and ten reference cycles on transistors alone started in lock (bench/loop.py). This note is about the first. bench/loop.py calls
it with its band, lock voltage, range trim and gain word:

    bench/loop_settle.py --header H --netlist N --workdir D --channel-mhz F --band B
                         --vctrl-preset V --rtrim R --gain-word G [--png P]

**The oscillator and dividers with no carrier** (bench/behav/vcodiv.sp with
bench/behav/divchain_cosim.sv). The LO phase is integrated, theta = fch t + q, where only the
deviation q = integral of (f_LO(vctrl) - fch) dt is a node (a current into 1 nF, 1 V a cycle), so it
stays near the phase error and the tolerance costs no phase. div rises where theta crosses the LO
cycle that ends the division (nxt, plus the measured delay of div after the LO edge), over a ramp as
long as the measured rise; the logic side (Icarus, in the deck's single d_cosim with rtl/tt_fb.sv)
holds div high for the measured high time, takes mod 7 LO periods after div rises as the counter
does (its schematic's sampling rule) and moves nxt on by 14 + mod. The div edge is analog, so its
time does not depend on when the co-simulation sees it. With no 3.6 GHz waveform the time step
follows the transistor blocks (DTC ramp, detector, pump, sign flop).

**The fit, in the same run** (benches share no results; no cache):
- bench/loop_settle_fit.sp: the IP's front end as pll_top wires it (bias block, oscillator in the
  band, div2, six LO buffers with their loads, presc23, pscnt at /15, the DTC as div's load). vctrl:
  30 ns of start-up 120 mV under the preset (the tank's start-up drift, about 1.4 MHz at the LO over
  25 ns, fades there; not fitted), then the preset +-80 mV in 40 mV levels of 12 ns. Each level's
  frequency is taken over one whole division (15 periods of the prescaler's clock): over shorter
  windows the prescaler's load pattern moves the LO edges by about 0.5 MHz. A cubic through the five
  levels is f_LO(vctrl) (straight beyond them); the same run gives div's delay (82 ps at tt), its
  rise and fall (34 and 23 ps, 20-80 %), its high time (3.39 ns) and the vctrl input's capacitance
  (AC at the operating point, 14.3 fF). About 60 CPU s at tt (session).
- bench/loop_settle_pump.sp, after the closed run: the drawn filter's R and C as bench/model_lpf.sp
  reads them; the detector with the pump fed by the bias block at trim 8, out held at the run's
  settled vctrl (as bench/model_cp.sp holds it at 0.9 V): charge a cycle at fb delays of e0 - 20, e0
  and e0 + 20 ps, e0 the run's static phase error, gives kpd*Icp near lock where the loop sits; and
  Icp (up and down alone). About 14 CPU s.

**The settling run** (bench/loop_settle.sp), after the fit: a 60 ns open-loop run of the same deck
(vctrl held) finds the fb grid and checks the gain word (below), the reference is placed 200 ps
ahead, then the closed run goes from the preset (vctrl, the pump node and C1 at the preset by .ic)
to the step (--t-step-us), where the reference is delayed by 50 ps, and on for 0.6 us.
bench/lockcheck.py judges lock, its rule unchanged, on the 32 cycles before the step.

**step_agree_pct.** e_k = t_fb - t_ref (lockcheck's pairing); e0 = mean of e_k over the 32 cycles
before the step; m(t) = model/loop.py phase_step() for a -50 ps reference step, with kpd*Icp and the
filter measured above, C3 plus the measured vctrl load, K_VCO twice the fitted LO slope over 80 mV
at the settled vctrl, N the channel's. step_agree_pct = 100 max |(e_k - e0) - m(t_k - t_k0)| / 50 ps
over the 0.59 us after the step (70 cycles). kpd*Icp is the model bench's measure (out held by a
source) taken about e0, the run's lock point, rather than about 0 ps: the gain is not flat in the
delay (ss: 139.1 uA about 0 ps, 110.9 uA about -69 ps). Into the drawn filter instead of a source
the pump gives less (ss, a scratch deck with the filter and the vctrl load, 3 cycles a delay: 119.7
uA about 0 ps, 87.9 uA about -69 ps, zero charge at -39 ps); the model's loop law does not hold that
(the model bench measures into a source), and that deck's 3-cycle steps are shorter than R1 C2
settles, so it is not used. Runs with the gain about 0 ps read step_agree_pct 13.85 (tt, word 3707,
leaves before f60ede7), 29.15 (ss) and 29.64 (ff, 238.9 uA); with the filter deck's 87.9 uA ss read
32.31.

**The ss loop sits 69 ps early** (found and fixed since in the pump: doc/notes/loop-ss-static-error.md). At ss the settling run settles (drift 0.5 ps, rms 3.8 ps)
with e0 = -69.3 ps, so lockcheck's |e| < 30 ps fails (locked 0). The pump deck (out held by an ideal
source) nulls at +5 to +14 ps. The detector and pump driving the drawn filter instead (a scratch
deck, ideal 120 MHz edges, fb at a fixed delay, charge on C1, C2 and C3 over 8 cycles at ss) give
-2.6 fC a cycle at -69 ps and +4.9 fC at 0 ps (null near -45 ps), where the ideal source gives -9.4
and -0.7 fC: into the filter the pump adds about +5.6 fC a cycle, about 50 ps of phase at its gain.
The rest (to -69 ps) is not found (the DTC's fb edge and the sign flop's load are the differences
left). The filter's own leakage at ss is 0.1 nA (op). The cause in the pump (its output swings about
20 mV on C2 each pulse while the dump buffer holds the dump node) was open here (found since: doc/notes/loop-ss-static-error.md); at tt
the same shift is about -14 ps (e0 +3.1 ps against a +17.5 ps null).

**The gain word: the loop bench's preset does not cancel the DTC.** From the open-loop run the bench
reads the gain word that cancels the DTC in this deck: each fb interval minus its div interval is
the DTC's delay change, which should be (N - N_k) LO periods; their least-squares ratio, times the
word given, is `gain_word_in_loop`. A run at tt with 3707 (the word from the first cut's 600 ps full
scale) gave uniform fb intervals (8.3335, 8.3336, 8.3331 ns) and locked with 2.2 ps rms; with 2966
(bench/loop_dtc.sp's end points, 813.9 and 1588.2 ps at codes 0 and 255, rtrim 4: 3.04 ps) the
intervals were 8.356, 8.358, 8.244 ns, a 20 % gain error, and the bench read 3700. At the dtc leaf
of 42b20f3's tree (f60ede7), open-loop runs only (`--stop-after-open`, channel 1776 MHz):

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
word 3704), as the loop reads. Not code settling: the same deck with the code stepping 0 -> 128 -> 0
each cycle, 1.5 ns after the input edge, gives 813.9 and 1199.6 ps, its static values. Fixed in the
loop bench at 1bd5cb1 (bench/loop_dtc.sp with no shunt, the filter held at its DC value in the whole
deck; doc/notes/loop-rshunt-dtc-filter.md): it now gives 3750 (tt) and 3202 (ss), within 2 % of what
this bench reads (3700, 3154-3173), and 3767 at ff with rtrim 7 (not read here); before it, the
settling run would have started 20 % (tt) to 44 % (ss) off in gain. The settling run takes the word
it is given (the LMS is off, as in the transistor loop); `--gain-in-loop` runs it with the word it
reads instead (what the LMS would settle to), and both words are printed.

**Why 2.0 us before the step.** From 200 ps the error crosses zero near 200 ns and swings to about
-33 ps (the charge on C1 comes back through R1): at 1.0 us the last 32 cycles still drift by 9.9 ps
(a trial run at tt), against lockcheck's 2 ps; at 1.6 us the mean error still rises by about 1 ps in
250 ns (below, Numerics), so the step was put at 2.0 us, the run ending at 2.6 us. Since
c97066c the step is at 4.0 us (the run ends at 4.6 us) and lock is judged over the 120 cycles
before it, with lockcheck's bounds (2 ps of drift across the whole window): the note "Top: the
settling run's lock verdict at tt turns on a 2 uV change of its preset" gives the reasons and
runs. The figures and costs below are those of the 2.0 us step.

**Numerics.** With XSPICE devices ngspice lowers trtol to 1; the deck sets `xtrtol=3` in its control
section (a run folder's .spiceinit is not read under signoff), with a largest step of 30 ps. Against
a 5 ps, trtol 1 reference run, fb edges of the open-loop deck moved by 1.3 ps spread (trtol 3, 30
ps), 3.6 ps (trtol 1, 30 ps) and 7.8 ps (trtol 7, 30 ps); 50 and 100 ps steps moved them by 16 and
30 ps, mostly in the DTC's plate step and sink start. The per-cycle pattern of e_k at lock (about 2
ps rms at tt) is mostly the DTC's (INL with the noise-shaped code): the closed tt run of the final
leaves rerun with trtol 1 and 20 ps steps (467 CPU s for 319) gave 1.77 ps rms against 2.05 over the
lock window, the two patterns correlated 0.73. That pattern makes lockcheck's drift figure (the
slope over 32 cycles times 31) scatter by about 1.2 ps (one sigma) from window to window, against
its 2 ps bound: over the last 300 ns before a step at 1.6 us the tt run's windows read 0.2 to 2.3 ps
(2.11 at the step: locked 0), the trtol 1 run's 0.3 to 5.5 (0.16 at the step: locked 1), while the
mean error still rose by 1.2 ps in 250 ns (the slow tail). The lock rule stays as it is; the step is
at 2.0 us (below) so that the tail is spent. The co-simulation lags ngspice by a few ps where a step
is rejected ("XSPICE time is behind vtime", hundreds a run): the only timing that passes through it
is the code's arrival within its 8 ns cycle and the div pulse's end, so the bench counts the lags
(cosim_lags) and does not fail on them. Two Icarus instances cannot run in one ngspice process
("This VVP simulation has already run"): the logic and the divider's digital half are one module
(bench/behav/settle_cosim.sv).

**Cost** (session ngspice, this machine, step at 2.0 us, 2.6 us in all): fit 56-64 CPU s, open
11-13 s, closed 331-374 s (127-144 CPU s per simulated us), pump 14-18 s: 413-470 CPU s a corner,
over the aim of about 180 s (with the step at 1.6 us: 405-470 s on a busier machine). The
time goes in the transistor blocks' device evaluations (about 320 devices, 0.75 ms an iteration,
45 time points a ns, most at the 30 ps largest step); the full transistor loop costs 210-250 CPU s
a us in the same build. At CI's 3-4x: 25-32 CPU-minutes a corner for this run alone.

**Figures.** `SIGNOFF_CORNER=C python3 bench/loop_settle.py --header H --netlist N --channel-mhz
1776 ...` on signoff's headers and the netlists of the leaves at 42b20f3 (dtc of f60ede7), session
ngspice, step at 1.6 us (`--t-step-us 1.6 --tstop-us 2.2`), the gain word the open-loop run reads
(the loop bench's preset is off, above):

| corner | band, vctrl preset, rtrim, word | locked | e0 (ps) | rms (ps) | drift (ps) | settle (ns) | vctrl (V) | kpd*Icp (uA) | model bw / pm | step_agree_pct | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10, 0.785 V, 4, 3700 | 0 (drift) | +3.14 | 2.05 | 2.11 | 467 | 0.7874 | 189.4 | 1.755 MHz / 60.8 deg | 16.06 | 409 |
| ss | 10, 1.0405 V, 4, 3173 | 0 (e0) | -69.30 | 3.83 | 0.51 | (never inside 30 ps) | 1.0459 | 110.9 | 1.248 MHz / 60.8 deg | 26.05 | 408 |
| ff | 12, 0.9261 V, 6, 4053 | 1 | +0.71 | 1.06 | 1.87 | 725 | 0.9316 | 237.5 | 1.806 MHz / 61.1 deg | 29.33 | 469 |

Kvco (oscillator, 80 mV about the lock point): 58.1 (tt), 58.8 (ss), 55.5 (ff) MHz/V; vctrl load
14.3, 13.1, 14.4 fF; filter R1 31.26 / 37.42 / 26.10 kOhm, C1 12.92 / 14.47 / 11.44 pF.

The same with the step at 2.0 us (the default, 2.6 us in all), the leaves at 53d1fbe (the
detector's `off` port tied low, the pump and filter of DR-14: R1 46.8 kOhm, C1 6.61 pF, Icp 163 uA
at tt):

| corner | band, vctrl preset, rtrim, word (read in the loop) | locked | e0 (ps) | rms (ps) | drift (ps) | settle (ns) | vctrl (V) | kpd*Icp (uA) | model bw / pm | step_agree_pct | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10, 0.785 V, 4, 3700 (3630) | 0 (drift) | -1.28 | 2.17 | 3.28 | 458 | 0.7873 | 158.7 | 2.194 MHz / 60.1 deg | 17.61 | 423 |
| ss | 10, 1.0405 V, 4, 3173 (3136) | 0 (e0) | -37.29 | 5.47 | 1.89 | (never inside 30 ps) | 1.0456 | 110.6 | 1.825 MHz / 59.3 deg | 24.78 | 413 |
| ff | 12, 0.9261 V, 6, 4053 (4031) | 1 | -4.27 | 1.56 | 0.30 | 458 | 0.9312 | 235.4 | 2.634 MHz / 60.6 deg | 24.33 | 470 |

At tt the error sat flat at -4.8 ps (window drift under 0.8 ps, rms 1.1-1.6 ps) from 1.25 to
1.78 us, then rose by 3 ps with its rms growing to 2.3 ps from about 1.8 us on, so the window
before the step read 3.28 ps: locked 0. The cause is not found: the DTC's start-up bypass is off
from the operating point (its timer node at 0 V), the oscillator and dividers are static in the
model; left are the DTC's bias filter (a 10 kHz corner) drifting under the sink's kicks and the
co-simulation's lags (509 in the run).
