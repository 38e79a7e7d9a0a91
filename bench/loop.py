#!/usr/bin/env python3
"""loop bench: the transistor loop at one corner, in the specification's two-run form.

The specification (section The check): where the whole transistor settling run takes over 30
minutes a corner, two runs serve: the settling run with behavioural oscillator and dividers fitted
at that corner (bench/loop_settle.py), and ten reference cycles on transistors
alone, started in lock, which show the right count and a correction of the right sign (this
script, deck bench/loop_tr.sp). Every transistor run below is the whole analog IP
(spice/pll_top.spice, each leaf as netlisted) with the fb-domain logic (rtl/tt_fb.sv, LMS off)
through d_cosim; the decks are plain ngspice files under bench/ and this script writes only their
parameter includes, runs them and reads their results.

  0. (First, as its runs also give the DTC's bias filter's DC values that every whole-IP run holds
     through its operating point: the DTC gain preset of 2.)
  1. Band preset (bench/loop_tr.sp, vctrl held): the LO frequency of the IP as built with vctrl at
     V_TARGET, band by band as a search bounded by count (at most 8 runs): bands 4 and 11 first,
     then the two bands around the linear estimate, until two adjacent bands bracket the channel;
     of those the band whose LO lies nearer the channel is chosen, the band search's last rule
     (rtl/band_search.sv). The oscillator is measured in place, loaded by its own divider
     (doc/notes/loop-band-preset-load.md).
  2. DTC gain preset (bench/loop_dtc.sp): the DTC fed by the bias block as wired [DR-13], delay at
     codes 0 and 255; range trim chosen as rtl/lms.sv chooses it [DR-12]: the word learnt at the
     reset preset (rtl/regs.sv, range trim 7) gives the search's pick, the lowest trim r' whose
     word at 1750 MHz, predicted by its law g (41 - 4 r') / (41 - 4 r), is at most 3968; the DTC
     is measured again there, then one step up while the gain word 16 T_LO / LSB would pass 4095,
     cal_fail (bench fails) past 7. Gain word in 1/16 code per LO period, as rtl/accum.sv takes it.
  3. Lock voltage and grid (bench/loop_tr.sp, vctrl held to T_HOLD, one run): at a first guess
     of the lock voltage (K0_LO), the LO frequency early and at T_HOLD; the lock voltage from the
     secant through the band preset's point; the grid of fb edges at that voltage from this run's
     edges scaled by the LO's relative change (the reference's placement, a few ps off at most;
     the closed run's measured first error is what counts). The closed run's LO before release
     gives the residual error (freq_err_ppm).
  4. Ten reference cycles (bench/loop_tr.sp, closed): the grid run's deck at the lock voltage,
     its filter held there until T_HOLD, then released; the reference leads fb's grid
     by OFFSET_PS, so the loop starts in lock with a small phase error (fb late). It shows
       count_ok  every divider period after release counts the LO cycles that the channel's
                 divide sequence calls for: 14 + mod, mod from a model of rtl/accum.sv fed with
                 bench/channel.py's words, aligned by the fb edge count since reset (the deck's
                 own mod outputs checked against the same model half a reference period after
                 each fb edge, at the edges whose sample time lies inside the run [DR-26]:
                 bench/lockcheck.py count_check);
       sign_ok   the correction has the right sign: vctrl and C1 (the pump's net charge) rise
                 after release and the mean phase error of the last three cycles is smaller than
                 that of the first three by more than 5 ps and more than three times the drift
                 that the residual frequency error alone gives over the ten cycles.
  5. The settling run (bench/loop_settle.py), beside 4. (it needs only 3.'s lock voltage, so
     the two run side by side), with this bench's band, lock voltage and range trim,
     and the gain word the LMS would hold in lock: its open-loop run reads the word that cancels
     the DTC in the loop (--gain-in-loop), which the settling run then uses in place of 2.'s
     (at ss, trim 0, the DTC's step in the loop gives 3719 where its step alone gives 3683:
     doc/notes/loop-step-agreement-ss-trim0.md); it prints the lock figures
     (bench/lockcheck.py's rule and bounds, judged over the last 120 reference cycles before its
     phase step at 4.0 us), step_agree_pct, gain_word_used and gain_word_in_loop.

Figures (`name = number`): band, vctrl_lock_v, freq_err_ppm, rtrim, gain_word, dtc_lsb_ps,
count_ok, sign_ok, err_first_ps, err_last_ps, dvctrl_mv, dnc1_mv, full_run_cpu_min (what the whole
transistor settling run of --full would take at the closed run's CPU rate), tr_cpu_s (the
transistor runs' CPU seconds), then the settling run's lines (locked, phase_err_ps, phase_rms_ps,
settle_ns, vctrl_v, step_agree_pct, settle_cpu_s and its measured parameters) with `locked` replaced by: 1 only when the settling run
locked AND count_ok AND sign_ok. Exit non-zero when any simulation fails or a figure is missing.

--full (or LOOP_FULL=1, make loop-full; not in CI): the whole transistor settling run, the same deck
closed for FULL_US with a 200 ps initial error, judged by bench/lockcheck.py.
Env: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD (signoff sets them),
CHANNEL_MHZ (default 1776), TANKTUNE_PLOT (a PNG: the full run's lock transient with --full, else
the settling run's), LOOP_JOBS (ngspice runs at a time, 2 at most; default 2), LOOP_EDGES (a file
for the closed run's edges and mod steps, the count check's test input: tests/lockcheck_end.py).
"""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import channel  # noqa: E402
import lockcheck  # noqa: E402

HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
WORK = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "work", "loop")))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
CHANNEL_MHZ = float(os.environ.get("CHANNEL_MHZ", "1776"))
PLOT = os.environ.get("TANKTUNE_PLOT")
JOBS = int(os.environ.get("LOOP_JOBS", "2"))   # ngspice processes at a time (at most 2)
EDGES = os.environ.get("LOOP_EDGES")     # a file for the closed run's edges (tests/cases/)

T_REF = 1 / channel.F_REF
V_TARGET = 0.9                    # vctrl during band search (vmid, the preset)
K0_LO = 30e6                      # first guess of the LO gain, Hz/V (about half the vco's Kvco)
RTRIM_RESET = 7                   # rtl/regs.sv: rtrim preset at reset
WORD_SEARCH = 3968                # rtl/lms.sv: the range trim search's bound on the word at 1750 MHz
GAIN_MAX = 4095                   # 12-bit gain word
T_LO_START = 6e-9                 # the LO is counted from here (the kicked tank runs by 4 ns)
N_LO = 16                         # LO periods counted in a band-preset run
F_LO_MIN = 1.4e9                  # band-preset runs are long enough for LOs down to this
BAND_RUNS = 8                     # the band search's bound, in runs
T_HOLD = 40e-9                    # filter held at the lock voltage until here (amplitude settled)
OFFSET_PS = 60.0                  # fb late against the reference at release (linear range)
N_CYC = 10                        # reference cycles after release
FULL_US = 2.0                     # --full: the whole transistor settling run
FULL_OFFSET_PS = 200.0


def log(*a):
    print(*a, file=sys.stderr, flush=True)


CPU = {"tr": 0.0}


def bits(prefix, value, width):
    return " ".join("%s%d=%d" % (prefix, i, (value >> i) & 1) for i in range(width))


