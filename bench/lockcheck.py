#!/usr/bin/env python3
"""Lock analysis of a synthesizer transient: reference and feedback edges, vctrl.

Shared by the behavioural loop (bench/loop_behav.py) and the transistor loop
(bench/loop.py).  Input: the rising-edge times of ref and fb (at vdd/2) and
vctrl samples; output: figures as `name = number` lines and a small PNG.

Pairing: each ref edge k is paired with the fb edges in (t_ref - T/2,
t_ref + T/2], T the reference period.  Phase error e_k = t_fb - t_ref
(positive: fb late, up pulses, vctrl rises).

Lock rule (`locked` = 1 when all hold over the last 32 reference cycles of
the run, or over a longer window that a caller names, nothing removed from
e_k; the settling run of the two-run form, bench/loop_settle.py, judges its
last SETTLE_WINDOW cycles before the step):
  - no cycle slip: every one of those ref edges has exactly one fb edge in
    its window, and the count of fb edges minus ref edges since the start
    of the window stays the same through it;
  - every |e_k| < 30 ps;
  - the mean phase error drifts less than 2 ps across the window: the
    least-squares slope of e_k times the window's length (31 T for 32
    cycles) is < 2 ps; the bound is the same 2 ps across a longer window,
    so a longer window is stricter in slope;
  - vctrl stays inside 0.3-1.5 V through the window.
Figures:
  locked        1 or 0, by the rule above
  phase_err_ps  mean of e_k over the window (the settled static error)
  phase_rms_ps  standard deviation of e_k over the window (about its mean)
  phase_pp_ps   peak-to-peak of e_k over the window
  drift_ps      |slope of e_k| times the window's length ((window - 1) T)
  settle_ns     time from the first ref edge to the first ref edge after
                which every |e_k| < 30 ps to the end of the run; not
                printed (and the run not locked) when that never happens
  vctrl_v       mean vctrl over the window
phase_err_ps, phase_rms_ps, phase_pp_ps and drift_ps are printed only when
the window has no cycle slip.
A run too short for the window (fewer than window + 1 ref edges) or without
edges is an error: the script exits non-zero and prints no figure.

Command line: lockcheck.py DATA [--vdd 1.8] [--tref-ns 8.3333] [--png F]
DATA is an ngspice wrdata file with the columns (t, v(ref)), (t, v(fb)),
(t, v(vctrl)), with or without a single scale.
"""

import argparse
import sys

import numpy as np

WINDOW = 32          # reference cycles judged (a caller may name a longer window)
ERR_MAX_PS = 30.0    # every |e_k| below this
DRIFT_MAX_PS = 2.0   # slope of e_k times the window
VCTRL_MIN, VCTRL_MAX = 0.3, 1.5


