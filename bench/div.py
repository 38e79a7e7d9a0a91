#!/usr/bin/env python3
"""div bench: CML divide-by-2 (div2), six LO buffers (lobuf) and the prescaler chain.

div2 is driven from an ideal differential sine at the oscillator frequency: common mode at
both ends of the tank's range (VCM_LIST), VA peak each side. The decks are plain ngspice files,
bench/div_lo.sp (the 1.84 GHz LO run) and bench/div_fmax.sp (the fmax runs); this script sets
their includes, frequency, common mode, run length and time step in a copy, runs them and reads
the results. div2 drives six lobufs wired as in spice/pll_top.spice: I+, I-, Q+, Q- each into
100 fF of mixer load, a feed buffer on I (ip, in) and a dummy on Q (qn, qp) with its output open.
The feed drives the real presc23 + pscnt (dividing by 15) in the LO runs and a capacitor equal
to the chain's load measured there in the fmax runs. Each div2 output carries three lobuf inputs
plus 10 fF of wiring (doubled, as for an undrawn block).

Figures (stdout, "name = number"; all other text goes to stderr):
  fmax_ghz        highest oscillator frequency at which div2 and every LO buffer toggle at f/2
                  (at both common-mode ends), limited by twice the prescaler chain's own
                  limit from presc_chain.fmax_ghz (in LO terms); the smaller of the two
  div2_fmax_ghz   div2 and buffers alone (worst common mode)
  chain_fmax_osc_ghz  twice presc_chain.fmax_ghz
  iq_error_deg    largest departure from 90 deg of the spacing of the four LO outputs'
                  rising edges (I+, Q+, I-, Q-) at a 1.84 GHz LO, worst common mode
  div2_iq_error_deg  the same at div2's outputs (differential zero crossings), for diagnosis
  duty_error_pct  largest departure from 50 % of the four LO outputs' duty cycle, worst CM
  div2_ma         div2 supply current plus its 20 uA ib, at 1.84 GHz LO, worst CM
  lobuf_mw        largest power of one LO buffer at 1.84 GHz LO (100 fF load), worst CM
  feed_ff         input load of the prescaler chain seen by the feed buffer
  clock_load_ff   capacitance div2 puts on each tank node (wiring excluded), worst CM
  clock_load_kohm parallel resistance div2 puts on each tank node, worst CM
Under mismatch (SIGNOFF_SEED set, kit mismatch on) only the 1.84 GHz run is made, one common
mode, about 20 ns after settling, and only its figures are printed.
Exit status is non-zero when any simulation fails, a measure is missing, or the chain module
is missing or raises.
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from search import highest_passing  # noqa: E402

F_LO_GHZ = 1.84                 # top LO channel; the oscillator runs at twice this
VCM_LIST = (1.0, 1.6)           # tank common mode, ends of the range (V)
VA = 0.25                       # tank swing, V peak each side (the contract's least)
CKWIRE_FF = 4.0                 # clock wiring in the decks (cwp, cwn): removed from the tank load
SETTLE_NS = 6.0                 # discarded start of each run (buffer coupling settles, tau 1.7 ns)
MEASURE_NS = 20.0               # measured window of the LO run
STEPS_OSC = 100                 # time steps per oscillator cycle (edge timing to ~1 ps)
F_START, F_STEP, F_CEIL = 3.5, 0.5, 9.0    # fmax scan (GHz, oscillator)
BISECT = 4                      # halvings of the last scan step: 31 MHz resolution
FMAX_CYCLES = 48                # oscillator cycles checked in each fmax run
PERIOD_TOL = 0.03               # each output period within 3 % of 2/f


class BenchError(RuntimeError):
    pass


def say(*a):
    print("div:", *a, file=sys.stderr)


def deck_text(header, netlist, f_ghz, vcm, t_stop, step, feed, data):
    """The plain deck bench/div_lo.sp (feed "chain") or bench/div_fmax.sp (feed a capacitance in fF),
    with this run's includes, parameters, time step and data file set in the copy."""
    name = "div_lo.sp" if feed == "chain" else "div_fmax.sp"
    text = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), name)).read()
    out = []
    for line in text.splitlines():
        if line == ".include header.spice":
            line = f".include {header}"
        elif line == ".include cells.spice":
            line = f".include {netlist}"
        elif line.startswith(".param f_ghz="):
            line = f".param f_ghz={f_ghz:.6f} vcm={vcm} va={VA} tstop={t_stop:.4e} tstep={step:.4e}"
        elif line.startswith(".param cload=") and feed != "chain":
            line = f".param cload={feed:.3f}f"
        elif line.startswith("tran "):
            line = f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}"
        elif line.startswith("wrdata div.dat"):
            line = line.replace("div.dat", data, 1)
        out.append(line)
    return "\n".join(out) + "\n"


COLS = ["t", "ip", "in", "qp", "qn", "lip", "lin", "lqp", "lqn", "feed", "dumo",
        "idiv", "iip", "iin", "iqp", "iqn", "ifd", "idm"]


