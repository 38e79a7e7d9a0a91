#!/usr/bin/env python3
"""presc_chain: the 2/3 prescaler (presc23) with the program/swallow counter (pscnt).

fmax_ghz(workdir, header, netlist) -> float
    Highest input (LO) frequency, in GHz, at which presc23 + pscnt divide by 14, 15 and 16
    correctly. The chain is driven from an ideal CMOS clock (0/vdd, 30 ps edges); mod steps
    0 -> 1 -> 2 -> 0 ..., each new value set 3.0 ns after a div rising edge (the contract allows
    3 ns at most: fb within 1 ns of div, mod within 2 ns of fb). ck rising edges are counted between
    div rising edges; each period must hold 14 + mod ck periods, mod being the value set after the
    edge that starts it. Search: upward scan from F_START_GHZ in F_STEP_GHZ steps to the first
    failure (at most up to F_CEIL_GHZ), then BISECT_STEPS halvings of the last interval. Raises
    ChainError on any simulation failure, a missing output, or a chain that fails at F_START_GHZ.

check_at(workdir, header, netlist, f_ghz) -> dict
    One run at f_ghz: per-ratio verdicts, the counted periods, supply current, ck load, mod
    sample time and div high/low times.

Run alone (command bench): reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and prints
chain_fmax_ghz, ratio_14_ok, ratio_15_ok, ratio_16_ok and chain_ma (at 1.84 GHz) as
"name = number" on stdout; everything else goes to stderr.
"""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from search import highest_passing  # noqa: E402

F_NOM_GHZ = 1.84        # top LO channel: ratios and current are reported here
F_START_GHZ = 1.6       # the scan starts below the LO range (1.75-1.84 GHz)
F_STEP_GHZ = 0.2
F_CEIL_GHZ = 4.0        # the scan stops here; fmax is then reported as the ceiling
BISECT_STEPS = 3        # 0.2 GHz / 2^3 = 25 MHz resolution
SETTLE_PERIODS = 3      # div periods discarded after start (counter self-starts, mod loads)
CHECK_PERIODS = 6       # div periods checked: mod 0, 1, 2 twice
STEPS_PER_CYCLE = 50    # project convention for frequency benches
MOD_DELAY_NS = 3.0      # mod changes this long after div rises: the latest the contract allows
C_DIV_FF = 20           # load on div: the dtc input (assumed)


class ChainError(RuntimeError):
    """A simulation failed, an output is missing, or the chain cannot be measured."""


def _say(*a):
    print("presc_chain:", *a, file=sys.stderr)