def crossings(t, v, level=0.0, rising=True):
    """Times where v rises (or falls) through level, linearly interpolated; the one edge finder
    the benches share (loop, loop_settle, model, power)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        i = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def rising_edges(t, v, level):
    """Times where v rises through level, linearly interpolated."""
    return crossings(t, v, level)


def pair(t_ref, t_fb, tref):
    """Phase error e_k of each ref edge and the fb count in its window."""
    e = np.full(len(t_ref), np.nan)
    count = np.zeros(len(t_ref), int)
    for k, tr in enumerate(t_ref):
        inwin = t_fb[(t_fb > tr - tref / 2) & (t_fb <= tr + tref / 2)]
        count[k] = len(inwin)
        if len(inwin) == 1:
            e[k] = inwin[0] - tr
    return e, count


def analyse(t_ref, t_fb, t_v, vctrl, tref, window=WINDOW):
    """Return a dict of figures (seconds in, ps/ns out) and the series, judged over the last
    `window` reference cycles (at least WINDOW: a shorter window would ease the rule)."""
    if window < WINDOW:
        raise ValueError("a window of %d cycles, under the rule's %d" % (window, WINDOW))
    t_v = np.asarray(t_v, float)
    vctrl = np.asarray(vctrl, float)
    t_fb = np.asarray(t_fb, float)
    # only ref edges whose whole pairing window lies inside the data
    t_ref = np.asarray(t_ref, float)
    t_ref = t_ref[t_ref + tref / 2 <= t_v[-1]]
    if len(t_ref) < window + 1 or len(t_fb) < window:
        raise ValueError("too few edges: %d ref, %d fb (need %d)"
                         % (len(t_ref), len(t_fb), window + 1))
    e, count = pair(t_ref, t_fb, tref)
    win = slice(len(t_ref) - window, len(t_ref))
    ew, cw = e[win], count[win]
    t0w, t1w = t_ref[win][0] - tref / 2, t_ref[win][-1] + tref / 2
    nfb = np.array([np.sum(t_fb <= tr + tref / 2) - np.sum(t_fb <= t0w)
                    for tr in t_ref[win]])
    slip = bool(np.any(cw != 1) or np.any(nfb != np.arange(1, window + 1)))
    ewps = ew * 1e12
    fig = {}
    if not slip:
        k = np.arange(window)
        slope = np.polyfit(k, ewps, 1)[0]
        drift = abs(slope) * (window - 1)
        fig["phase_err_ps"] = float(np.mean(ewps))
        fig["phase_rms_ps"] = float(np.std(ewps))
        fig["phase_pp_ps"] = float(np.ptp(ewps))
        fig["drift_ps"] = float(drift)
    vw = vctrl[(t_v >= t0w) & (t_v <= t1w)]
    if len(vw) == 0:
        raise ValueError("no vctrl sample in the window")
    fig["vctrl_v"] = float(np.mean(vw))
    vin = bool(np.all((vw > VCTRL_MIN) & (vw < VCTRL_MAX)))
    locked = (not slip and np.all(np.abs(ewps) < ERR_MAX_PS)
              and fig["drift_ps"] < DRIFT_MAX_PS and vin)
    fig["locked"] = 1 if locked else 0
    # settling: first ref edge after which every error stays inside 30 ps
    bad = ~(np.abs(e * 1e12) < ERR_MAX_PS)        # nan (slip) counts as bad
    if not bad[-1]:
        last_bad = np.nonzero(bad)[0]
        k_settle = last_bad[-1] + 1 if len(last_bad) else 0
        fig["settle_ns"] = float((t_ref[k_settle] - t_ref[0]) * 1e9)
    return fig, {"t_ref": t_ref, "e": e, "t_v": t_v, "vctrl": vctrl}


def count_check(lo, div, fb, mod_at, mods, t_from, t_end, tref, n_min):
    """The transistor loop's count check (bench/loop.py) on a run's edges: (ok, measured,
    expected, logic_ok, n_logic).

    lo, div, fb: rising-edge times of the LO, the divider and fb over the run, which ends at t_end;
    mod_at(t): the logic's mod outputs as a number at time t (t <= t_end); mods[k]: the model's
    mod after fb edge k counted from reset (mods[0] at reset), at least len(fb) + 1 long.
    The logic's mod is read half a reference period after each fb edge, and compared only for
    the edges whose sample time lies inside the run [DR-26]: an edge within half a period of the
    end has its sample past the data (a waveform clipped to its last point reads mod before the
    logic has updated it), and the division that mod sets ends after the run, so no count
    below uses it. Each division that starts at or after t_from and ends inside the run counts
    its LO edges against 14 + the model's mod of its own first fb edge (fb = that div edge
    delayed by the DTC; pscnt takes mod within the division). ok needs the logic's mod as the
    model's at every compared edge, every count as the sequence's, at least n_min counts and a
    compared mod for each counted division.
    """
    lo, div, fb = (np.asarray(x, float) for x in (lo, div, fb))
    fb = fb[fb <= t_end]
    inside = fb[fb + tref / 2 <= t_end]
    mod_logic = [mod_at(tf + tref / 2) for tf in inside]
    logic_ok = mod_logic == list(mods[1:len(inside) + 1])
    meas, want, k_max = [], [], 0
    for j in range(len(div) - 1):
        if div[j] < t_from or div[j + 1] > t_end:
            continue
        k = int(np.sum(fb < div[j])) + 1      # this division's fb edge, counted from reset
        k_max = max(k_max, k)
        meas.append(int(np.sum((lo > div[j]) & (lo <= div[j + 1]))))
        want.append(14 + mods[k])
    ok = logic_ok and meas == want and len(meas) >= n_min and k_max <= len(inside)
    return ok, meas, want, logic_ok, len(inside)


def read_wrdata(path):
    """Columns (t, ref, t, fb, t, vctrl) or (t, ref, fb, vctrl)."""
    with open(path) as f:
        first = f.readline().split()
    ncol = len(first)
    try:
        float(first[0])
        skip = 0
    except ValueError:           # a header line of vector names
        skip = 1
    raw = np.loadtxt(path, skiprows=skip)
    if raw.ndim != 2 or raw.shape[0] < 3:
        raise ValueError("%s holds no data" % path)
    ncol = raw.shape[1]
    if ncol == 6:
        return raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 5]
    if ncol == 4:
        return raw[:, 0], raw[:, 1], raw[:, 2], raw[:, 3]
    raise ValueError("%s: %d columns, expected 4 or 6" % (path, ncol))


def plot(series, png, title="", other=None, other_label="", label="run"):
    """Phase error and vctrl against time; `other` overlays a second run."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("lockcheck: matplotlib missing, no plot written", file=sys.stderr)
        return
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=80)
    runs = [(series, label, "C0", 3)]
    if other is not None:
        runs.insert(0, (other, other_label, "C1", 1))
    for s, lab, col, z in runs:
        a1.plot(s["t_ref"] * 1e9, s["e"] * 1e12, ".", ms=2.5, color=col,
                label=lab, zorder=z)
        a2.plot(s["t_v"] * 1e9, s["vctrl"], lw=0.8, color=col, label=lab,
                zorder=z)
    a1.axhspan(-ERR_MAX_PS, ERR_MAX_PS, color="0.9")
    a1.set_ylabel("t_fb - t_ref (ps)")
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time (ns)")
    if other is not None:
        a1.legend(fontsize=7, loc="upper right")
    a1.set_title(title, fontsize=9)
    for a in (a1, a2):
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def report(fig, out=sys.stdout):
    for name in ("locked", "phase_err_ps", "phase_rms_ps", "phase_pp_ps",
                 "drift_ps", "settle_ns", "vctrl_v"):
        if name in fig:
            print("%s = %.6g" % (name, fig[name]), file=out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("data")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--tref-ns", type=float, default=1e3 / 120.0)
    ap.add_argument("--png")
    a = ap.parse_args()
    try:
        t, vref, vfb, vc = read_wrdata(a.data)
        tref = a.tref_ns * 1e-9
        fig, ser = analyse(rising_edges(t, vref, a.vdd / 2),
                           rising_edges(t, vfb, a.vdd / 2), t, vc, tref)
    except (OSError, ValueError) as exc:
        print("lockcheck: %s" % exc, file=sys.stderr)
        return 1
    report(fig)
    if "settle_ns" not in fig:
        print("lockcheck: phase error never stays inside %g ps" % ERR_MAX_PS,
              file=sys.stderr)
    if a.png:
        plot(ser, a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