def ngspice(folder, deck, inc_name, inc_lines, kind="tr"):
    """Write the deck's include into its own run folder and run the plain deck there; its stdout.
    No wall-clock bound [DR-19]: a run ends at its stop time or by ngspice's own limits."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, inc_name), "w") as f:
        f.write("* written by bench/loop.py for bench/%s\n" % deck)
        f.write(".include %s\n.include %s\n" % (HEADER, NETLIST))
        f.write("\n".join(inc_lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        # read where signoff sets no SPICE_USERINIT_DIR (its own .spiceinit puts the root on
        # the sourcepath the same way)
        f.write("set ngbehavior=hsa\nset num_threads=1\nset sourcepath=( . %s )\n" % ROOT)
    # the run's own CPU time from its exit status (other runs go on in parallel threads)
    logf = os.path.join(folder, "run.log")
    with open(logf, "w") as lf:
        p = subprocess.Popen(["ngspice", "-b", os.path.join(HERE, deck)], cwd=folder,
                             stdout=lf, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    CPU[kind] = CPU.get(kind, 0.0) + cpu
    out = open(logf).read()
    r = p
    if r.returncode != 0 or re.search(r"(simulation\(s\) aborted|Timestep too small|"
                                      r"XSPICE time is behind vtime|^\s*Error: (?!measure))",
                                      out, re.M | re.I):
        raise RuntimeError("%s failed in %s (see run.log)" % (deck, folder))
    log("loop: %s in %s: %.1f CPU s" % (deck, os.path.relpath(folder, WORK), cpu))
    return out


def result(out, tag):
    """The numbers of the RESULT line `tag`; a measure that failed (-1) raises."""
    m = re.search(r"^%s\s+(.*)$" % tag, out, re.M)
    if not m:
        raise RuntimeError("no %s line" % tag)
    vals = [float(x) for x in m.group(1).split()]
    if any(v < 0 for v in vals):
        raise RuntimeError("%s: a measure failed (%s)" % (tag, m.group(1)))
    return vals


# ---------------------------------------------------------------------------------------------
# transistor runs of bench/loop_tr.sp

def vvp():
    """The fb-domain logic for d_cosim (make rtl builds it)."""
    path = os.path.join(ROOT, "build", "rtl", "tt_fb_cosim.vvp")
    if not os.path.exists(path):
        raise RuntimeError("build/rtl/tt_fb_cosim.vvp is missing (make rtl)")
    return path


IBF = {}              # the DTC's bias filter at DC (bench/loop_dtc.sp): ibm1, ibm2, ibm3, ibf
VIBF = {}             # the oscillator's tail gate filter at DC (bench/loop_vco_op.sp): rf1, rf2, rf3, ibf


def vco_filter_dc():
    """The oscillator's tail gate filter at DC, from an operating point with no shunt."""
    out = ngspice(os.path.join(WORK, "vco_op"), "loop_vco_op.sp", "loop_vco_op.inc", [])
    VIBF.update(zip(("vrf1", "vrf2", "vrf3", "vibf"), result(out, "RESULT_VIBF")))


def tr_run(folder, w, band, vc, trel, tref0, tstop, rtrim=RTRIM_RESET, gain=2048):
    """One run of bench/loop_tr.sp: its stdout and the folder holding loop_tr.dat."""
    if len(IBF) != 4 or len(VIBF) != 4:
        raise RuntimeError("the DTC's or the oscillator's filter values are not measured")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(vvp(), folder)
    inc = [".param " + bits("b", band, 4), ".param " + bits("r", rtrim, 3),
           ".param " + bits("n", w["nint"], 5), ".param " + bits("f", w["frac"], 16),
           ".param " + bits("g", gain, 12),
           ".param vc=%.6f trel=%.6e tref0=%.6e tref=%.9e tstop=%.6e tlo=%.6e"
           % (vc, trel, tref0, T_REF, tstop, T_LO_START),
           ".param " + " ".join("v%s=%.6f" % (k, v) for k, v in IBF.items()),
           ".param " + " ".join("o%s=%.6f" % (k, v) for k, v in VIBF.items())]
    return ngspice(folder, "loop_tr.sp", "loop_tr.inc", inc)


def tr_data(folder):
    """Columns of loop_tr.dat: t, ref, fb, lo_ip, vctrl, div, nc1, mod1, mod0."""
    path = os.path.join(folder, "loop_tr.dat")
    raw = np.loadtxt(path, skiprows=1)
    os.remove(path)               # waveforms are not kept
    if raw.ndim != 2 or raw.shape[1] != 9:
        raise RuntimeError("loop_tr.dat in %s: unexpected shape %s" % (folder, raw.shape))
    return {k: raw[:, i] for i, k in enumerate(
        ("t", "ref", "fb", "lo", "vctrl", "div", "nc1", "mod1", "mod0"))}