def _deck(workdir, header, netlist, f_ghz, tag):
    workdir, header, netlist = (os.path.abspath(p) for p in (workdir, header, netlist))
    t_ck = 1.0 / (f_ghz * 1e9)
    n_periods = SETTLE_PERIODS + CHECK_PERIODS + 2
    t_stop = n_periods * 16 * t_ck + 2 * MOD_DELAY_NS * 1e-9
    step = t_ck / STEPS_PER_CYCLE
    data = f"{tag}.dat"
    deck = f"""* presc23 + pscnt chain at {f_ghz:.4f} GHz
.include {header}
.include {netlist}
.option num_threads=1 method=trap
vdd vdd 0 {{vdd}}
* ideal CMOS clock, 30 ps edges, 50 % duty
vck ck 0 pulse(0 {{vdd}} 50p 30p 30p {t_ck / 2 - 30e-12:.6e} {t_ck:.6e})
xp vdd 0 ck mc out presc23
xc vdd 0 ck out mod1 mod0 mc div pscnt
cdiv div 0 {C_DIV_FF}f
* mod sequencer 0 -> 1 -> 2 -> 0 (m1 <= m0, m0 <= !(m1 | m0)), advanced {MOD_DELAY_NS} ns after div rises
adiv [div] [divd] adcb
.model adcb adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12)
am1 m0d divd nul1 nul2 m1d m1n dffm
am0 m0n divd nul3 nul4 m0d m0x dffm
anor [m1d m0d] m0n norm
.model dffm d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay={MOD_DELAY_NS}e-9 fall_delay={MOD_DELAY_NS}e-9)
.model norm d_nor(rise_delay=1e-12 fall_delay=1e-12)
am [m1d m0d] [mod1 mod0] dacm
.model dacm dac_bridge(out_low=0 out_high={{vdd}} t_rise=30e-12 t_fall=30e-12)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step:.6e} {t_stop:.6e} 0 {step:.6e}
wrdata {data} v(ck) v(div) v(mod1) v(mod0) i(vdd) i(vck) v(xc.q1b)
quit
.endc
.end
"""
    path = os.path.join(workdir, f"{tag}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    return path, os.path.join(workdir, data), t_stop


def _run(workdir, deck, data, t_stop):
    init = os.path.join(workdir, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as fh:
            fh.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    log = deck[:-3] + ".log"
    if os.path.exists(data):
        os.remove(data)
    r = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=workdir,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if r.returncode != 0:
        raise ChainError(f"ngspice exited {r.returncode} on {deck} (log {log})")
    with open(log, errors="replace") as fh:
        text = fh.read()
    for bad in ("Error", "error:", "Timestep too small", "aborted"):
        if bad in text:
            raise ChainError(f"'{bad}' in {log}")
    if not os.path.exists(data):
        raise ChainError(f"no output {data} (log {log})")
    d = np.loadtxt(data, skiprows=1)
    if d.ndim != 2 or d.shape[1] != 8 or d[-1, 0] < 0.999 * t_stop:
        raise ChainError(f"{data} incomplete (transient did not reach {t_stop:.3e} s)")
    return d


def _rising(t, v, th):
    """Times at which v rises through th (linear interpolation)."""
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _falling(t, v, th):
    i = np.nonzero((v[:-1] >= th) & (v[1:] < th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def check_at(workdir, header, netlist, f_ghz, tag=None):
    tag = tag or f"chain_{int(round(f_ghz * 1000))}"
    deck, data, t_stop = _deck(workdir, header, netlist, f_ghz, tag)
    d = _run(workdir, deck, data, t_stop)
    t, ck, div, m1, m0, idd, ick, q1b = (d[:, k] for k in range(8))
    vdd = float(np.median(ck[ck > 0.5 * ck.max()]))  # the clock's high level is vdd
    th = 0.5 * vdd
    ck_r = _rising(t, ck, th)
    div_r = _rising(t, div, th)
    div_f = _falling(t, div, th)
    res = {"f_ghz": f_ghz, "ok": False, "ok14": False, "ok15": False, "ok16": False,
           "periods": [], "ma": float("nan"), "ck_ff": float("nan")}
    if len(div_r) < SETTLE_PERIODS + CHECK_PERIODS + 1:
        _say(f"{f_ghz:.4f} GHz: only {len(div_r)} div rising edges")
        return res
    seen = {14: [], 15: [], 16: []}
    bad = 0
    first = SETTLE_PERIODS
    for k in range(first, first + CHECK_PERIODS):
        t0, t1 = div_r[k], div_r[k + 1]
        n = int(np.count_nonzero((ck_r > t0) & (ck_r <= t1)))
        ts = t1 - 0.1e-9   # mod is stable from 2.9 ns after t0 until 2.9 ns after t1
        s = 2 * int(np.interp(ts, t, m1) > th) + int(np.interp(ts, t, m0) > th)
        want = 14 + min(s, 2)
        res["periods"].append((want, n))
        if want in seen:
            seen[want].append(n == want)
        bad += n != want
    for nn in (14, 15, 16):
        res[f"ok{nn}"] = bool(seen[nn]) and all(seen[nn])
    res["ok"] = bad == 0 and all(res[f"ok{nn}"] for nn in (14, 15, 16))
    # supply current and ck load over the three checked periods of one mod cycle (14+15+16 ck)
    k0 = first
    w = (t >= div_r[k0]) & (t <= div_r[k0 + 3])
    span = div_r[k0 + 3] - div_r[k0]
    res["ma"] = float(-np.trapezoid(idd[w], t[w]) / span * 1e3)
    # ck input load: charge moved by the clock source, half of |i| integrated, per edge
    n_ck = int(np.count_nonzero((ck_r > div_r[k0]) & (ck_r <= div_r[k0 + 3])))
    res["ck_ff"] = float(np.trapezoid(np.abs(ick[w]), t[w]) / (2 * n_ck * vdd) * 1e15)
    # div high and low times, mod sample time (q1b rising) after div rising
    hi = [f - r for r in div_r[first:] for f in div_f[div_f > r][:1]]
    lo = [r - f for f in div_f[first:] for r in div_r[div_r > f][:1]]
    q1_r = _rising(t, q1b, th)
    smp = [q - r for r in div_r[first:first + CHECK_PERIODS] for q in q1_r[q1_r > r][:1]]
    res["div_high_ns"] = min(hi) * 1e9 if hi else float("nan")
    res["div_low_ns"] = min(lo) * 1e9 if lo else float("nan")
    res["mod_sample_ns"] = min(smp) * 1e9 if smp else float("nan")
    # largest excursion of div inside its settled low and high phases (glitch check, 100 ps guard)
    g = 0.0
    for r in div_r[first:]:
        nf = div_f[div_f > r][:1]
        pf = div_f[div_f < r][-1:]
        if len(nf):
            m = (t > r + 1e-10) & (t < nf[0] - 1e-10)
            g = max(g, vdd - div[m].min()) if m.any() else g
        if len(pf):
            m = (t > pf[0] + 1e-10) & (t < r - 1e-10)
            g = max(g, div[m].max()) if m.any() else g
    res["div_glitch_v"] = g
    # delay from the ck rising edge to div rising (clean-edge check: it must be constant)
    dl = [r - c for r in div_r[first:] for c in ck_r[ck_r < r][-1:]]
    res["ck_to_div_ps"] = (min(dl) * 1e12, max(dl) * 1e12) if dl else (float("nan"),) * 2
    _say(f"{f_ghz:.4f} GHz: {'pass' if res['ok'] else 'FAIL'} (want, counted) {res['periods']}; "
         f"{res['ma']:.3f} mA; ck load {res['ck_ff']:.1f} fF; div high {res['div_high_ns']:.2f} ns, "
         f"low {res['div_low_ns']:.2f} ns; div glitch {res['div_glitch_v']:.3f} V; mod sampled {res['mod_sample_ns']:.2f} ns after div; "
         f"ck->div {res['ck_to_div_ps'][0]:.1f}-{res['ck_to_div_ps'][1]:.1f} ps")
    return res


def fmax_ghz(workdir, header, netlist):
    os.makedirs(workdir, exist_ok=True)
    if not check_at(workdir, header, netlist, F_START_GHZ)["ok"]:
        raise ChainError(f"the chain fails at {F_START_GHZ} GHz, the bottom of the search")
    f, at_ceiling = highest_passing(lambda f: check_at(workdir, header, netlist, f)["ok"],
                                    F_START_GHZ, F_STEP_GHZ, F_CEIL_GHZ, BISECT_STEPS)
    if at_ceiling:
        _say(f"passes up to the search ceiling {F_CEIL_GHZ} GHz")
    return f


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        _say(f"missing environment variable {e}")
        return 2
    try:
        nom = check_at(workdir, header, netlist, F_NOM_GHZ, tag="chain_nom")
        fmax = fmax_ghz(workdir, header, netlist)
    except ChainError as e:
        _say(f"error: {e}")
        return 1
    if not np.isfinite(nom["ma"]):
        _say("error: no supply current at the nominal frequency")
        return 1
    print(f"chain_fmax_ghz = {fmax:.4f}")
    for nn in (14, 15, 16):
        print(f"ratio_{nn}_ok = {int(nom[f'ok{nn}'])}")
    print(f"chain_ma = {nom['ma']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
