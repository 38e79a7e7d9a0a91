#!/usr/bin/env python3
"""model bench: the blocks measured at one corner, the loop law on them, the model's rows.

Run by signoff (command bench `model`) with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set; it measures the blocks itself in this run
(benches share no results; no cache), with the plain ngspice decks
    bench/model_vco.sp   oscillator tuning by one slow vctrl ramp, one run a band, 16 bands [DR-10]
    bench/model_cp.sp    pump current at every trim code, detector gain and static offset
    bench/model_lpf.sp   the drawn filter's R1, R3, C1, C2, C3 and the oscillator's vctrl load
copied into SIGNOFF_DIR with header.spice, cells.spice and spice/ beside them. Two ngspice at
once, num_threads=1. Python only sets the band and reads the results.

blocks.json (tanktune track interfaces, section 3), written to SIGNOFF_DIR, SI units:
    corner, vdd, temp
    vco.vctrl_v          common vctrl grid, 0.30-1.50 V in 10 mV
    vco.f_hz[band]       oscillator frequency on that grid, each 10 mV bin the mean of the
                         cycles whose mid-cycle vctrl falls in it (ramp 12 mV/ns)
    vco.vctrl_load_f     small-signal vctrl capacitance at 0.9 V, band 8, at the operating point
    pump.icp_by_code_a   Icp (mean of up and down, out at 0.9 V) for codes 0..15
    pump.icp_a, icp_code, icp_step   code 8 and the mean relative step a code
    pump.up_dn_mismatch  |up - down| / Icp at code 8
    pump.kpd             charge per cycle per second of delay / Icp (detector and pump, code 8)
    pump.offset_s        fb delay at zero charge
    lpf.r1, r3, c1, c2, c3
Blocks not measured by this bench yet (dtc, saff, div, bias, noise) are absent, not zero.

Figures to stdout as `name = number` (model estimates): bw_min_mhz, bw_max_mhz, pm_min_deg over
every usable band (model/loop.py usable_bands: 0.42-1.38 V reach meets 3.50-3.68 GHz) and every
20 mV of vctrl in 0.42-1.38 V whose frequency lies in the channel range, each at the pump trim the
sequencer sets from the band's gain [DR-14]. jitter_ps, frac_spur_dbc and lock_us are not built
yet: the bench says so and exits non-zero, as a missing figure must.
"""
import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, 'model'))
import loop  # noqa: E402

HDR = os.environ.get('SIGNOFF_HEADER')
NET = os.environ.get('SIGNOFF_NETLIST')
WORK = os.environ.get('SIGNOFF_DIR')
CORNER = os.environ.get('SIGNOFF_CORNER', 'tt')
VDD = float(os.environ.get('SIGNOFF_VDD', '1.8'))
TEMP = float(os.environ.get('SIGNOFF_TEMP', '27'))
JOBS = 2
GRID = np.round(np.arange(0.30, 1.5001, 0.01), 3)
ok = True


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def fail(msg):
    global ok
    ok = False
    log('model: FAIL:', msg)


def run(deck, name, subst=()):
    """Copy bench/<deck> to WORK/<name>.sp with the substitutions, run it, return its log."""
    text = open(os.path.join(ROOT, 'bench', deck)).read()
    for a, b in subst:
        text = text.replace(a, b)
    with open(os.path.join(WORK, name + '.sp'), 'w') as fh:
        fh.write(text)
    r = subprocess.run(['ngspice', '-b', name + '.sp'], cwd=WORK, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(os.path.join(WORK, name + '.log'), 'w') as fh:
        fh.write(out)
    if r.returncode != 0 or re.search(r'(?im)^\s*error', out):
        fail('%s: ngspice failed (see %s.log)' % (name, name))
        return None
    return out


def grab(out, key, n):
    m = re.search(r'^%s((?:[ \t]+\S+){%d})[ \t]*$' % (key, n), out or '', re.M)
    if not m:
        return None
    try:
        return [float(x) for x in m.group(1).split()]
    except ValueError:
        return None


def vco_band(band):
    name = 'vco_b%02d' % band
    sub = os.path.join(WORK, name)
    os.makedirs(sub, exist_ok=True)
    for f in ('header.spice', 'cells.spice'):
        if not os.path.exists(os.path.join(sub, f)):
            os.symlink(os.path.join(WORK, f), os.path.join(sub, f))
    if not os.path.exists(os.path.join(sub, 'spice')):
        os.symlink(os.path.join(ROOT, 'spice'), os.path.join(sub, 'spice'))
    text = open(os.path.join(ROOT, 'bench', 'model_vco.sp')).read().replace('.param band=8', '.param band=%d' % band)
    with open(os.path.join(sub, 'ramp.sp'), 'w') as fh:
        fh.write(text)
    r = subprocess.run(['ngspice', '-b', 'ramp.sp'], cwd=sub, capture_output=True, text=True)
    out = r.stdout + r.stderr
    if r.returncode != 0 or 'RAMP_DONE' not in out:
        return band, None, 'ngspice failed'
    d = np.loadtxt(os.path.join(sub, 'ramp.txt'))
    t, vd, vc = d[:, 0], d[:, 1], d[:, 3]
    i = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    tz = t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i])    # rising zero crossings
    tz = tz[tz > 10e-9]                                            # from the ramp's start
    if len(tz) < 100:
        return band, None, 'no oscillation (%d crossings)' % len(tz)
    fc = 1.0 / np.diff(tz)
    vmid = np.interp(0.5 * (tz[1:] + tz[:-1]), t, vc)
    f = np.full(len(GRID), np.nan)
    for k, g in enumerate(GRID):
        sel = np.abs(vmid - g) <= 0.005
        if sel.any():
            f[k] = fc[sel].mean()
    if np.isnan(f).any():
        good = ~np.isnan(f)
        if good.sum() < 0.9 * len(f):
            return band, None, 'ramp covers too little of 0.30-1.50 V'
        f = np.interp(GRID, GRID[good], f[good])
    shutil.rmtree(sub, ignore_errors=True)          # the waveform is not kept
    return band, f.tolist(), None