def lo_freq(folder, w, band, vc, tstop=None):
    """LO frequency (Hz) of the IP with vctrl held at vc, from 16 periods after T_LO_START."""
    tstop = tstop or T_LO_START + (N_LO + 2) / F_LO_MIN
    out = tr_run(folder, w, band, vc, trel=1.0, tref0=1.0, tstop=tstop)
    t1, t17 = result(out, "RESULT_LO")
    os.remove(os.path.join(folder, "loop_tr.dat"))
    return N_LO / (t17 - t1)


def band_preset(w):
    """(band, f at V_TARGET of every band measured): the bracketing pair's nearer band."""
    f_ch = w["f_lo_exact"]
    f = {}

    def measure(bands):
        bands = [b for b in dict.fromkeys(bands) if b not in f and 0 <= b <= 15]
        with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
            futs = {b: ex.submit(lo_freq, os.path.join(WORK, "bands", "b%02d" % b), w, b,
                                 V_TARGET) for b in bands}
            for b, fut in futs.items():
                f[b] = fut.result()
                log("loop: band %2d: LO %.5f GHz at %.2f V" % (b, f[b] / 1e9, V_TARGET))

    measure([4, 11])
    while len(f) < BAND_RUNS:
        # the LO falls with the band code: a pair b, b+1 with f[b] >= f_ch >= f[b+1] brackets it
        for b in sorted(f):
            if b + 1 in f and f[b] >= f_ch >= f[b + 1]:
                return (b if f[b] - f_ch <= f_ch - f[b + 1] else b + 1), f
        if 0 in f and f[0] < f_ch:
            return 0, f           # above the top band: the search ends at band 0
        if 15 in f and f[15] > f_ch:
            return 15, f
        bs = sorted(f)
        fs = np.array([f[b] for b in bs])
        slope, icpt = np.polyfit(bs, fs, 1) if len(bs) > 1 else (-10e6, fs[0])
        est = min(max((f_ch - icpt) / slope, 0.0), 15.0)
        lo, hi = int(np.floor(est)), int(np.ceil(est))
        if hi == lo:
            hi = lo + 1 if lo < 15 else lo - 1
        todo = [b for b in (lo, hi) if b not in f]
        if not todo:              # both measured but not a bracket: widen by one each side
            todo = [b for b in (min(lo, hi) - 1, max(lo, hi) + 1) if 0 <= b <= 15 and b not in f]
        if not todo:
            break
        measure(todo[:BAND_RUNS - len(f)])
    raise RuntimeError("band search: no two adjacent bands bracket %.5f GHz within %d runs (%s)"
                       % (f_ch / 1e9, BAND_RUNS, {b: round(v / 1e9, 5) for b, v in f.items()}))


# ---------------------------------------------------------------------------------------------
# DTC gain preset (bench/loop_dtc.sp)

def dtc_delay_ps(code, rtrim):
    folder = os.path.join(WORK, "dtc", "c%03d_r%d" % (code, rtrim))
    out = ngspice(folder, "loop_dtc.sp", "loop_dtc.inc",
                  [".param " + bits("c", code, 8), ".param " + bits("r", rtrim, 3),
                   ".param tref=%.9e" % T_REF])
    tin, tout = result(out, "RESULT")
    if code == 0:
        IBF.update(zip(("ibm1", "ibm2", "ibm3", "ibf"), result(out, "RESULT_IBF")))
    return (tout - tin) * 1e12


def trim_law(r):
    """rtl/lms.sv's range trim law: the word at trim r goes as 41 - 4 r (tanktune dtc)."""
    return 41 - 4 * r


