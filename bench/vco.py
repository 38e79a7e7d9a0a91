#!/usr/bin/env python3
"""vco bench: tuning curves of the oscillator (vco_core + coil) in 16 bands [DR-10].

Command bench (signoff: command = "python3 bench/vco.py", cell = ["vco_core", "bias"]). In every
deck the core's ib is the bias block's ib0 output as pll_top wires it (the bias leaf, on its own
supply source, so idd_ma and power_mw are the core's alone); ib_ua is its current into the pin.
The decks are plain ngspice files that run as they stand from the run folder:
  bench/vco_ramp.sp  one slow vctrl ramp (0.30 -> 1.50 V) a band, the 16 bands in one process
  bench/vco_cin.sp   small-signal capacitance of the vctrl input (the load C3 drives)
  bench/vco_start.sp start-up of the tail behind its gate filter: the bias block enabled with the
                     supply up; from the bias current's arrival (the current into ib reaching
                     half its settled value), the time for the tail current to come within
                     0.1 % of its settled value for good (tail_ready_ns), the bypass's opening
                     (tail_bypass_ns) and the core's ready port rising (tail_port_ready_ns),
                     the core's share of the IP's ready
This script writes vco_models.spice and vco_cells.spice into the run folder, runs the two decks, reads
each cycle's period from the zero crossings of the written ramps, fits the frequency every 20 mV
(least squares over +-20 mV, one-sided at the ramp ends) and the oscillator gain from local slopes over 80 mV windows
(least squares over +-40 mV) at 40 mV steps inside 0.42..1.38 V.
Figures go to stdout as `name = number`; everything else goes to stderr.
Exit status is non-zero if a run fails, a measure is missing or a band does not oscillate.

  python3 bench/vco.py   (with TANKTUNE_TUNING_PNG set it also plots the tuning curves there,
                          titled with TANKTUNE_RUN: make tuning)
"""
import csv
import os
import re
import subprocess
import sys

import numpy as np

from runfolder import write_includes  # bench/, the script's own folder

ROOT = os.getcwd()
HEADER = os.environ.get('SIGNOFF_HEADER')
NETLIST = os.environ.get('SIGNOFF_NETLIST')
WORK = os.environ.get('SIGNOFF_DIR', os.path.join(ROOT, 'build/work/vco/run'))
VDD = float(os.environ.get('SIGNOFF_VDD', '1.8'))

BANDS = range(16)
V_LO, V_HI = 0.30, 1.50                     # ramp ends
GRID = np.round(np.arange(V_LO, V_HI + 1e-9, 0.02), 3)       # frequency every 20 mV
KV_LO, KV_HI = 0.42, 1.38                   # Kvco window
KV_GRID = np.round(np.arange(KV_LO, KV_HI + 1e-9, 0.04), 3)  # slope centres, 80 mV windows
CHANNEL = (3.50, 3.68)                      # GHz, the range the loop uses
T_RAMP = (10e-9, 110e-9)                    # vctrl ramp in vco_ramp.sp
T_EN = 10e-9                                # the bias's en rises in vco_start.sp
READY = 1e-3                                # tail within 0.1 % of its settled value


def log(*a):
    print(*a, file=sys.stderr)


def run(deck):
    r = subprocess.run(['ngspice', '-b', os.path.join(ROOT, 'bench', deck)], cwd=WORK,
                       capture_output=True, text=True)
    with open(os.path.join(WORK, deck.replace('.sp', '.log')), 'w') as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        log(f'vco: ngspice {deck} exited {r.returncode}')
        return None
    return re.findall(r'^RESULT\s+(.*)$', r.stdout, re.M)


def cycles(path):
    """Frequency (GHz) and mean vctrl of every cycle, from rising zero crossings of vd."""
    d = np.loadtxt(path)
    t, vd, vc = d[:, 0], d[:, 1], d[:, 3]
    i = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    tc = t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i])
    tc = tc[(tc >= T_RAMP[0]) & (tc <= T_RAMP[1])]
    f = 1e-9 / np.diff(tc)
    vm = np.interp((tc[1:] + tc[:-1]) / 2, t, vc)
    return f, vm


START_FAIL = []                             # why the start-up run failed, for the bench's last line


def start_fail(why):
    log(f'vco: {why}')
    START_FAIL.append(why)


