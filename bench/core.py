#!/usr/bin/env python3
"""core bench: the oscillator core's range over its 16 bands at 0.3-1.5 V control (row core_range).

The deck is a plain ngspice file that runs as it stands from the run folder:
  bench/core_ramp.sp  vco_core (its extracted netlist once drawn, its schematic until then) with
                      the pi-model coil and div2's 25 fF a side; one vctrl ramp a band, resting at
                      0.30 V and at 1.50 V, the 16 bands in one process
This script writes core_models.spice ($SIGNOFF_HEADER and .param vdd) and core_cells.spice
($SIGNOFF_NETLIST) into the run folder, runs the deck, reads each cycle's period from the rising
zero crossings of vd, undoes trapezoidal integration's frequency warp at the deck's fixed step h
(a tank at w runs at (2/h) atan(w h / 2): f = f_sim tan(x) / x, x = pi f_sim h), and takes each
band's frequency at the two rests (last cycles before the ramp; cycles from 2 ns after it) and on
the ramp (least squares over 120 mV windows every 20 mV, to find any bump inside the range).

  range_margin_mhz = min(3500 - f_lowest, f_highest - 3680)    (the locked row's text)

Figures go to stdout as `name = number` (range_margin_mhz, f_lowest_mhz, f_highest_mhz,
low_margin_mhz, high_margin_mhz, overlap_min_pct); everything else to stderr. Exit status is
non-zero if the run fails, a measure is missing or a band does not oscillate.

  python3 bench/core.py      (under signoff sim signoff/vco_core.toml core --corner tt)
"""
import os
import re
import subprocess
import sys

import numpy as np

from runfolder import write_includes  # bench/, the script's own folder

ROOT = os.getcwd()
HEADER = os.environ.get('SIGNOFF_HEADER')
NETLIST = os.environ.get('SIGNOFF_NETLIST')
WORK = os.environ.get('SIGNOFF_DIR', os.path.join(ROOT, 'build/work/core/run'))
VDD = float(os.environ.get('SIGNOFF_VDD', '1.8'))

DECK = 'core_ramp.sp'
H = 13.88e-12                         # the deck's fixed trap step
T_SET, T_RAMP, T_HOLD = 6e-9, 16e-9, 4e-9   # rest at 0.30 V, ramp to 1.50 V, rest (as the deck)
REST_LO = (4e-9, T_SET)               # cycles read at 0.30 V (steady from 4 ns of kick)
REST_HI = (T_SET + T_RAMP + 2e-9, T_SET + T_RAMP + T_HOLD)   # at 1.50 V, 2 ns after the ramp
GRID = np.round(np.arange(0.30, 1.50 + 1e-9, 0.02), 3)
HALF = 0.06                           # fit window +-60 mV on the ramp (about 6 cycles)
CHANNEL = (3500.0, 3680.0)            # MHz: the row's ends


def log(*a):
    print(*a, file=sys.stderr)


def cycles(path):
    """Each cycle's frequency (MHz, warp undone), mid time and vctrl, from vd's rising crossings."""
    d = np.loadtxt(path)
    t, vd, vc = d[:, 0], d[:, 1], d[:, 3]
    i = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    tc = t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i])
    f = 1.0 / np.diff(tc)
    x = np.pi * f * H
    f = f * np.tan(x) / x * 1e-6
    tm = (tc[1:] + tc[:-1]) / 2
    return f, tm, np.interp(tm, t, vc)


def band(path):
    """(f at 0.30 V, f at 1.50 V, ramp fits on GRID, drift within a rest) in MHz, or None."""
    f, tm, vm = cycles(path)
    lo = f[(tm >= REST_LO[0]) & (tm <= REST_LO[1])]
    hi = f[(tm >= REST_HI[0]) & (tm <= REST_HI[1])]
    if len(lo) < 5 or len(hi) < 5:
        return None
    h = len(lo) // 2
    drift = max(abs(lo[h:].mean() - lo[:h].mean()), abs(hi[len(hi) // 2:].mean() - hi[:len(hi) // 2].mean()))
    on = (tm >= REST_LO[0]) & (tm <= REST_HI[1])
    fits = []
    for c in GRID:
        m = on & (np.abs(vm - c) <= HALF + 1e-9)
        if m.sum() < 5:
            return None
        k, f0 = np.polyfit(vm[m] - c, f[m], 1)
        fits.append(f0)
    return lo.mean(), hi.mean(), np.array(fits), drift


def main():
    if not HEADER or not NETLIST:
        log('core: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff sim)')
        return 2
    write_includes(WORK, 'core', HEADER, NETLIST, VDD, ROOT)

    r = subprocess.run(['ngspice', '-b', os.path.join(ROOT, 'bench', DECK)], cwd=WORK,
                       capture_output=True, text=True)
    with open(os.path.join(WORK, DECK.replace('.sp', '.log')), 'w') as fh:
        fh.write(r.stdout + r.stderr)
    res = re.findall(r'^RESULT\s+(.*)$', r.stdout, re.M)
    if r.returncode != 0 or len(res) != 16:
        log(f'core: ngspice {DECK} exited {r.returncode} with {len(res)} RESULT lines of 16')
        return 1

    lo, hi, span = {}, {}, {}
    ok = True
    for line in res:
        w = line.split()
        try:
            bits, a_lo, a_hi, i_dd = w[0], float(w[1]), float(w[2]), -float(w[3])
        except (ValueError, IndexError):
            log(f'core: a measure did not run: {line}')
            return 1
        b = int(bits, 2)
        path = os.path.join(WORK, f'core_{bits}')
        got = band(path) if min(a_lo, a_hi) >= 0.2 else None
        os.remove(path)                              # the waveform is not kept
        if got is None:
            log(f'core: band {b} does not oscillate through the run '
                f'(peak vd {a_lo:.3f} V at 0.30 V, {a_hi:.3f} V at 1.50 V)')
            ok = False
            continue
        f03, f15, fits, drift = got
        lo[b] = min(f03, fits.min())
        hi[b] = max(f15, fits.max())
        span[b] = (f03, f15)
        inner = '' if (fits.min() > f03 - 1 and fits.max() < f15 + 1) else \
            f' (ramp extremes {fits.min():.1f}/{fits.max():.1f})'
        log(f'  band {b:2d}: {f03:.1f} MHz at 0.30 V .. {f15:.1f} MHz at 1.50 V{inner}; '
            f'peak vd {a_lo:.3f}/{a_hi:.3f} V, idd {i_dd * 1e3:.3f} mA, rest drift {drift:.2f} MHz')
    if not ok or len(lo) != 16:
        return 1

    f_low = min(lo.values())
    f_high = max(hi.values())
    ov = []
    for b in range(15):
        o = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        ov.append(100 * o / min(hi[b] - lo[b], hi[b + 1] - lo[b + 1]))
    fig = dict(range_margin_mhz=min(CHANNEL[0] - f_low, f_high - CHANNEL[1]),
               f_lowest_mhz=f_low, f_highest_mhz=f_high,
               low_margin_mhz=CHANNEL[0] - f_low, high_margin_mhz=f_high - CHANNEL[1],
               overlap_min_pct=min(ov))
    for k, v in fig.items():
        print(f'{k} = {v:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