def dtc_preset(f_lo):
    """(rtrim, gain word, LSB ps) as rtl/lms.sv would settle them from the reset preset: the
    first learn at the preset trim, the range trim search by the law, then saturation steps."""
    rtrim = RTRIM_RESET
    with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
        d0, d255 = ex.map(lambda c: dtc_delay_ps(c, rtrim), (0, 255))
    g = 16 / 1.75e9 / ((d255 - d0) / 255 * 1e-12)      # the word at 1750 MHz at the preset trim
    pick = next((r for r in range(8) if g * trim_law(r) / trim_law(rtrim) <= WORD_SEARCH), 7)
    log("loop: DTC at rtrim %d: full scale %.1f ps, word at 1750 MHz %.0f; the search takes rtrim %d"
        % (rtrim, d255 - d0, g, pick))
    rtrim = pick
    while True:
        with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
            d0, d255 = ex.map(lambda c: dtc_delay_ps(c, rtrim), (0, 255))
        lsb = (d255 - d0) / 255
        if lsb <= 0:
            raise RuntimeError("DTC at rtrim %d: no positive step (%.3f ps)" % (rtrim, lsb))
        gain = round(16 / f_lo / (lsb * 1e-12))
        log("loop: DTC at rtrim %d: %.1f to %.1f ps, LSB %.4f ps, gain word %d"
            % (rtrim, d0, d255, lsb, gain))
        if gain <= GAIN_MAX:
            return rtrim, gain, lsb
        if rtrim == 7:
            raise RuntimeError("cal_fail: the gain word passes %d at rtrim 7" % GAIN_MAX)
        rtrim += 1


# ---------------------------------------------------------------------------------------------
# the accumulator's divide sequence (a model of rtl/accum.sv's mod, from channel.py's words)

def mod_sequence(nint, frac, n):
    """mod after each of the first n fb edges (index 0: at reset)."""
    acc, mods = 0x8000, [1]
    for _ in range(n):
        s = acc + frac
        mods.append(nint - 14 + (s >> 16))
        acc = s & 0xFFFF
    return mods


def level(v):
    return (np.asarray(v) > VDD / 2).astype(int)


def count_check(d, w, t_from):
    """Divider periods after t_from against the sequence (bench/lockcheck.py count_check, which
    compares the logic's mod only where its sample lies inside the run [DR-26]): (ok, measured,
    expected, logic_ok, n_logic)."""
    t = d["t"]
    lo = lockcheck.rising_edges(t, d["lo"], VDD / 2)
    div = lockcheck.rising_edges(t, d["div"], VDD / 2)
    fb = lockcheck.rising_edges(t, d["fb"], VDD / 2)
    mods = mod_sequence(w["nint"], w["frac"], len(fb) + 2)

    def mod_at(x):
        i = int(np.searchsorted(t, x))        # x <= t[-1]: lockcheck reads inside the run only
        return int(2 * level(d["mod1"][i]) + level(d["mod0"][i]))
    # division j runs from div edge j to j+1 and counts 14 + the mod that the logic sets at that
    # division's own first fb edge (fb = div edge j delayed by the DTC, 0.8-1.9 ns; the logic's
    # outputs follow it within the block contract's budget (tanktune design flow, "The fb-to-mod
    # budget"), and pscnt takes mod after that, within the division; pscnt counts the I clock, a
    # buffered lo_ip); as measured at tt, it lines the counts up with rtl/accum.sv's sequence
    # edge for edge
    if EDGES:
        write_edges(EDGES, t, lo, div, fb, d, w, t_from)
    return lockcheck.count_check(lo, div, fb, mod_at, mods, t_from, t[-1], T_REF, N_CYC - 1)


def write_edges(path, t, lo, div, fb, d, w, t_from):
    """The closed run's edges and the logic's mod steps, for the count check's own test
    (tests/lockcheck_end.py): a few kB, no waveform."""
    m = 2 * level(d["mod1"]) + level(d["mod0"])
    steps = [0] + [i for i in range(1, len(m)) if m[i] != m[i - 1]]
    with open(path, "w") as f:
        f.write("# the closed run's edges (bench/loop.py, LOOP_EDGES): channel %.6f MHz, %s\n"
                % (CHANNEL_MHZ, os.environ.get("TANKTUNE_RUN", "loop bench")))
        f.write("nint %d\nfrac %d\nt_from %.6e\nt_end %.6e\n" % (w["nint"], w["frac"], t_from, t[-1]))
        for name, e in (("lo", lo[lo >= t_from - T_REF]), ("div", div), ("fb", fb)):
            f.write("%s %s\n" % (name, " ".join("%.6e" % x for x in e)))
        f.write("mod %s\n" % " ".join("%.6e:%d" % (t[i], m[i]) for i in steps))
    log("loop: the closed run's edges written to %s" % path)


