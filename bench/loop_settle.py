#!/usr/bin/env python3
"""loop_settle: the settling run of the two-run form, and the phase-step comparison with the model.

The tanktune specification (section The check) lets two runs stand in for the whole transistor
settling run: this one, the closed loop with behavioural oscillator and dividers fitted to their
transistors at the run's corner and every other block on transistors, and ten reference cycles
on transistors alone started in lock (bench/loop.py). Every figure below comes from decks run
here, at the corner of the header given, in this run (benches share no results; no cache):

  1. fit (bench/loop_settle_fit.sp): the front end as pll_top wires it (bias block, oscillator in
     the band given, div2, six LO buffers, presc23, pscnt at /15, the DTC as div's load) with
     vctrl stepped over the preset +-80 mV in 40 mV levels (after 30 ns of start-up 120 mV
     under it). The LO frequency of each level is taken over one whole division (15 periods of
     the prescaler's clock); f_LO(vctrl) is the least-squares cubic through the five levels (straight beyond them, with the end slopes).
     The same run gives div's delay after the LO edge, its rise and fall times and high time,
     and the vctrl input's capacitance (AC at the operating point).
  2. open-loop run of the settling deck (bench/loop_settle.sp, vctrl held at the preset, 60 ns):
     the grid of fb edges, on which the reference's first edge is placed --phase-ps ahead; and
     the gain word that would cancel the DTC in this deck (gain_word_in_loop, a check of the
     word given: fb's interval minus div's against the (N - N_k) LO periods it should be).
  3. the settling run (bench/loop_settle.sp): from the preset, closed, to --t-step-us; then the
     reference is delayed by --step-ps and the run goes on to --tstop-us.
  4. pump (bench/loop_settle_pump.sp): the drawn filter's R1, C1, C2, R3, C3, and the detector
     with the pump fed by the bias block at trim code 8, out held at the settled vctrl: charge a
     cycle against fb's delay at e0 - 20, e0 and e0 + 20 ps, e0 the settling run's static phase
     error (the slope is kpd*Icp where the loop sits), and Icp (up and down alone).

Lock: bench/lockcheck.py on the edges before the step (its header holds the rule; its bounds
unchanged): locked, phase_err_ps, phase_rms_ps, phase_pp_ps, drift_ps, settle_ns, vctrl_v of the
last SETTLE_WINDOW = 120 reference cycles before the step (1 us, a whole number of periods of the
fractional pattern at any fraction of denominator 2, 3, 4, 5, 6 or 8), not lockcheck's 32: every
|e_k| < 30 ps and the same 2 ps drift bound across the whole window (so a slope bound 3.8 times
stricter). The step is at 4.0 us, so the window starts at 3.0 us, past the slow tail of the
filter's zero (R1 C1 about 230-420 ns) and past the faster part of the creep at ss (about 0.7 ps
a us after 2.4 us). Over 32 cycles the drift figure's own scatter (0.5-0.8 ps standard deviation,
from the fractional pattern's slow change with the residue) flipped the verdict at ff. Over 120
cycles that start after 2.6 us it is 0.3-0.5 ps (doc/notes/top-loop-settle-sensitivity.md).

Phase step, definition of step_agree_pct: e_k = t_fb - t_ref at each reference edge (lockcheck's
pairing), k0 the first edge of the delayed reference, e0 the mean of e_k over the SETTLE_WINDOW
cycles before it (lockcheck's phase_err_ps). The model's response m(t) is model/loop.py phase_step() of the loop
law G(s) = kpd Icp Z(s) K_VCO / (2 N s) for a reference step of -step (fb then early), with kpd*Icp
and the filter from 4., the vctrl load from 1. added to C3, K_VCO the oscillator's gain (twice the
fitted LO slope over 80 mV) at the run's settled vctrl, and N the channel's ratio. Then

    step_agree_pct = 100 * max over k0 <= k, t_k - t_k0 <= t_resp of |(e_k - e0) - m(t_k - t_k0)| / step

(t_resp = tstop - t_step - one reference period), the largest difference over the response in
percent of the step (row step_agreement, max 20 %).

Command line (bench/loop.py calls it; SIGNOFF_CORNER in the environment names the corner, the
supply is the header's .param vdd):
  loop_settle.py --header H --netlist N --workdir D --channel-mhz F --band B --vctrl-preset V
                 --rtrim R --gain-word G [--png P]
G is the DTC gain word in 1/16 code per LO period (as rtl/accum.sv takes it), R the DTC range
trim code. Figures on stdout as `name = number`: locked, phase_err_ps, phase_rms_ps, settle_ns
(absent when the error never stays inside 30 ps, as lockcheck defines it), vctrl_v, step_agree_pct, settle_cpu_s (CPU seconds of every ngspice run here), and the measured
parameters (kvco_mhz_v, kpd_icp_ua, icp_ua, r1_kohm, c1_pf, ...), model_bw_mhz and model_pm_deg
(estimates of the model). Exit non-zero on any failed simulation or missing figure. The
co-simulation can lag ngspice by a few ps where a time step is rejected ("XSPICE time is behind
vtime"); every timing the loop depends on is analog here (div's edge from the integrated phase,
the DTC, detector and sign flop on transistors), so such lags move only the code's arrival within
its 8 ns cycle; their count is printed as cosim_lags.
"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import channel  # noqa: E402
import lockcheck  # noqa: E402
import loop as loop_law  # noqa: E402

FREF = 120e6
T_REF = 1 / FREF
LEVELS = (-0.12, -0.08, -0.04, 0.0, 0.04, 0.08)   # staircase about the preset, lvl0 .. lvl5 (V);
                                                  # lvl0 starts the tank and is not fitted
N_FIT = 15                       # LO periods a level: one whole division at /15
T_SETTLE_LEVEL = 2.5e-9          # a level's settling before its periods are taken
NXT0 = 4                         # the first division ends at LO cycle 4 (about 2.3 ns)
T_SAMPLE_LO = 7                  # pscnt takes mod 7 LO periods after div rises (+0.2 ns)
TMAX_OPEN = 20e-12               # largest step of the open-loop run
SETTLE_WINDOW = 120              # reference cycles judged before the step (1 us; lockcheck's bounds,
                                 # 2 ps of drift across it: doc/notes/top-loop-settle-sensitivity.md)


def log(*a):
    print("loop_settle:", *a, file=sys.stderr, flush=True)


class Failed(RuntimeError):
    pass


def header_vdd(path):
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(path).read(), re.M | re.I)
    if not m:
        raise Failed("the header %s sets no .param vdd" % path)
    return float(m.group(1))


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def ngspice(workdir, deck, cpu):
    """Run a deck (copied into workdir) with ngspice -b; its log text. No wall-clock bound
    [DR-19]: a run ends at its simulated stop time or by ngspice's own limits."""
    name = os.path.splitext(os.path.basename(deck))[0]
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    w0 = time.time()
    r = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir,
                       capture_output=True, text=True)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = r.stdout + r.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(out)
    # children of threads add up in RUSAGE_CHILDREN: the total over all runs is what is kept
    cpu[name] = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    log("%s: ngspice exit %d, %.1f s wall" % (name, r.returncode, time.time() - w0))
    if r.returncode != 0 or re.search(r"(^\s*Error(?!: time reversal)|simulation\(s\) aborted|"
                                      r"Timestep too small)", out, re.M | re.I):
        raise Failed("%s: simulation failed, see %s/%s.log" % (name, workdir, name))
    return out