def start():
    """(tail_ready_ns, tail_bypass_ns, tail_port_ready_ns), each from the bias current's arrival,
    from vco_start.sp, or None when it failed."""
    out = run('vco_start.sp')
    log_txt = open(os.path.join(WORK, 'vco_start.log')).read()
    m = re.search(r'^START_OP\s+(\S+)\s+(\S+)', log_txt, re.M)
    if out is None or not m or 'START_DONE' not in log_txt:
        start_fail('vco_start.sp failed or printed no START_OP')
        return None
    try:
        i0, ib0 = float(m.group(1)), float(m.group(2))
        d = np.loadtxt(os.path.join(WORK, 'start.txt'))
    except (ValueError, OSError) as e:
        start_fail(f'start-up run unreadable: {e}')
        return None
    os.remove(os.path.join(WORK, 'start.txt'))           # the waveform is not kept
    t, it, byp, rdy, ib = d[:, 0], d[:, 1], d[:, 3], d[:, 4], d[:, 5]
    if i0 <= 0 or ib0 <= 0 or t[-1] < 20e-6:
        start_fail(f'start-up run: tail {i0:.4g} A, ib {ib0:.4g} A at the operating point, '
                   f'run to {t[-1]:.3g} s')
        return None
    up = np.nonzero(ib >= ib0 / 2)[0]
    if len(up) == 0 or up[0] == 0:
        start_fail('the bias current never arrives in the start-up run')
        return None
    k = up[0]                                    # arrival: ib through half its settled value
    t_ib = t[k - 1] + (ib0 / 2 - ib[k - 1]) * (t[k] - t[k - 1]) / (ib[k] - ib[k - 1])
    bad = np.nonzero(np.abs(it / i0 - 1) > READY)[0]
    if len(bad) == 0 or bad[-1] + 1 >= len(t):
        start_fail(f'the tail never settles within 0.1 % in the start-up run ('
                   f'{abs(it[-1] / i0 - 1) * 100:.3f} % off its operating point at {t[-1] * 1e6:.0f} us, '
                   f'bias current {ib0 * 1e6:.2f} uA)')
        return None
    fall = np.nonzero((byp[:-1] >= VDD / 2) & (byp[1:] < VDD / 2))[0]
    if len(fall) != 1:
        start_fail(f'the bypass switched {len(fall)} times in the start-up run (once expected)')
        return None
    rise = np.nonzero((rdy[:-1] < VDD / 2) & (rdy[1:] >= VDD / 2))[0]
    if len(rise) != 1 or rdy[-1] < 0.9 * VDD:
        start_fail(f'the ready port rose {len(rise)} times in the start-up run (once expected), '
                   f'{rdy[-1]:.3f} V at the end')
        return None
    log(f'vco: start-up: bias current {ib0 * 1e6:.2f} uA, half of it {(t_ib - T_EN) * 1e9:.0f} ns '
        f'after en; tail {i0 * 1e3:.4f} mA settled; off by (at 5/10/20 us) '
        + '/'.join(f'{abs(np.interp(x, t, it) / i0 - 1) * 100:.3f}' for x in (5e-6, 10e-6, 20e-6))
        + ' %')
    return (t[bad[-1] + 1] - t_ib) * 1e9, (t[fall[0]] - t_ib) * 1e9, (t[rise[0]] - t_ib) * 1e9


def fit(f, v, centre, half):
    m = (v >= centre - half - 1e-9) & (v <= centre + half + 1e-9)
    if m.sum() < 4:
        return None
    k, c = np.polyfit(v[m] - centre, f[m], 1)
    return c, k                                  # GHz at centre, GHz/V