# ---------------------------------------------------------------------------------------------

def lo_window(d, t_end, n=N_LO):
    """LO frequency over the n LO periods before t_end."""
    lo = lockcheck.rising_edges(d["t"], d["lo"], VDD / 2)
    lo = lo[lo <= t_end]
    if len(lo) < n + 1:
        raise RuntimeError("%d LO edges before %.1f ns" % (len(lo), t_end * 1e9))
    return n / (lo[-1] - lo[-1 - n])


def grid_run(folder, w, band, vc, rtrim, gain):
    """vctrl held at vc to T_HOLD + a cycle: the LO frequency early (the band preset's window)
    and at T_HOLD, and the fb edges (the grid)."""
    tstop = T_HOLD + T_REF
    tr_run(folder, w, band, vc, trel=1.0, tref0=1.0, tstop=tstop, rtrim=rtrim, gain=gain)
    d = tr_data(folder)
    lo = lockcheck.rising_edges(d["t"], d["lo"], VDD / 2)
    lo = lo[lo >= T_LO_START]
    f_early = N_LO / (lo[N_LO] - lo[0])
    return f_early, lo_window(d, T_HOLD), lockcheck.rising_edges(d["t"], d["fb"], VDD / 2)


def lock_grid(w, band, f_band, rtrim, gain):
    """(lock voltage, the first reference edge on fb's grid at it, release time) from one grid
    run (section 3 of the header)."""
    f_ch = w["f_lo_exact"]
    vc1 = min(max(V_TARGET + (f_ch - f_band) / K0_LO, 0.4), 1.4)
    f1e, f1, fb = grid_run(os.path.join(WORK, "grid"), w, band, vc1, rtrim, gain)
    # the tank's slow bias nodes settle for some 40 ns after the start: the band preset's early
    # window reads the LO high by the ratio that this run shows between its two windows
    rho = f1 / f1e
    k = (f1 - f_band * rho) / (vc1 - V_TARGET) if abs(vc1 - V_TARGET) > 0.03 else K0_LO
    if not K0_LO / 3 < k < K0_LO * 3:
        log("loop: LO gain %.1f MHz/V from the secant is off the scale; %.0f taken"
            % (k / 1e6, K0_LO / 1e6))
        k = K0_LO
    vc2 = min(max(vc1 + (f_ch - f1) / k, 0.3), 1.5)
    log("loop: grid run at %.4f V: LO %.6f GHz (%.6f early); gain %.1f MHz/V; lock voltage %.4f V"
        % (vc1, f1 / 1e9, f1e / 1e9, k / 1e6, vc2))
    # the grid at vc2: every fb edge since the start moves by the LO's relative change, counted
    # from the tank's start (about 1 ns)
    fb = 1e-9 + (fb - 1e-9) * f1 / (f1 + k * (vc2 - vc1))
    last = fb[fb > T_HOLD - 2.5 * T_REF]
    if len(last) < 2:
        raise RuntimeError("grid run: %d fb edges before release" % len(last))
    phase = np.angle(np.mean(np.exp(2j * np.pi * last / T_REF))) / (2 * np.pi) * T_REF
    # the first reference edge: the last grid point half a period before the hold ends; the
    # release half a period after it (the detector has seen one pair of edges, still held), half
    # a period before the first edge that counts
    t_first = phase % T_REF + T_REF * np.floor((T_HOLD - T_REF / 2 - phase % T_REF) / T_REF)
    return vc2, t_first, t_first + T_REF / 2


