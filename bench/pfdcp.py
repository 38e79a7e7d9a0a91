#!/usr/bin/env python3
"""pfdcp bench: phase-frequency detector, charge pump and loop filter, with the oscillator's gain.

Run by signoff (`signoff sim signoff/tanktune.toml pfdcp --corner tt`): it starts in the project
root with SIGNOFF_HEADER (models, .temp, vdd), SIGNOFF_NETLIST (cells pfd cp lpf vco_core) and
SIGNOFF_DIR (work folder) set. Figures go to stdout as `name = number`; everything else to stderr.
Exit status is non-zero when a simulation fails or a figure it needs is missing.

The decks are plain ngspice files under bench/, copied into SIGNOFF_DIR with header.spice,
cells.spice and spice/ beside them; this script sets only the .param line of the last two
(the oscillator's load, gain and the start offset measured by the others) and reads the results.
Each deck is its own ngspice run, one at a time, so under mismatch each draws its own devices.
  pfdcp_dc.sp    pump current against V(out) 0.2-1.6 V, up alone and down alone, code 8; the
                 trim law at codes 0, 9 and 15; idle supply current; R1 of the drawn filter.
  pfdcp_ac.sp    the drawn filter driven by a current at cpout with the oscillator on vctrl;
                 Z(s) fitted to K (1 + s/wz) / (s (1 + b1 s + b2 s^2)) -> zero and the two
                 poles; the oscillator's vctrl load (measured, not assumed).
  pfdcp_pd.sp    pfd + cp into the drawn filter, open loop, fb delayed -30..+30 ps in 15 ps
                 steps: detector gain against Icp, smallest local gain (dead zone), open-loop
                 offset (fb delay at zero charge) [DR-14].
  pfdcp_vco.sp   spice/vco.spice (core + coil) at band 8, vctrl at 0.8 V and 1.0 V -> K_VCO.
  pfdcp_lock.sp  pfd + cp + lpf closed around a behavioural divided oscillator, N = 15, started
                 with fb lagging by the open-loop offset; the 120 MHz component A of vctrl over
                 the last 20 reference cycles (of 0.8 us) gives
                 ref_spur_dbc = 20 log10(K_VCO A / (2 f_ref)) - 6 dB (the divide-by-2 to the LO).
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

FREF = 120e6
NDIV = 15.0          # LO / ref, middle of 14.6-15.3
VLOCK = 0.9          # vctrl the behavioural loop locks to (the decks' vlock)
VDD = float(os.environ.get('SIGNOFF_VDD', '1.8'))

ROOT = os.getcwd()
HDR = os.environ.get('SIGNOFF_HEADER')
NET = os.environ.get('SIGNOFF_NETLIST')
WORK = os.environ.get('SIGNOFF_DIR')
failed = []


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def fig(name, value):
    if not np.isfinite(value):
        fail('%s is not a number' % name)
        return
    print('%s = %.6g' % (name, value), flush=True)


def fail(msg):
    log('pfdcp: FAIL: ' + msg)
    failed.append(msg)


def run(deck, params=None):
    """Copy bench/<deck> into WORK (its .param line replaced when params is given), run it;
    its log text, or None when ngspice failed."""
    name = deck[:-3]
    text = open(os.path.join(ROOT, 'bench', deck)).read()
    if params is not None:
        m = re.search(r'(?m)^\.param .*$', text)
        if not m:
            fail('%s: no .param line' % deck)
            return None
        text = text[:m.start()] + '.param ' + ' '.join('%s=%.6g' % kv for kv in params.items()) + text[m.end():]
    with open(os.path.join(WORK, deck), 'w') as f:
        f.write(text)
    t0 = os.times()
    p = subprocess.run(['ngspice', '-b', deck], cwd=WORK, capture_output=True, text=True)
    t1 = os.times()
    out = p.stdout + p.stderr
    with open(os.path.join(WORK, name + '.log'), 'w') as f:
        f.write(out)
    log('pfdcp: %s %.1f CPU s' % (deck, t1.children_user + t1.children_system
                                   - t0.children_user - t0.children_system))
    if p.returncode != 0 or re.search(r'(?im)^\s*error|simulation interrupted|fatal|timestep too small', out):
        fail('%s: ngspice exit %d; see %s.log' % (deck, p.returncode, name))
        return None
    return out


def grab(out, key, n):
    m = re.search(r'^%s((?:[ \t]+\S+){%d})[ \t]*$' % (key, n), out or '', re.M)
    try:
        return [float(x) for x in m.group(1).split()]
    except (AttributeError, ValueError):
        fail('no %s line with %d numbers' % (key, n))
        return None


def load(name, ncol):
    """wrdata file: pairs of (x, y) columns; returns x and the y columns."""
    path = os.path.join(WORK, name)
    if not os.path.exists(path):
        fail('missing data ' + name)
        return None
    d = np.atleast_2d(np.loadtxt(path))
    if d.shape[1] != 2 * ncol or d.shape[0] < 2:
        fail('bad data ' + name)
        return None
    return d[:, 0], [d[:, 2 * k + 1] for k in range(ncol)]


def dc_bench():
    out = run('pfdcp_dc.sp')
    if out is None:
        return None
    r = grab(out, 'LPFR', 2)
    idq = grab(out, 'IDDQ', 1)
    codes = grab(out, 'CODES', 4)
    u, d = load('up.txt', 1), load('dn.txt', 1)
    if None in (r, idq, codes, u, d):
        return None
    v = u[0]
    iup = u[1][0]           # up pushes current into out, i.e. into Vo's + terminal
    idn = -d[1][0]
    icp = 0.5 * (np.interp(0.9, v, iup) + np.interp(0.9, v, idn))
    sel = (v >= 0.42 - 1e-6) & (v <= 1.38 + 1e-6)
    mis = np.max(np.abs(iup[sel] - idn[sel]) / (0.5 * (iup[sel] + idn[sel]))) * 100
    half = min(np.interp(x, v, i) for x in (0.3, 1.5) for i in (iup, idn)) >= 0.5 * icp
    r1 = 1.0 / (r[1] - r[0])
    i0, i8, i9, i15 = codes
    fig('icp_ua', icp * 1e6)
    fig('r1_kohm', r1 / 1e3)
    fig('icp_r1_v', icp * r1)
    fig('updn_mismatch_pct', mis)
    fig('i_half_ok', 1 if half else 0)
    fig('icp_code0_pct', 100 * (i0 / i8 - 1))
    fig('icp_code15_pct', 100 * (i15 / i8 - 1))
    fig('icp_step_pct', 100 * (i9 / i8 - 1))
    fig('cp_idd_ua', -idq[0] * 1e6)
    return icp


def ac_bench():
    """The filter's zero and poles; returns the oscillator's vctrl load (F)."""
    out = run('pfdcp_ac.sp')
    if out is None:
        return None
    cl = grab(out, 'CLOAD', 1)
    a = load('ac.txt', 2)
    if cl is None or a is None:
        return None
    f, (re_, im_) = a
    h = re_ + 1j * im_
    s = 2j * np.pi * f
    # Levy fit, in s normalised to 1 MHz: H s (1 + b1 s + b2 s^2) = K + K tz s, linear in K, K tz, b1, b2.
    # Fitted from 20 kHz to 100 MHz: above that the kit's lumped poly-to-substrate capacitance of the
    # resistors adds poles of its own.
    keep = (f > 20e3) & (f < 100e6)
    s, h = s[keep] / (2 * np.pi * 1e6), h[keep]
    w = 1.0 / np.abs(h * s)                        # relative weighting
    A = np.stack([np.ones_like(s), s, -h * s * s, -h * s ** 3], axis=1) * w[:, None]
    y = h * s * w
    Ar = np.vstack([A.real, A.imag])
    yr = np.concatenate([y.real, y.imag])
    sol, *_ = np.linalg.lstsq(Ar, yr, rcond=None)
    k, ktz, b1, b2 = sol
    poles = np.roots([b2, b1, 1.0])
    if k <= 0 or ktz / k <= 0 or np.any(np.abs(poles.imag) > 1e-3 * np.abs(poles.real)):
        fail('ac: filter fit gave no real zero and poles')
        return None
    fit = (k + ktz * s) / (s * (1 + b1 * s + b2 * s * s))
    err = np.max(np.abs(fit / h - 1))
    log('pfdcp: filter fit, largest relative error %.2g' % err)
    if err > 0.05:
        fail('ac: filter fit error %.2g above 5 %%' % err)
        return None
    p = np.sort(np.abs(poles.real)) * 1e6      # Hz
    k = k * 2 * np.pi * 1e6                    # 1/F
    fig('lpf_zero_mhz', (k / (2 * np.pi * 1e6)) / ktz)
    fig('lpf_p2_mhz', p[0] / 1e6)
    fig('lpf_p3_mhz', p[1] / 1e6)
    fig('lpf_ctotal_pf', 1e12 / k)
    if not 1e-15 < cl[0] < 1e-12:
        fail('ac: oscillator vctrl load %.3g F not read' % cl[0])
        return None
    fig('vco_vctrl_load_ff', cl[0] * 1e15)
    return cl[0]


PD_STEPS_PS = (-30.0, -15.0, 0.0, 15.0, 30.0)   # the pd deck's fb delays, 6 cycles each


def pd_bench(icp, cload):
    out = run('pfdcp_pd.sp', dict(fref=FREF, vlock=VLOCK, cload=cload))
    q = grab(out, 'PDQ', len(PD_STEPS_PS)) if out is not None else None
    if q is None:
        return None
    q = np.array(q) / 4                            # charge per cycle, C (4 cycles integrated)
    if np.any(np.abs(q) > 1e-12):
        fail('pd: a charge measure was not read')
        return None
    d = np.array(PD_STEPS_PS) * 1e-12
    # fb later -> up longer -> positive charge into out
    slope, icpt = np.polyfit(d, q, 1)
    local = np.diff(q) / np.diff(d)
    off = -icpt / slope
    fig('pd_gain_pct', 100 * slope / icp)
    fig('pd_gain_min_pct', 100 * local.min() / icp)
    fig('pd_linear_err_fc', 1e15 * np.max(np.abs(q - np.polyval([slope, icpt], d))))
    fig('pd_offset_ps', off * 1e12)
    return off


def vco_bench():
    for x in ('coil.spice', 'vco.spice'):
        if not os.path.exists(os.path.join(ROOT, 'spice', x)):
            fail('spice/%s missing: K_VCO cannot be measured, no reference spur' % x)
            return None
    out = run('pfdcp_vco.sp')
    fr = []
    for key in ('F08', 'F10'):
        t = grab(out, key, 2) if out is not None else None
        if t is None or not t[1] > t[0] > 0:
            fail('vco: no oscillation at %s' % key)
            return None
        fr.append(60.0 / (t[1] - t[0]))
    kvco = (fr[1] - fr[0]) / 0.2
    fig('vco_f_ghz', 0.5 * (fr[0] + fr[1]) / 1e9)
    fig('kvco_mhz_v', kvco / 1e6)
    return kvco


def lock_bench(kvco, lag, cload):
    out = run('pfdcp_lock.sp', dict(fref=FREF, vlock=VLOCK, kfb=kvco / (2 * NDIV), lag=lag, cload=cload))
    if out is None or 'LOCK_DONE' not in out:
        fail('lock: the run did not finish')
        return None
    a = load('lock.txt', 8)
    if a is None:
        return None
    t, (vc, up, dn, ref, cpo, icp_dd, ipfd_dd, fbv) = a
    vdd = VDD
    tt = t - t[0]
    T = tt[-1] - tt[0]
    ncyc = int(round(T * FREF))
    sel = tt <= ncyc / FREF
    tt, vcs = tt[sel], vc[sel]
    trend = np.polyfit(tt, vcs, 1)
    r = vcs - np.polyval(trend, tt)
    ph = np.exp(-2j * np.pi * FREF * tt)
    amp = 2 * abs(np.trapezoid(r * ph, tt)) / (tt[-1] - tt[0])
    ampc = 2 * abs(np.trapezoid((cpo[sel] - cpo[sel].mean()) * ph, tt)) / (tt[-1] - tt[0])

    def edges(x, rising):
        h = x > vdd / 2
        idx = np.nonzero((~h[:-1] & h[1:]) if rising else (h[:-1] & ~h[1:]))[0]
        return t[idx] + (vdd / 2 - x[idx]) / (x[idx + 1] - x[idx]) * (t[idx + 1] - t[idx])
    ur, uf, dr, df = edges(up, True), edges(up, False), edges(dn, True), edges(dn, False)
    rr, fr = edges(ref, True), edges(fbv, True)
    try:
        n = min(len(ur), len(uf), len(dr), len(df)) - 2
        uw = np.mean([uf[uf > x][0] - x for x in ur[:n]])
        dw = np.mean([df[df > x][0] - x for x in dr[:n]])
        # static phase offset at the detector's inputs: fb edge minus the nearest ref edge
        off = np.mean([x - rr[np.argmin(np.abs(rr - x))] for x in fr[1:-1]])
        skew = np.mean(dr[:n] - ur[:n])
    except IndexError:
        fail('lock: up/dn pulses not found in the locked window')
        return None
    fig('vctrl_lock_v', float(np.mean(vcs)))
    fig('vctrl_drift_mv_us', trend[0] * 1e3 * 1e-6)
    fig('reset_pulse_ps', min(uw, dw) * 1e12)
    fig('static_offset_ps', off * 1e12)
    fig('updn_skew_ps', skew * 1e12)
    fig('cpout_ripple_mv', ampc * 1e3)
    fig('vctrl_ripple_mv', amp * 1e3)
    # supply currents in lock (the pump's includes its 20 uA ib, fed from the same vdd here)
    fig('cp_idd_lock_ua', -np.mean(icp_dd[sel]) * 1e6)
    fig('pfd_idd_ua', -np.mean(ipfd_dd[sel]) * 1e6)
    return amp


def main():
    if not (HDR and NET and WORK):
        log('pfdcp: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run through signoff sim)')
        return 2
    os.makedirs(WORK, exist_ok=True)
    for src, dst in ((HDR, 'header.spice'), (NET, 'cells.spice')):
        dst = os.path.join(WORK, dst)
        if not (os.path.exists(dst) and os.path.samefile(src, dst)):
            shutil.copy(src, dst)
    if not os.path.exists(os.path.join(WORK, 'spice')):
        os.symlink(os.path.join(ROOT, 'spice'), os.path.join(WORK, 'spice'))
    icp = dc_bench()
    cload = ac_bench()
    lag = pd_bench(icp, cload) if icp and cload else None
    kvco = vco_bench()
    if kvco is not None and kvco <= 0:
        fail('measured K_VCO is not positive (%.3g Hz/V)' % kvco)
        kvco = None
    # the locked run needs the measured gain, load and start offset; without them no spur
    amp = None
    if kvco and cload:
        amp = lock_bench(kvco, lag if lag is not None and abs(lag) < 1e-9 else 0.0, cload)
    if amp is not None and amp > 0:
        fig('ref_spur_dbc', 20 * np.log10(kvco * amp / (2 * FREF)) - 6.0)
    else:
        fail('no reference spur (gain, load, start offset or locked run missing)')
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