def prepare(workdir, header, netlist):
    """The run folder: header.spice, cells.spice, behav/ and spice/, the compiled logic."""
    os.makedirs(workdir, exist_ok=True)
    for src, dst in ((header, "header.spice"), (netlist, "cells.spice")):
        dst = os.path.join(workdir, dst)
        if not (os.path.exists(dst) and os.path.samefile(src, dst)):
            shutil.copy(src, dst)
    for name, target in (("behav", os.path.join(HERE, "behav")), ("spice", os.path.join(ROOT, "spice"))):
        link = os.path.join(workdir, name)
        if os.path.islink(link):
            os.remove(link)
        os.symlink(target, link)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        # read by ngspice run by hand in the folder (not under signoff, which sets its own);
        # the decks set num_threads and xtrtol themselves
        f.write("set ngbehavior=hsa\nset num_threads=1\n")
    srcs = [os.path.join(HERE, "behav", "settle_cosim.sv"),
            os.path.join(HERE, "behav", "divchain_cosim.sv")] + [
        os.path.join(ROOT, "rtl", f) for f in ("tt_fb.sv", "accum.sv", "lms.sv")]
    vvp = os.path.join(workdir, "settle_cosim.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + srcs, capture_output=True, text=True)
    if r.returncode != 0:
        raise Failed("cannot compile the logic: %s" % r.stderr.strip())
    return vvp


def sub_folder(workdir, name):
    """A folder of its own for each of the two small decks (one .spiceinit, own files)."""
    d = os.path.join(workdir, name)
    os.makedirs(d, exist_ok=True)
    for f in ("header.spice", "cells.spice", ".spiceinit"):
        link = os.path.join(d, f)
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(os.path.join(workdir, f), link)
    link = os.path.join(d, "spice")
    if os.path.islink(link):
        os.remove(link)
    os.symlink(os.path.join(ROOT, "spice"), link)
    return d


def fit_front_end(workdir, a, vdd, cpu):
    """Run bench/loop_settle_fit.sp; return the oscillator and divider fit (dict)."""
    d = sub_folder(workdir, "fit")
    lv = [a.vctrl_preset + x for x in LEVELS]
    with open(os.path.join(d, "settle_par.spice"), "w") as f:
        f.write("* written by bench/loop_settle.py: staircase about the preset, band, range trim\n")
        f.write(".param " + " ".join("lvl%d=%.6f" % (i, v) for i, v in enumerate(lv)) + "\n")
        f.write(".param " + " ".join("b%d=%d" % (3 - i, b) for i, b in enumerate(bits(a.band, 4))) + "\n")
        f.write(".param " + " ".join("rt%d=%d" % (2 - i, b) for i, b in enumerate(bits(a.rtrim, 3))) + "\n")
    deck = os.path.join(HERE, "loop_settle_fit.sp")
    shutil.copy(deck, d)
    text = open(deck).read()
    m = re.search(r"^\.param\s+tstart=(\S+)n\s+thold=(\S+)n", text, re.M)
    if not m:
        raise Failed("bench/loop_settle_fit.sp: no '.param tstart=...n thold=...n' line")
    tstart, thold = float(m.group(1)) * 1e-9, float(m.group(2)) * 1e-9
    out = ngspice(d, deck, cpu)
    mc = re.search(r"^CIN\s+(\S+)", out, re.M)
    if not mc or "FIT_DONE" not in out:
        raise Failed("fit: CIN or FIT_DONE missing (see %s/loop_settle_fit.log)" % d)
    cin = float(mc.group(1))
    data = np.loadtxt(os.path.join(d, "fit.dat"), skiprows=1)
    os.remove(os.path.join(d, "fit.dat"))           # waveforms are not kept
    t, ick, div = data[:, 0], data[:, 1], data[:, 2]
    ek = lockcheck.crossings(t, ick, vdd / 2)
    # level i (1 ..) spans [tstart + (i-1) thold, tstart + i thold]; level 0 starts the tank
    fl = []
    for i in range(1, len(lv)):
        start = tstart + (i - 1) * thold + T_SETTLE_LEVEL
        sel = ek[(ek >= start) & (ek <= tstart + i * thold)]
        if len(sel) < N_FIT + 1:
            raise Failed("fit: level %d (%.3f V) holds %d LO edges, %d needed"
                         % (i, lv[i], len(sel), N_FIT + 1))
        fl.append(N_FIT / (sel[N_FIT] - sel[0]))
    lv = lv[1:]
    dr, df = lockcheck.crossings(t, div, vdd / 2), lockcheck.crossings(t, div, vdd / 2, False)
    r20, r80 = lockcheck.crossings(t, div, 0.2 * vdd), lockcheck.crossings(t, div, 0.8 * vdd)
    f80 = lockcheck.crossings(t, div, 0.8 * vdd, False)
    f20 = lockcheck.crossings(t, div, 0.2 * vdd, False)
    dr = dr[dr > 5e-9]                    # the counter's first division may be cut short
    if len(dr) < 3:
        raise Failed("fit: %d div edges after 5 ns" % len(dr))
    delay, high, rise, fall, count = [], [], [], [], []
    last_ck = []
    for tr_ in dr:
        i_ck = int(np.searchsorted(ek, tr_)) - 1          # the LO edge that ends the division
        if i_ck < 0:
            raise Failed("fit: a div edge before any LO edge")
        last_ck.append(i_ck)
        delay.append(tr_ - ek[i_ck])
        lo20, hi80 = r20[r20 <= tr_], r80[r80 >= tr_]
        if len(lo20) and len(hi80):
            rise.append(hi80[0] - lo20[-1])
        nf = df[df > tr_]
        if len(nf):
            high.append(nf[0] - tr_)
            hi80f, lo20f = f80[f80 <= nf[0]], f20[f20 >= nf[0]]
            if len(hi80f) and len(lo20f):
                fall.append(lo20f[0] - hi80f[-1])
    count = list(np.diff(last_ck))
    if any(c != 15 for c in count):
        raise Failed("fit: divisions of %s LO periods at mod 1, 15 expected" % count)
    if not high or not fall or not rise:
        raise Failed("fit: div's high time, rise or fall time missing")
    # f_LO(vctrl): least-squares cubic about the preset
    x = np.array(lv) - a.vctrl_preset
    c = np.polyfit(x, np.array(fl), 3)
    fit = dict(levels=lv, f_lo=fl, poly=c.tolist(), cin=cin, delay=float(np.median(delay)),
               high=float(np.median(high)), rise=float(np.median(rise)),
               fall=float(np.median(fall)), xlo=float(x.min()), xhi=float(x.max()))
    log("fit: f_LO %s GHz at %s V; div %.1f ps after the LO edge, high %.3f ns, rise %.1f ps, "
        "fall %.1f ps; vctrl input %.2f fF"
        % (" ".join("%.5f" % (v / 1e9) for v in fl), " ".join("%.3f" % v for v in lv),
           fit["delay"] * 1e12, fit["high"] * 1e9, fit["rise"] * 1e12, fit["fall"] * 1e12,
           cin * 1e15))
    return fit


def f_lo(fit, v0, v):
    """The fitted LO frequency (Hz) at vctrl v: the cubic inside the levels, straight beyond."""
    p = np.poly1d(fit["poly"])
    x = np.asarray(v, float) - v0
    xc = np.clip(x, fit["xlo"], fit["xhi"])
    return p(xc) + np.polyder(p)(xc) * (x - xc)


def kvco_lo(fit, v0, v):
    """Local LO gain (Hz/V) over 80 mV about v [DR-10]."""
    return float((f_lo(fit, v0, v + 0.04) - f_lo(fit, v0, v - 0.04)) / 0.08)


def fdev_func(fit, v0, fch):
    """The .func of the fitted deviation f_LO(v) - fch (Hz) for bench/behav/vcodiv.sp."""
    p = np.poly1d(fit["poly"])
    dp = np.polyder(p)
    c3, c2, c1, c0 = fit["poly"]
    lo, hi = fit["xlo"], fit["xhi"]
    x = "(vin-%.9g)" % v0
    cub = "(%.12g + %s*(%.12g + %s*(%.12g + %s*%.12g)))" % (c0 - fch, x, c1, x, c2, x, c3)
    low = "(%.12g + %.12g*(%s-%.9g))" % (p(lo) - fch, dp(lo), x, lo)
    high = "(%.12g + %.12g*(%s-%.9g))" % (p(hi) - fch, dp(hi), x, hi)
    return ".func fdev(vin) {%s < %.9g ? %s : (%s > %.9g ? %s : %s)}" % (x, lo, low, x, hi, high, cub)


def pump_filter(workdir, vctrl, e0, cpu):
    """Run bench/loop_settle_pump.sp with out at vctrl and fb's delays about e0 (s); the filter,
    kpd*Icp there, Icp and the delay of zero charge."""
    d = sub_folder(workdir, "pump")
    with open(os.path.join(d, "settle_par.spice"), "w") as f:
        f.write("* written by bench/loop_settle.py\n.param vpre=%.6f dl=%.3f\n" % (vctrl, e0 * 1e12))
    deck = os.path.join(HERE, "loop_settle_pump.sp")
    shutil.copy(deck, d)
    out = ngspice(d, deck, cpu)

    def grab(key, n):
        m = re.search(r"^%s((?:[ \t]+\S+){%d})[ \t]*$" % (key, n), out, re.M)
        if not m:
            raise Failed("pump: %s line missing (see %s/loop_settle_pump.log)" % (key, d))
        try:
            return [float(v) for v in m.group(1).split()]
        except ValueError:
            raise Failed("pump: %s line unreadable: %s" % (key, m.group(0)))

    i3, i13 = grab("LPFDC", 2)
    clo, chi, c3 = grab("LPFAC", 3)
    qm, qz, qp = grab("PDQ", 3)
    iu, idn = grab("ICP", 2)
    q = np.array([qm, qz, qp]) / 2                  # two cycles integrated
    slope, icpt = np.polyfit(e0 + np.array([-20e-12, 0.0, 20e-12]), q, 1)
    pf = dict(r1=1 / (i13 - i3), r3=1 / i3, c1=clo - chi, c2=chi, c3=c3,
              kpd_icp=float(slope), icp=0.5 * (abs(iu) + abs(idn)), offset=float(-icpt / slope))
    log("pump: R1 %.2f k, C1 %.3f p, C2 %.4f p, R3 %.2f k, C3 %.2f f; kpd*Icp %.1f uA about %.1f ps, "
        "Icp %.1f uA, zero charge at %.1f ps" % (pf["r1"] / 1e3, pf["c1"] * 1e12, pf["c2"] * 1e12,
                                   pf["r3"] / 1e3, pf["c3"] * 1e15, pf["kpd_icp"] * 1e6,
                                   e0 * 1e12, pf["icp"] * 1e6, pf["offset"] * 1e12))
    return pf


def settle_par(path, a, w, fit, vvp, fch, tdref, dstep, tsw, tmax, tstop, closed):
    vals = dict(vpre=a.vctrl_preset, fch=fch, theta0=0.0, dly=fit["delay"] * fch,
                w=fit["rise"] / 0.6 * fch, tfall=fit["fall"] / 0.6, cload=fit["cin"],
                rforce=1e12 if closed else 1.0, tdref=tdref, dstep=dstep, tsw=tsw,
                tmax=tmax, tstop=tstop)
    t_sample = (T_SAMPLE_LO / fch + 0.2e-9) * 1e12
    t_high = (fit["high"] - fit["fall"] / 0.6 / 2) * 1e12
    with open(path, "w") as f:
        f.write("* written by bench/loop_settle.py (%s run) from this corner's fit\n"
                % ("closed" if closed else "open-loop"))
        f.write(".param " + " ".join("%s=%.12g" % kv for kv in vals.items()) + "\n")
        f.write(".param " + " ".join("rt%d=%d" % (2 - i, b) for i, b in enumerate(bits(a.rtrim, 3))) + "\n")
        f.write(fdev_func(fit, a.vctrl_preset, fch) + "\n")
        # the file by its name in the run folder (ngspice runs there): ngspice lower-cases the
        # model line, so an absolute path with capitals would not be found
        f.write('.model settle_logic d_cosim simulation="ivlng" sim_args=["%s" "+nint=%d" '
                '"+frac=%d" "+gain=%d" "+rtrim=%d" "+t_sample=%.3f" "+t_high=%.3f" "+nxt0=%d"] '
                'delay=1e-12\n' % (os.path.basename(vvp), w["nint"], w["frac"], a.gain_word, a.rtrim, t_sample,
                                   t_high, NXT0))


def run_settle(workdir, name, cpu):
    deck = os.path.join(workdir, name + ".sp")
    shutil.copy(os.path.join(HERE, "loop_settle.sp"), deck)
    out = ngspice(workdir, deck, cpu)
    if "SETTLE_DONE" not in out:
        raise Failed("%s: SETTLE_DONE missing" % name)
    lags = len(re.findall(r"XSPICE time is behind vtime", out))
    data = os.path.join(workdir, "settle.dat")
    raw = np.loadtxt(data, skiprows=1)
    os.remove(data)                                  # waveforms are not kept
    if raw.ndim != 2 or raw.shape[1] != 5 or raw.shape[0] < 3:
        raise Failed("%s: settle.dat is not (time, ref, fb, vctrl, div)" % name)
    return tuple(raw[:, i] for i in range(5)), lags


def gain_in_loop(t, vfb, vdiv, vdd, gain, n_avg, fch):
    """The gain word that cancels the DTC in this deck, from the open-loop run: fb's interval
    minus div's is the DTC's delay change, which should be (N - N_k) LO periods, N_k the LO
    periods of that division (from div's interval). Least squares of the one against the other
    over the divisions after the first gives their ratio, and gain / ratio."""
    fb = lockcheck.rising_edges(t, vfb, vdd / 2)
    dv = lockcheck.rising_edges(t, vdiv, vdd / 2)
    if len(fb) < 4 or len(dv) != len(fb):
        raise Failed("open-loop run: %d fb and %d div edges" % (len(fb), len(dv)))
    n_k = np.round(np.diff(dv) * fch)
    want = (n_avg - n_k)[1:] / fch                  # delay change the DTC should make
    got = (np.diff(fb) - np.diff(dv))[1:]
    if np.all(np.abs(want) < 1e-12):
        raise Failed("open-loop run: no fractional division to read the DTC's gain from")
    ratio = float(np.dot(got, want) / np.dot(want, want))
    return gain / ratio


def plot(png, title, t_e, e, t_step, tr_resp, em, mm):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        log("matplotlib missing, no plot written")
        return
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=80)
    a1.plot(t_e * 1e9, e * 1e12, ".", ms=2.5)
    a1.axhspan(-lockcheck.ERR_MAX_PS, lockcheck.ERR_MAX_PS, color="0.9")
    a1.axvline(t_step * 1e9, color="0.5", lw=0.6)
    a1.set_xlabel("time (ns)")
    a1.set_ylabel("t_fb - t_ref (ps)")
    a1.set_title(title, fontsize=8)
    a2.plot(tr_resp * 1e9, em * 1e12, ".", ms=3, label="settling run (transistor pump, filter, DTC)")
    a2.plot(tr_resp * 1e9, mm * 1e12, "-", lw=1, label="model/loop.py, parameters of this run")
    a2.set_xlabel("time after the reference step (ns)")
    a2.set_ylabel("e - e0 (ps)")
    a2.legend(fontsize=7)
    for ax in (a1, a2):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--header", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--channel-mhz", type=float, required=True)
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vctrl-preset", type=float, required=True)
    ap.add_argument("--rtrim", type=int, required=True)
    ap.add_argument("--gain-word", type=int, required=True, help="1/16 DTC code per LO period")
    ap.add_argument("--png")
    ap.add_argument("--phase-ps", type=float, default=200.0, help="initial phase error, ref ahead")
    ap.add_argument("--step-ps", type=float, default=50.0, help="reference phase step (delay)")
    ap.add_argument("--t-step-us", type=float, default=4.0,
                    help="time of the step: the slow tail spent before the judged 1 us "
                         "(doc/notes/top-loop-settle-sensitivity.md)")
    ap.add_argument("--tstop-us", type=float, default=4.6, help="end: 0.6 us after the step")
    ap.add_argument("--tmax-ps", type=float, default=30.0, help="largest step of the closed run")
    ap.add_argument("--gain-in-loop", action="store_true",
                    help="run with the gain word the open-loop run finds (the LMS's), not G")
    ap.add_argument("--stop-after-open", action="store_true",
                    help="stop after the open-loop run (fits and gain word check only)")
    a = ap.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not (0 <= a.band <= 15 and 0 <= a.rtrim <= 7 and 0 < a.gain_word < 4096):
        log("band 0-15, rtrim 0-7 and gain word 1-4095 expected")
        return 2
    try:
        w = channel.words(a.channel_mhz)
    except channel.ChannelError as err:
        log(str(err))
        return 2
    cpu = {}
    r_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        header, netlist = os.path.abspath(a.header), os.path.abspath(a.netlist)
        vdd = header_vdd(header)
        workdir = os.path.abspath(a.workdir)
        vvp = prepare(workdir, header, netlist)
        fch = w["f_lo_exact"]
        log("%s: channel %.6f MHz (nint %d, frac %d), band %d, vctrl preset %.4f V, rtrim %d, "
            "gain word %d" % (corner, fch / 1e6, w["nint"], w["frac"], a.band, a.vctrl_preset,
                             a.rtrim, a.gain_word))
        fit = fit_front_end(workdir, a, vdd, cpu)
        v_lock = a.vctrl_preset + float(np.real(min(
            (r for r in np.roots(np.polyadd(fit["poly"], [0, 0, 0, -fch])) if abs(np.imag(r)) < 1e-9),
            key=lambda r: abs(r), default=np.nan)))
        log("fit: the fitted curve meets the channel at %.4f V (preset %.4f V)" % (v_lock, a.vctrl_preset))

        # 3. open loop: the grid of fb edges
        par = os.path.join(workdir, "settle_par.spice")
        settle_par(par, a, w, fit, vvp, fch, 1e-9, 0.0, 1.0, TMAX_OPEN, 60e-9, closed=False)
        (t, vref, vfb, vc, vdiv), lags_open = run_settle(workdir, "open", cpu)
        fb = lockcheck.rising_edges(t, vfb, vdd / 2)
        g_loop = gain_in_loop(t, vfb, vdiv, vdd, a.gain_word, fch / FREF, fch)
        log("open: the DTC in this deck is cancelled by a gain word of %.0f (given %d)"
            % (g_loop, a.gain_word))
        if len(fb) < 3:
            raise Failed("open-loop run: %d fb edges in 60 ns" % len(fb))
        # the reference crosses vdd/2 10 ps after its pulse starts (20 ps edges)
        tdref = (fb[2] - a.phase_ps * 1e-12 - 30e-12) % T_REF + 20e-12
        log("open: fb edges at %s ns; reference from %.4f ns"
            % (" ".join("%.4f" % (x * 1e9) for x in fb[:4]), tdref * 1e9))
        if a.stop_after_open:
            print("gain_word_in_loop = %.0f" % g_loop)
            return 0
        if a.gain_in_loop:
            # the word the LMS would settle to in this deck stands in for the one given: the
            # open-loop run once more with it, for the grid of fb edges
            a.gain_word = int(round(g_loop))
            settle_par(par, a, w, fit, vvp, fch, 1e-9, 0.0, 1.0, TMAX_OPEN, 60e-9, closed=False)
            (t, vref, vfb, vc, vdiv), _ = run_settle(workdir, "open", cpu)
            fb = lockcheck.rising_edges(t, vfb, vdd / 2)
            g_loop = gain_in_loop(t, vfb, vdiv, vdd, a.gain_word, fch / FREF, fch)
            tdref = (fb[2] - a.phase_ps * 1e-12 - 30e-12) % T_REF + 20e-12
            log("open: with gain word %d: %.0f would cancel; reference from %.4f ns"
                % (a.gain_word, g_loop, tdref * 1e9))

        # 4. the settling run with the phase step
        dstep = a.step_ps * 1e-12
        k_sw = math.ceil((a.t_step_us * 1e-6 - tdref) / T_REF)
        tsw = tdref + k_sw * T_REF + T_REF / 2 + dstep + 1e-9     # both copies low
        tstop = a.tstop_us * 1e-6
        settle_par(par, a, w, fit, vvp, fch, tdref, dstep, tsw, a.tmax_ps * 1e-12, tstop, closed=True)
        (t, vref, vfb, vc, vdiv), lags = run_settle(workdir, "settle", cpu)
    except (Failed, OSError, ValueError, subprocess.SubprocessError) as err:
        log("FAIL: %s" % err)
        return 1

    tr = lockcheck.rising_edges(t, vref, vdd / 2)
    tf = lockcheck.rising_edges(t, vfb, vdd / 2)
    pre = t < tsw
    try:
        figs, ser = lockcheck.analyse(tr[tr < tsw], tf[tf < tsw], t[pre], vc[pre], T_REF,
                                      window=SETTLE_WINDOW)
    except ValueError as err:
        log("FAIL: lock analysis: %s" % err)
        return 1
    need = ("locked", "phase_err_ps", "phase_rms_ps", "vctrl_v")
    if any(k not in figs for k in need):
        log("FAIL: lockcheck gave %s (cycle slip in the window?)" % sorted(figs))
        lockcheck.report(figs)
        return 1
    try:
        pf = pump_filter(workdir, figs["vctrl_v"], figs["phase_err_ps"] * 1e-12, cpu)
    except (Failed, OSError, ValueError, subprocess.SubprocessError) as err:
        log("FAIL: %s" % err)
        return 1

    # the phase step: measured against the model with this run's parameters
    e_all, n_all = lockcheck.pair(tr, tf, T_REF)
    k0 = int(np.nonzero(tr > tsw)[0][0])
    t_resp = tstop - tsw - T_REF
    ks = np.nonzero((tr >= tr[k0]) & (tr - tr[k0] <= t_resp))[0]
    if len(ks) < 20 or np.any(n_all[ks] != 1):
        log("FAIL: the response after the step has %d cycles or a cycle slip" % len(ks))
        return 1
    kv = 2 * kvco_lo(fit, a.vctrl_preset, figs["vctrl_v"])        # oscillator Hz/V
    lp = loop_law.Loop(kpd=pf["kpd_icp"] / pf["icp"], icp=pf["icp"], r1=pf["r1"], c1=pf["c1"],
                       c2=pf["c2"], r3=pf["r3"], c3=pf["c3"] + fit["cin"], kvco=kv,
                       n=fch / FREF)
    bw, pm = loop_law.crossover(lp)
    tt = tr[ks] - tr[k0]
    em = e_all[ks] - figs["phase_err_ps"] * 1e-12
    mm = loop_law.phase_step(lp, tt, -dstep)
    diff = np.abs(em - mm)
    # the edges (not waveforms), for a designer's look at the run afterwards
    np.savetxt(os.path.join(workdir, "edges.txt"), np.column_stack([tr[:len(e_all)], e_all]),
               header="t_ref_s e_s (lockcheck pairing); step at %.6e s" % tsw)
    agree = 100 * float(np.max(diff)) / dstep
    log("step: %d cycles compared; largest difference %.2f ps at %.0f ns after the step"
        % (len(ks), np.max(diff) * 1e12, tt[np.argmax(diff)] * 1e9))

    lockcheck.report(figs)
    print("lock_window_cycles = %d" % SETTLE_WINDOW)
    print("step_agree_pct = %.4g" % agree)
    r_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("settle_cpu_s = %.1f" % (r_end.ru_utime - r_start.ru_utime + r_end.ru_stime - r_start.ru_stime))
    for k, v in cpu.items():
        log("cpu: %s %.1f s" % (k, v))
    print("closed_cpu_s_per_us = %.4g" % (cpu["settle"] / a.tstop_us))
    print("cosim_lags = %d" % lags)
    print("gain_word_in_loop = %.0f" % g_loop)
    print("gain_word_used = %d" % a.gain_word)
    print("kvco_mhz_v = %.4g" % (kv / 1e6))
    print("v_lock_fit_v = %.4f" % v_lock)
    print("kpd_icp_ua = %.4g" % (pf["kpd_icp"] * 1e6))
    print("icp_ua = %.4g" % (pf["icp"] * 1e6))
    print("pump_zero_ps = %.3g" % (pf["offset"] * 1e12))
    print("r1_kohm = %.4g" % (pf["r1"] / 1e3))
    print("c1_pf = %.4g" % (pf["c1"] * 1e12))
    print("c2_pf = %.4g" % (pf["c2"] * 1e12))
    print("r3_kohm = %.4g" % (pf["r3"] / 1e3))
    print("c3_ff = %.4g" % (pf["c3"] * 1e15))
    print("vctrl_load_ff = %.4g" % (fit["cin"] * 1e15))
    print("div_high_ns = %.4g" % (fit["high"] * 1e9))
    print("model_bw_mhz = %.4g" % (bw / 1e6))
    print("model_pm_deg = %.4g" % pm)
    if a.png:
        plot(a.png, "settling run, %s, %.3f MHz, band %d: locked %d, step_agree_pct %.1f\n"
             "oscillator and dividers behavioural (fitted at %s), other blocks transistors"
             % (corner, fch / 1e6, a.band, figs["locked"], agree, corner),
             tr[:len(e_all)], e_all, tsw, tt, em, mm)
    if "settle_ns" not in figs:
        log("the phase error never stays inside %g ps before the step" % lockcheck.ERR_MAX_PS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