def ten_cycles(w, band, rtrim, gain, grid):
    """Section 4 of the header on the lock grid `grid` = (lock voltage, first reference edge,
    release) from lock_grid."""
    f_ch = w["f_lo_exact"]
    vc2, t_first, trel = grid
    # fb late by OFFSET_PS; the reference crosses vdd/2 10 ps after its pulse starts
    tref0 = t_first - OFFSET_PS * 1e-12 - 10e-12
    tstop = trel + (N_CYC + 0.5) * T_REF
    folder = os.path.join(WORK, "closed")
    cpu0 = CPU["tr"]
    tr_run(folder, w, band, vc2, trel=trel, tref0=tref0, tstop=tstop, rtrim=rtrim, gain=gain)
    # the whole transistor settling run (make loop-full) at this run's CPU rate
    full_min = (CPU["tr"] - cpu0) / tstop * (trel + FULL_US * 1e-6) / 60
    d = tr_data(folder)
    t = d["t"]
    ppm = (lo_window(d, trel) / f_ch - 1) * 1e6
    log("loop: closed run: LO %.1f ppm off the channel at release" % ppm)
    ref = lockcheck.rising_edges(t, d["ref"], VDD / 2)
    fbe = lockcheck.rising_edges(t, d["fb"], VDD / 2)
    ref_w = ref[ref > trel]
    e, cnt = lockcheck.pair(ref_w, fbe, T_REF)
    if len(ref_w) < N_CYC or np.any(cnt != 1):
        raise RuntimeError("closed run: %d reference edges after release, fb counts %s"
                           % (len(ref_w), list(cnt)))
    e_ps = e * 1e12
    log("loop: phase error after release (fb late, ps): " + " ".join("%.1f" % x for x in e_ps))
    ok_count, meas, want, logic_ok, n_logic = count_check(d, w, trel - T_REF)
    log("loop: LO cycles per divider period after release: %s; the sequence: %s; logic mod %s"
        " at the %d fb edges whose sample lies inside the run"
        % (meas, want, "as the model" if logic_ok else "NOT as the model", n_logic))

    def at(arr, tt):
        return float(np.interp(tt, t, arr))
    dv = (at(d["vctrl"], ref_w[-1]) - vc2) * 1e3
    dc1 = (at(d["nc1"], ref_w[-1]) - vc2) * 1e3
    first, last3 = float(np.mean(e_ps[:3])), float(np.mean(e_ps[-3:]))
    # what the loop must beat: the drift that the residual frequency error alone would give over
    # the window, and the DTC's cycle-to-cycle error (a few ps, averaged over three cycles)
    drift_ps = abs(ppm) * 1e-6 * N_CYC * T_REF * 1e12
    need_ps = max(5.0, 3 * drift_ps)
    ok_sign = dv > 0 and dc1 > 0 and first - last3 > need_ps
    return {"vctrl_lock_v": vc2, "freq_err_ppm": ppm, "count_ok": int(ok_count),
            "sign_ok": int(ok_sign), "err_first_ps": first, "err_last_ps": last3,
            "dvctrl_mv": dv, "dnc1_mv": dc1, "full_run_cpu_min": full_min}


def settling_run(band, vc, rtrim, gain):
    """bench/loop_settle.py with this bench's presets: its figures."""
    script = os.path.join(HERE, "loop_settle.py")
    if not os.path.exists(script):
        raise RuntimeError("bench/loop_settle.py (the settling run) is not there")
    cmd = [sys.executable, script, "--header", HEADER, "--netlist", NETLIST,
           "--workdir", os.path.join(WORK, "settle"), "--channel-mhz", repr(CHANNEL_MHZ),
           "--band", str(band), "--vctrl-preset", "%.6f" % vc, "--rtrim", str(rtrim),
           "--gain-word", str(gain), "--gain-in-loop"]
    if PLOT:
        cmd += ["--png", os.path.join(ROOT, PLOT)]
    log("loop: " + " ".join(cmd))
    r = subprocess.run(cmd, stdout=subprocess.PIPE, text=True)
    figs = {}
    for m in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", r.stdout, re.M):
        figs[m.group(1)] = float(m.group(2))
    if r.returncode != 0:
        raise RuntimeError("the settling run failed (exit %d)" % r.returncode)
    for need in ("locked", "step_agree_pct", "settle_cpu_s"):
        if need not in figs:
            raise RuntimeError("the settling run printed no %s" % need)
    return figs