def main():
    if not HEADER or not NETLIST:
        log('vco: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff sim)')
        return 2
    write_includes(WORK, 'vco', HEADER, NETLIST, VDD, ROOT)

    ok = True
    res = run('vco_ramp.sp')
    cin = run('vco_cin.sp')
    if res is None or len(res) != 16 or cin is None or len(cin) != 1:
        log('vco: a deck failed or printed the wrong number of RESULT lines')
        return 1
    try:
        cin = float(cin[0])
    except ValueError:
        log(f'vco: vctrl capacitance not measured: {cin}')
        return 1
    st = start()                 # None: the tail did not start; the rest is measured and printed,
                                 # and the bench fails at its end
    F, KV, amp, idd, iib = {}, {}, [], [], []
    for line in res:
        w = line.split()
        try:
            bits, a_lo, a_hi, i_dd, i_b = w[0], float(w[1]), float(w[2]), -float(w[3]), float(w[4])
        except (ValueError, IndexError):
            log(f'vco: a measure did not run: {line}')
            return 1
        b = int(bits, 2)
        f, v = cycles(os.path.join(WORK, f'ramp_{bits}'))
        amp += [a_lo, a_hi]
        idd.append(i_dd)
        iib.append(i_b)
        if min(a_lo, a_hi) < 0.2 or len(f) < 200:
            log(f'vco: band {b} does not oscillate (amplitude {a_lo:.3f}/{a_hi:.3f} V, {len(f)} cycles)')
            ok = False
            continue
        F[b] = [fit(f, v, c, 0.02) for c in GRID]
        KV[b] = [fit(f, v, c, 0.04) for c in KV_GRID]
        if None in F[b] or None in KV[b]:
            log(f'vco: band {b}: too few cycles in a window')
            ok = False
    if not ok or len(F) != 16:
        return 1

    f = {b: np.array([x[0] for x in F[b]]) for b in BANDS}
    kv = {b: np.array([x[1] for x in KV[b]]) * 1e3 for b in BANDS}       # MHz/V
    lo = {b: f[b].min() for b in BANDS}
    hi = {b: f[b].max() for b in BANDS}
    mono = all((kv[b] > 0).all() and (np.diff(f[b]) > 0).all() for b in BANDS)
    ov = []
    for b in range(15):
        o = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        ov.append(100 * o / min(hi[b] - lo[b], hi[b + 1] - lo[b + 1]))
    kmin = min(k.min() for k in kv.values())
    kmax = max(k.max() for k in kv.values())
    ratio = max(k.max() / k.min() if k.min() > 0 else float('inf') for k in kv.values())
    imid = int(np.argmin(abs(GRID - 0.9)))
    steps = [(f[b][imid] - f[b + 1][imid]) * 1e3 for b in range(15)
             if hi[b] >= CHANNEL[0] and lo[b + 1] <= CHANNEL[1]]
    with open(os.path.join(WORK, 'vco_tuning.csv'), 'w', newline='') as fh:
        w = csv.writer(fh)
        w.writerow(['band', 'vctrl_v', 'f_ghz'])
        for b in BANDS:
            for v, x in zip(GRID, f[b]):
                w.writerow([b, f'{v:.2f}', f'{x:.5f}'])
    log(f'vco: ramp per band, monotonic in vctrl: {mono}; bands {lo[15]:.4f}..{hi[0]:.4f} GHz')
    for b in BANDS:
        log(f'  band {b:2d}: {lo[b]:.4f}..{hi[b]:.4f} GHz  Kvco (MHz/V, 80 mV slopes) '
            + ' '.join(f'{k:.0f}' for k in kv[b]))
    fig = dict(fmin_ghz=min(lo.values()), fmax_ghz=max(hi.values()), overlap_min_pct=min(ov),
               kvco_ratio=ratio, kvco_min_mhz_v=kmin, kvco_max_mhz_v=kmax,
               band_step_max_mhz=max(steps), band_step_min_mhz=min(steps),
               idd_ma=max(idd) * 1e3, power_mw=max(idd) * VDD * 1e3, amp_v=min(amp),
               amp_max_v=max(amp), vctrl_cap_ff=cin * 1e15, monotonic=1 if mono else 0,
               ib_ua=float(np.mean(iib)) * 1e6)
    if st is not None:
        fig.update(tail_ready_ns=st[0], tail_bypass_ns=st[1], tail_port_ready_ns=st[2])
    for k, v in fig.items():
        print(f'{k} = {v:.6g}')
    png = os.environ.get('TANKTUNE_TUNING_PNG')
    if png:
        import matplotlib
        matplotlib.use('Agg')
        import matplotlib.pyplot as plt
        fg, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
        for b in BANDS:
            ax.plot(GRID, f[b], lw=1, color=plt.cm.viridis(b / 15))
        ax.axhspan(*CHANNEL, color='0.9', zorder=0)
        ax.set_xlabel('vctrl (V)')
        ax.set_ylabel('f (GHz)')
        ax.set_title(f"vco tuning, 16 bands, vctrl ramp, {os.environ.get('SIGNOFF_CORNER', '?')}\n"
                     f"{os.environ.get('TANKTUNE_RUN', 'vco bench')}", fontsize=9)
        fg.tight_layout()
        fg.savefig(png)
    if st is None:
        log(f"vco: error: start-up: {'; '.join(START_FAIL) or 'failed'}; the tuning figures above "
            'were measured from the operating point')
        return 1
    return 0 if mono else 1


if __name__ == '__main__':
    sys.exit(main())