def main():
    if not (HDR and NET and WORK):
        log('model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run through signoff sim)')
        return 1
    os.makedirs(WORK, exist_ok=True)
    for src, dst in ((HDR, 'header.spice'), (NET, 'cells.spice')):
        dst = os.path.join(WORK, dst)
        if not (os.path.exists(dst) and os.path.samefile(src, dst)):
            shutil.copy(src, dst)
    if not os.path.exists(os.path.join(WORK, 'spice')):
        os.symlink(os.path.join(ROOT, 'spice'), os.path.join(WORK, 'spice'))
    blocks = {'corner': CORNER, 'vdd': VDD, 'temp': TEMP}

    with cf.ThreadPoolExecutor(JOBS) as ex:
        fl = ex.submit(run, 'model_lpf.sp', 'lpf')
        fp = ex.submit(run, 'model_cp.sp', 'cp')
        fv = [ex.submit(vco_band, b) for b in range(16)]
        out_l, out_p = fl.result(), fp.result()
        bands = sorted(x.result() for x in fv)

    # filter
    dc, ac = grab(out_l, 'LPFDC', 2), grab(out_l, 'LPFAC', 4)
    if dc is None or ac is None:
        fail('lpf: LPFDC or LPFAC missing')
        return 1
    i3, i13 = dc
    clo, chi, c3, cload = ac
    blocks['lpf'] = dict(r1=1.0 / (i13 - i3), r3=1.0 / i3, c1=clo - chi, c2=chi, c3=c3)

    # pump and detector
    icp = {}
    for m in re.finditer(r'^ICP((?:[ \t]+\S+){6})[ \t]*$', out_p or '', re.M):
        b3, b2, b1, b0, iu, idn = [float(x) for x in m.group(1).split()]
        code = sum(int(round(v / VDD)) << k for k, v in enumerate((b0, b1, b2, b3)))
        icp[code] = (abs(iu), abs(idn))
    q = grab(out_p, 'PDQ', 3)
    if len(icp) != 16 or q is None:
        fail('cp: %d of 16 ICP lines, PDQ %s' % (len(icp), 'missing' if q is None else 'read'))
        return 1
    by_code = [0.5 * (icp[c][0] + icp[c][1]) for c in range(16)]
    qc = np.array(q) / 2                               # two cycles integrated
    d = np.array([-20e-12, 0.0, 20e-12])
    slope, icpt = np.polyfit(d, qc, 1)                 # fb later: up longer, charge into out
    blocks['pump'] = dict(icp_by_code_a=by_code, icp_a=by_code[8], icp_code=8,
                          icp_step=float(np.mean(np.diff(by_code)) / by_code[8]),
                          up_dn_mismatch=abs(icp[8][0] - icp[8][1]) / by_code[8],
                          kpd=float(slope / by_code[8]), offset_s=float(-icpt / slope))

    # oscillator
    bad = [(b, e) for b, f, e in bands if f is None]
    for b, e in bad:
        fail('vco band %d: %s' % (b, e))
    if bad:
        return 1
    blocks['vco'] = dict(vctrl_v=GRID.tolist(), f_hz=[f for b, f, e in bands], vctrl_load_f=cload)

    with open(os.path.join(WORK, 'blocks.json'), 'w') as fh:
        json.dump(blocks, fh, indent=1)
    log('model: blocks.json written; R1 %.1f k, R3 %.1f k, C1 %.2f p, C2 %.3f p, C3 %.1f f, '
        'vctrl load %.1f f, Icp(8) %.1f uA, kpd %.3f' % (
            blocks['lpf']['r1'] / 1e3, blocks['lpf']['r3'] / 1e3, blocks['lpf']['c1'] * 1e12,
            blocks['lpf']['c2'] * 1e12, blocks['lpf']['c3'] * 1e15, cload * 1e15,
            by_code[8] * 1e6, blocks['pump']['kpd']))

    rows = loop.sweep(blocks)
    if not rows:
        fail('no band reaches the channel range inside 0.42-1.38 V')
        return 1
    used = sorted({r['band'] for r in rows})
    log('model: usable bands %s; %d (band, vctrl) points' % (used, len(rows)))
    for b in used:
        rb = [r for r in rows if r['band'] == b]
        log('model:   band %2d code %s bw %.2f-%.2f MHz pm min %.1f deg' % (
            b, sorted({r['icp_code'] for r in rb}), min(r['bw'] for r in rb) / 1e6,
            max(r['bw'] for r in rb) / 1e6, min(r['pm'] for r in rb)))
    print('bw_min_mhz = %.4f' % (min(r['bw'] for r in rows) / 1e6))
    print('bw_max_mhz = %.4f' % (max(r['bw'] for r in rows) / 1e6))
    print('pm_min_deg = %.2f' % min(r['pm'] for r in rows))
    for name in ('jitter_ps', 'frac_spur_dbc', 'lock_us'):
        fail('%s not computed: the noise budget, the spur after LMS trim and the lock-time run '
             'are not built in this bench yet' % name)
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