def full_run(w, band, f_band, rtrim, gain):
    """--full: the whole transistor settling run on bench/loop_tr.sp, judged by lockcheck."""
    vc, t_first, trel = lock_grid(w, band, f_band, rtrim, gain)
    folder = os.path.join(WORK, "full")
    cpu0 = CPU["tr"]
    tr_run(folder, w, band, vc, trel=trel, tref0=t_first - FULL_OFFSET_PS * 1e-12 - 10e-12,
           tstop=trel + FULL_US * 1e-6, rtrim=rtrim, gain=gain)
    CPU["full"] = CPU["tr"] - cpu0
    d = tr_data(folder)
    ref = lockcheck.rising_edges(d["t"], d["ref"], VDD / 2)
    fbe = lockcheck.rising_edges(d["t"], d["fb"], VDD / 2)
    fig, ser = lockcheck.analyse(ref[ref > trel], fbe, d["t"], d["vctrl"], T_REF)
    fig["vctrl_lock_v"] = vc
    fig["cpu_s_per_us"] = CPU["full"] / (FULL_US + trel * 1e6)
    if PLOT:
        lockcheck.plot(ser, os.path.join(ROOT, PLOT),
                       "transistor loop (pll_top, every block real), %.3f MHz, band %d\n%s"
                       % (w["f_lo_exact"] / 1e6, band, os.environ.get("TANKTUNE_RUN", "loop bench")))
    return fig


def main():
    full = "--full" in sys.argv[1:] or os.environ.get("LOOP_FULL") == "1"
    if not HEADER or not NETLIST:
        log("loop: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff sim)")
        return 2
    try:
        w = channel.words(CHANNEL_MHZ)
    except channel.ChannelError as err:
        log("loop: %s" % err)
        return 2
    os.makedirs(WORK, exist_ok=True)
    figs = {}
    try:
        # the DTC first: its runs also give its bias filter's DC values for every whole-IP run
        rtrim, gain, lsb = dtc_preset(w["f_lo_exact"])
        log("loop: DTC bias filter at DC: " + ", ".join("%s %.4f V" % kv for kv in IBF.items()))
        vco_filter_dc()
        log("loop: oscillator's tail filter at DC: " + ", ".join("%s %.4f V" % kv for kv in VIBF.items()))
        band, f_mid = band_preset(w)
        log("loop: band %d (LO %.5f GHz at %.2f V), rtrim %d, gain word %d"
            % (band, f_mid[band] / 1e9, V_TARGET, rtrim, gain))
        figs.update(band=band, rtrim=rtrim, gain_word=gain, dtc_lsb_ps=lsb,
                    band_runs=len(f_mid))
        if full:
            figs.update(full_run(w, band, f_mid[band], rtrim, gain))
            figs["tr_cpu_s"] = CPU["tr"]
        else:
            grid = lock_grid(w, band, f_mid[band], rtrim, gain)
            # the closed run (section 4) and the settling run (section 5, which needs only the
            # lock voltage) side by side: one ngspice process each, so at most two at a time
            # as in the band preset; the bench's wall time is the longer of the two
            with cf.ThreadPoolExecutor(2) as ex:
                f_st = ex.submit(settling_run, band, grid[0], rtrim, gain)
                f_tc = ex.submit(ten_cycles, w, band, rtrim, gain, grid)
                cf.wait((f_st, f_tc))
            tc = f_tc.result()
            figs.update(tc)
            figs["tr_cpu_s"] = CPU["tr"]
            for k, v in figs.items():
                print("%s = %.6g" % (k, v), flush=True)
            figs = {}
            st = f_st.result()
            st["locked"] = int(st["locked"] == 1 and tc["count_ok"] == 1 and tc["sign_ok"] == 1)
            figs.update(st)
    except (RuntimeError, ValueError, OSError) as err:
        for k, v in figs.items():
            print("%s = %.6g" % (k, v))
        log("loop: %s" % err)
        return 1
    for k, v in figs.items():
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