def run(workdir, header, netlist, tag, f_ghz, vcm, t_stop, feed):
    t_osc = 1e-9 / f_ghz
    step = t_osc / STEPS_OSC
    data = f"{tag}.dat"
    path = os.path.join(workdir, f"{tag}.sp")
    with open(path, "w") as fh:
        fh.write(deck_text(header, netlist, f_ghz, vcm, t_stop, step, feed, data))
    init = os.path.join(workdir, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as fh:
            fh.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    log = os.path.join(workdir, f"{tag}.log")
    dpath = os.path.join(workdir, data)
    if os.path.exists(dpath):
        os.remove(dpath)
    r = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=workdir,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if r.returncode != 0:
        raise BenchError(f"ngspice exited {r.returncode} on {path}")
    text = open(log, errors="replace").read()
    for bad in ("Error", "error:", "Timestep too small", "aborted"):
        if bad in text:
            raise BenchError(f"'{bad}' in {log}")
    if not os.path.exists(dpath):
        raise BenchError(f"no output {dpath}")
    d = np.loadtxt(dpath, skiprows=1)
    ncol = len(COLS) + (2 if feed == "chain" else 0)
    if d.ndim != 2 or d.shape[1] != ncol or d[-1, 0] < 0.999 * t_stop:
        raise BenchError(f"{dpath} incomplete")
    out = {k: d[:, i] for i, k in enumerate(COLS)}
    if feed == "chain":
        out["ifm"] = d[:, len(COLS)]
        out["icp"] = d[:, len(COLS) + 1]
    return out


def crossings(t, v, th, rising=True):
    if rising:
        i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    else:
        i = np.nonzero((v[:-1] >= th) & (v[1:] < th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def toggles_at(t, v, th, t0, period):
    """True when v crosses th upward once every `period` (within PERIOD_TOL) after t0."""
    r = crossings(t, v, th)
    r = r[r > t0]
    if len(r) < 4:
        return False
    p = np.diff(r)
    return bool(np.all(np.abs(p / period - 1) < PERIOD_TOL))


def lo_run(workdir, header, netlist, vcm, measure_ns, vdd):
    f = 2 * F_LO_GHZ
    t0 = SETTLE_NS * 1e-9
    t_stop = (SETTLE_NS + measure_ns) * 1e-9
    d = run(workdir, header, netlist, f"lo_{int(vcm * 1000)}", f, vcm, t_stop, "chain")
    t = d["t"]
    T = 2e-9 / f
    th = vdd / 2
    res = {}
    phases = {}
    duty = {}
    for k in ("lip", "lqp", "lin", "lqn"):
        r = crossings(t, d[k], th)
        fl = crossings(t, d[k], th, rising=False)
        r = r[r > t0]
        fl = fl[fl > t0]
        if len(r) < 6 or len(fl) < 6:
            raise BenchError(f"{k}: too few edges at {vcm} V ({len(r)} rising)")
        if not np.all(np.abs(np.diff(r) / T - 1) < PERIOD_TOL):
            raise BenchError(f"{k}: not dividing by 2 at {vcm} V, periods {np.diff(r) * 1e12} ps")
        phases[k] = np.degrees(np.angle(np.mean(np.exp(2j * np.pi * r / T)))) % 360
        hi = [f_ - r_ for r_ in r for f_ in fl[fl > r_][:1]]
        duty[k] = 100 * np.mean(hi) / T
    ref = phases["lip"]
    rel = {k: (v - ref) % 360 for k, v in phases.items()}
    order = sorted(rel, key=rel.get)
    ang = [rel[k] for k in order] + [360.0]
    spacing = np.diff(ang)
    res["iq_error_deg"] = float(np.max(np.abs(spacing - 90)))
    # the same at div2's own outputs (differential zero crossings), to split the error
    dp = []
    for a, b in (("ip", "in"), ("qp", "qn"), ("in", "ip"), ("qn", "qp")):
        r = crossings(t, d[a] - d[b], 0.0)
        r = r[r > t0]
        dp.append(np.degrees(np.angle(np.mean(np.exp(2j * np.pi * r / T)))) % 360)
    dsp = np.diff([(x - dp[0]) % 360 for x in dp] + [360.0])
    res["div2_iq_error_deg"] = float(np.max(np.abs(dsp - 90)))
    res["duty_error_pct"] = float(max(abs(v - 50) for v in duty.values()))
    w = t > t0
    span = t[w][-1] - t[w][0]

    def avg(i):
        return float(-np.trapezoid(i[w], t[w]) / span)
    res["div2_ma"] = (avg(d["idiv"]) + 20e-6) * 1e3
    pw = {k: avg(d[k]) * vdd * 1e3 for k in ("iip", "iin", "iqp", "iqn", "ifd", "idm")}
    res["lobuf_mw"] = max(pw.values())
    # feed load: charge the feed buffer moves into the chain, per edge, over vdd
    nf = len(crossings(t[w], d["feed"][w], th)) * 2
    res["feed_ff"] = float(np.trapezoid(np.abs(d["ifm"][w]), t[w]) / (nf * vdd) * 1e15) if nf else float("nan")
    # load on the tank (ckp side): fit the source's current to sin and cos of the drive,
    # remove the wiring capacitor, which belongs to the tank side
    wt = 2 * np.pi * f * 1e9 * t[w]
    A = np.column_stack([np.sin(wt), np.cos(wt), np.ones_like(wt)])
    a, b, _ = np.linalg.lstsq(A, -d["icp"][w], rcond=None)[0]
    res["clock_load_ff"] = float(b / (VA * 2 * np.pi * f * 1e9) * 1e15 - CKWIRE_FF)
    res["clock_load_kohm"] = float(VA / a / 1e3) if a > 0 else float("inf")
    say(f"LO run {F_LO_GHZ} GHz, vcm {vcm} V: order {order}, phases " +
        ", ".join(f"{k} {rel[k]:.2f}" for k in order) +
        "; duty " + ", ".join(f"{k} {v:.2f}" for k, v in duty.items()) +
        "; power mW " + ", ".join(f"{k} {v:.3f}" for k, v in pw.items()) +
        f"; div2 {res['div2_ma']:.3f} mA; feed load {res['feed_ff']:.1f} fF"
        f"; tank load {res['clock_load_ff']:.1f} fF || {res['clock_load_kohm']:.1f} kOhm")
    if order != ["lip", "lqp", "lin", "lqn"] and order != ["lip", "lqn", "lin", "lqp"]:
        raise BenchError(f"LO outputs out of order: {order}")
    return res


def divides(workdir, header, netlist, f, vcm, feed_ff, vdd):
    t_osc = 1e-9 / f
    t0 = 3e-9
    t_stop = t0 + FMAX_CYCLES * t_osc
    d = run(workdir, header, netlist, f"fx_{int(vcm * 1000)}_{int(round(f * 1000))}", f, vcm,
            t_stop, feed_ff)
    t = d["t"]
    T = 2 * t_osc
    ok = toggles_at(t, d["ip"] - d["in"], 0.0, t0, T) and toggles_at(t, d["qp"] - d["qn"], 0.0, t0, T)
    for k in ("lip", "lin", "lqp", "lqn", "feed"):
        ok = ok and toggles_at(t, d[k], vdd / 2, t0, T)
    say(f"fmax run {f:.4f} GHz at vcm {vcm} V: {'divides' if ok else 'FAILS'}")
    return ok


def div2_fmax(workdir, header, netlist, vcm, feed_ff, vdd):
    if not divides(workdir, header, netlist, F_START, vcm, feed_ff, vdd):
        raise BenchError(f"div2 fails at {F_START} GHz, the bottom of the scan, vcm {vcm} V")
    f, at_ceiling = highest_passing(
        lambda f: divides(workdir, header, netlist, f, vcm, feed_ff, vdd),
        F_START, F_STEP, F_CEIL, BISECT)
    if at_ceiling:
        say(f"div2 divides up to the scan ceiling {F_CEIL} GHz")
    return f


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        say(f"missing environment: {e}")
        return 2
    mismatch = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    try:
        if mismatch:
            r = lo_run(workdir, header, netlist, VCM_LIST[0], MEASURE_NS, vdd)
            print(f"iq_error_deg = {r['iq_error_deg']:.4f}")
            print(f"div2_iq_error_deg = {r['div2_iq_error_deg']:.4f}")
            print(f"duty_error_pct = {r['duty_error_pct']:.4f}")
            return 0
        import presc_chain   # the prescaler helper's module; missing -> the bench fails
        lo = [lo_run(workdir, header, netlist, v, MEASURE_NS, vdd) for v in VCM_LIST]
        feed_ff = max(r["feed_ff"] for r in lo)
        if not np.isfinite(feed_ff):
            raise BenchError("no feed load measured")
        fd = min(div2_fmax(workdir, header, netlist, v, feed_ff, vdd) for v in VCM_LIST)
        cdir = os.path.join(workdir, "chain")
        os.makedirs(cdir, exist_ok=True)
        fc = 2 * float(presc_chain.fmax_ghz(cdir, header, netlist))
    except Exception as e:       # any failure is a failed bench, never a figure
        say(f"error: {type(e).__name__}: {e}")
        return 1
    print(f"fmax_ghz = {min(fd, fc):.4f}")
    print(f"div2_fmax_ghz = {fd:.4f}")
    print(f"chain_fmax_osc_ghz = {fc:.4f}")
    print(f"iq_error_deg = {max(r['iq_error_deg'] for r in lo):.4f}")
    print(f"div2_iq_error_deg = {max(r['div2_iq_error_deg'] for r in lo):.4f}")
    print(f"duty_error_pct = {max(r['duty_error_pct'] for r in lo):.4f}")
    print(f"div2_ma = {max(r['div2_ma'] for r in lo):.4f}")
    print(f"lobuf_mw = {max(r['lobuf_mw'] for r in lo):.4f}")
    print(f"feed_ff = {feed_ff:.2f}")
    print(f"clock_load_ff = {max(r['clock_load_ff'] for r in lo):.2f}")
    print(f"clock_load_kohm = {min(r['clock_load_kohm'] for r in lo):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
