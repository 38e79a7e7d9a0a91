#!/usr/bin/env python3
"""pfdcp bench: phase-frequency detector, charge pump and loop filter, with the oscillator's gain.

Run by signoff (`signoff sim signoff/tanktune.toml pfdcp --corner tt`): it starts in the project
root with SIGNOFF_HEADER (models, .temp, vdd), SIGNOFF_NETLIST (cells pfd cp lpf vco_core) and
SIGNOFF_DIR (work folder) set. Figures go to stdout as `name = number`; everything else to stderr.
Exit status is non-zero when a simulation fails or a figure it needs is missing.

Decks, each one ngspice run (single thread, trap):
  dc.sp    pump output current against V(out) 0.2-1.6 V, up alone and down alone, code 1000;
           trim codes 0 and 15; quiescent supply current; R1 copied from the lpf netlist, measured.
  ac.sp    the drawn filter driven by a current at cpout, 30 fF oscillator load on vctrl;
           Z(s) fitted to K (1 + s/wz) / (s (1 + b1 s + b2 s^2)) -> zero and the two poles.
  pd.sp    pfd + cp into the drawn filter, open loop, fb delayed -30..+30 ps in 15 ps steps:
           charge per cycle -> detector gain against Icp, smallest local gain (dead zone check),
           open-loop offset (fb delay at zero charge).
  vco.sp   spice/vco.spice (core + coil) at band 8, vctrl at 0.8 V and 1.0 V -> K_VCO.
  lock.sp  pfd + cp + lpf closed around a behavioural divided oscillator (bench element):
           fb phase = integral of f_ref + K_VCO/(2N) (vctrl - 0.9 V), N = 15, started with fb
           lagging by the open-loop offset; the loop holds vctrl at 0.9 V and settles to its own
           static phase offset (pump mismatch, reset pulse, switching charge). The 120 MHz
           component A of vctrl over the last 20 reference cycles (of 1.6 us) gives
           ref_spur_dbc = 20 log10(K_VCO A / (2 f_ref)) - 6 dB (the divide-by-2 to the LO).
Each deck is its own ngspice run, so under mismatch each draws its own devices.
"""
import os
import re
import subprocess
import sys

import numpy as np

FREF = 120e6
NDIV = 15.0          # LO / ref, middle of 14.6-15.3
VLOCK = 0.9          # vctrl the behavioural loop locks to
CLOAD_VCO = 30e-15   # oscillator vctrl input assumed until the oscillator helper states it
VDD = float(os.environ.get('SIGNOFF_VDD', '1.8'))

ROOT = os.environ.get('ROOT', os.getcwd())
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


def run(name, body):
    """Write WORK/name.sp (header and netlist first), run ngspice, return True when it ran clean."""
    path = os.path.join(WORK, name + '.sp')
    with open(path, 'w') as f:
        f.write('* pfdcp bench: %s\n.include %s\n.include %s\n%s\n.end\n' % (name, HDR, NET, body))
    p = subprocess.run(['ngspice', '-b', path, '-o', os.path.join(WORK, name + '.log')],
                       cwd=WORK, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = open(os.path.join(WORK, name + '.log')).read() if os.path.exists(os.path.join(WORK, name + '.log')) else ''
    bad = p.returncode != 0 or re.search(r'(?im)^\s*error|simulation interrupted|fatal|timestep too small', text)
    if bad:
        fail('%s: ngspice exit %d; see %s.log' % (name, p.returncode, name))
        return False
    return True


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


def r1_lines():
    """R1's instances copied from the lpf subcircuit of the netlist (R1a.. in series cpout to nc1)."""
    text = open(NET).read().replace('\n+', ' ')
    m = re.search(r'(?ims)^\.subckt\s+lpf\b.*?^\.ends', text)
    if not m:
        return None
    lines = [l for l in m.group(0).splitlines() if re.match(r'(?i)^XR1', l)]
    return lines or None


COMMON = '''.option method=trap
.control
set num_threads=1
set ngbehavior=hsa
'''


def dc_bench():
    r1 = r1_lines()
    if r1 is None:
        fail('no R1 (XR1*) found in the lpf subcircuit')
        return None
    body = '''Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vo out 0 0.9
Vc3 icp3 0 {vdd}
Vc2 icp2 0 0
Vc1 icp1 0 0
Vc0 icp0 0 0
Xcp vdd 0 up upb dn dnb out icp3 icp2 icp1 icp0 ib cp
* R1 of the drawn filter, same instances, measured with 1 V across it
.subckt r1copy cpout nc1 vss
%s
.ends
Vr r1p 0 1
Xr1 r1p 0 0 r1copy
''' % '\n'.join(r1) + COMMON + '''op
let ir1 = i(vr)
echo "R1OHM 1 $&ir1"
dc Vo 0.2 1.6 0.01
wrdata up.txt i(vo)
alter Vup dc=0
alter Vupb dc=VDDV
op
let idq = i(vdd)
echo "IDDQ $&idq"
alter Vdn dc=VDDV
alter Vdnb dc=0
dc Vo 0.2 1.6 0.01
wrdata dn.txt i(vo)
* trim: up alone at 0.9 V for codes 0 and 15
alter Vdn dc=0
alter Vdnb dc=VDDV
alter Vup dc=VDDV
alter Vupb dc=0
alter Vc3 dc=0
op
let ic = i(vo)
echo "CODE0 $&ic"
alter Vc3 dc=VDDV
alter Vc2 dc=VDDV
alter Vc1 dc=VDDV
alter Vc0 dc=VDDV
op
let ic = i(vo)
echo "CODE15 $&ic"
alter Vc3 dc=VDDV
alter Vc2 dc=0
alter Vc1 dc=0
alter Vc0 dc=VDDV
op
let ic = i(vo)
echo "CODE9 $&ic"
.endc'''
    body = body.replace('VDDV', '%g' % VDD)
    if not run('dc', body):
        return None
    text = open(os.path.join(WORK, 'dc.log')).read()
    vals = {}
    for key in ('R1OHM', 'IDDQ', 'CODE0', 'CODE15', 'CODE9'):
        m = re.search(r'^%s[ \t]+(\S+)(?:[ \t]+(\S+))?[ \t]*$' % key, text, re.M)
        if not m:
            fail('dc: no %s' % key)
            return None
        vals[key] = [float(x) for x in m.groups() if x is not None]
    u = load('up.txt', 1)
    d = load('dn.txt', 1)
    if u is None or d is None:
        return None
    v = u[0]
    iup = u[1][0]           # up pushes current into out, i.e. into Vo's + terminal
    idn = -d[1][0]
    icp = 0.5 * (np.interp(0.9, v, iup) + np.interp(0.9, v, idn))
    sel = (v >= 0.42 - 1e-6) & (v <= 1.38 + 1e-6)
    mis = np.max(np.abs(iup[sel] - idn[sel]) / (0.5 * (iup[sel] + idn[sel]))) * 100
    half = min(np.interp(x, v, i) for x in (0.3, 1.5) for i in (iup, idn)) >= 0.5 * icp
    r1 = 1.0 / abs(vals['R1OHM'][1])
    iu8 = np.interp(0.9, v, iup)
    fig('icp_ua', icp * 1e6)
    fig('r1_kohm', r1 / 1e3)
    fig('icp_r1_v', icp * r1)
    fig('updn_mismatch_pct', mis)
    fig('i_half_ok', 1 if half else 0)
    fig('icp_code0_pct', 100 * (vals['CODE0'][0] / iu8 - 1))
    fig('icp_code15_pct', 100 * (vals['CODE15'][0] / iu8 - 1))
    fig('icp_step_pct', 100 * (vals['CODE9'][0] / iu8 - 1))
    fig('cp_idd_ua', -vals['IDDQ'][0] * 1e6)
    return icp


def ac_bench():
    body = '''Iin 0 cpout dc 0 ac 1
Rdc cpout vb 1e12
Vb vb 0 0.9
Vmid vmid 0 0.9
Vpre preset 0 0
Cvco vctrl 0 %g
Xlpf 0 cpout vctrl preset vmid lpf
''' % CLOAD_VCO + COMMON + '''ac dec 40 10k 1g
wrdata ac.txt vr(vctrl) vi(vctrl)
.endc'''
    if not run('ac', body):
        return
    a = load('ac.txt', 2)
    if a is None:
        return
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
        return
    fit = (k + ktz * s) / (s * (1 + b1 * s + b2 * s * s))
    err = np.max(np.abs(fit / h - 1))
    log('pfdcp: filter fit, largest relative error %.2g' % err)
    if err > 0.05:
        fail('ac: filter fit error %.2g above 5 %%' % err)
        return
    p = np.sort(np.abs(poles.real)) * 1e6      # Hz
    k = k * 2 * np.pi * 1e6                    # 1/F
    fig('lpf_zero_mhz', (k / (2 * np.pi * 1e6)) / ktz)
    fig('lpf_p2_mhz', p[0] / 1e6)
    fig('lpf_p3_mhz', p[1] / 1e6)
    fig('lpf_ctotal_pf', 1e12 / k)


def vco_bench():
    files = [os.path.join(ROOT, 'spice', x) for x in ('coil.spice', 'vco.spice')]
    missing = [x for x in files if not os.path.exists(x)]
    if missing:
        fail('oscillator files missing (%s): K_VCO cannot be measured, no reference spur' %
             ', '.join(os.path.relpath(x, ROOT) for x in missing))
        return None
    period = 1 / 3.6e9
    body = '''.include %s
.include %s
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vct vctrl 0 0.8
Xvco vdd 0 xp xn vctrl b3 b2 b1 b0 ib vco
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
.ic v(xp)=1.3 v(xn)=1.1
''' % tuple(files) + COMMON + '''tran %g 40n 0 %g
let vd = v(xp) - v(xn)
meas tran t1 when vd=0 rise=40
meas tran t2 when vd=0 rise=100
echo "F08 $&t1 $&t2"
alter Vct dc=1.0
tran %g 40n 0 %g
let vd = v(xp) - v(xn)
meas tran t3 when vd=0 rise=40
meas tran t4 when vd=0 rise=100
echo "F10 $&t3 $&t4"
.endc''' % (period / 50, period / 50, period / 50, period / 50)
    if not run('vco', body):
        return None
    text = open(os.path.join(WORK, 'vco.log')).read()
    fr = []
    for key in ('F08', 'F10'):
        m = re.search(r'^%s[ \t]+(\S+)[ \t]+(\S+)' % key, text, re.M)
        try:
            t1, t2 = float(m.group(1)), float(m.group(2))
        except (AttributeError, ValueError):
            fail('vco: no frequency at %s' % key)
            return None
        if not t2 > t1:
            fail('vco: no oscillation at %s' % key)
            return None
        fr.append(60.0 / (t2 - t1))
    kvco = (fr[1] - fr[0]) / 0.2
    fig('vco_f_ghz', 0.5 * (fr[0] + fr[1]) / 1e9)
    fig('kvco_mhz_v', kvco / 1e6)
    return kvco


def lock_bench(kvco, lag):
    kfb = kvco / (2 * NDIV)
    tstop, keep = 1.6e-6, 20 / FREF
    # Edges of ref and fb from the same tanh of a sine: identical shapes, 10-90 % about 35 ps.
    body = '''Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Iib vdd ib 20u
Vmid vmid 0 %g
Vpre preset 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*%g-0.25))))
* behavioural divided oscillator: dph integrates K_VCO/(2N) (vctrl - %g) in cycles
Bdph 0 dph I=(time>20n ? 1 : 0)*%g*(v(vctrl)-%g)
Cdph dph 0 1
Rdph dph 0 1e12
Bfb fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*%g+v(dph)-(%g)-0.25))))
Xpfd vddp 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb cpout vdd 0 0 0 ib cp
Xlpf 0 cpout vctrl preset vmid lpf
Cvco vctrl 0 %g
''' % (VLOCK, FREF, VLOCK, kfb, VLOCK, FREF, lag * FREF, CLOAD_VCO) + COMMON + '''tran 2p %g %g 10p
linearize
wrdata lock.txt v(vctrl) v(up) v(dn) v(ref) v(cpout) i(vdd) i(vddp) v(fb)
echo "VDPH $&v(dph)"
.endc''' % (tstop, tstop - keep)
    t0c = os.times()
    ok = run('lock', body)
    t1c = os.times()
    cpu = (t1c.children_user + t1c.children_system) - (t0c.children_user + t0c.children_system)
    log('pfdcp: lock run %.1f s CPU for %.0f ns simulated (%.4f s per ns; max step 10 ps, trap)'
        % (cpu, tstop * 1e9, cpu / (tstop * 1e9)))
    if not ok:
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


PD_STEPS_PS = (-30.0, -15.0, 0.0, 15.0, 30.0)   # fb delay against ref, one step every 6 cycles


def pd_bench(icp):
    """Open-loop detector and pump into the drawn filter (preset to 0.9 V, released at 10 ns):
    charge per cycle into the filter against the fb delay.
    The delay steps while fb is high (no edge moves through a step); each step gets 6 cycles,
    the last 4 averaged. Gives the detector gain (100 % = Icp per unit time), the smallest gain
    between neighbouring steps (a dead zone shows as a low one) and the open-loop offset (fb
    delay at zero charge), which also starts the locked run near its equilibrium."""
    n = 6
    T = 1 / FREF
    pwl = ['0 %g' % PD_STEPS_PS[0]]
    for k, d in enumerate(PD_STEPS_PS[1:], 1):
        ts = k * n * T + 0.5 * T
        pwl += ['%g %g' % (ts - 1e-12, PD_STEPS_PS[k - 1]), '%g %g' % (ts, d)]
    tstop = len(PD_STEPS_PS) * n * T + 0.3 * T
    meas = []
    for k in range(len(PD_STEPS_PS)):
        a, b = (k * n + 2 + 0.1) * T, (k * n + 6 + 0.1) * T
        meas.append('meas tran q%d integ i(vo) from=%g to=%g' % (k, a, b))
    body = '''Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vdly dly 0 pwl(%s)
Bref ref 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*(time*%g-0.25))))
Bfb fb 0 V={vdd}*0.5*(1+tanh(40*sin(2*pi*((time-v(dly)*1e-12)*%g-0.25))))
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb cpx vdd 0 0 0 ib cp
Vo cpx cpout 0
Vmid vmid 0 %g
Vpre preset 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Xlpf 0 cpout vctrl preset vmid lpf
Cvco vctrl 0 %g
''' % (' '.join(pwl), FREF, FREF, VLOCK, CLOAD_VCO) + COMMON + '''tran 2p %g 0 10p
%s
echo "PDQ %s"
.endc''' % (tstop, '\n'.join(meas), ' '.join('$&q%d' % k for k in range(len(PD_STEPS_PS))))
    if not run('pd', body):
        return None
    text = open(os.path.join(WORK, 'pd.log')).read()
    m = re.search(r'^PDQ[ \t]+(.*)$', text, re.M)
    try:
        q = np.array([float(x) for x in m.group(1).split()]) / 4     # charge per cycle, C
        assert len(q) == len(PD_STEPS_PS)
    except (AttributeError, ValueError, AssertionError):
        fail('pd: charge measures missing')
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


def main():
    if not (HDR and NET and WORK):
        log('pfdcp: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run through signoff sim)')
        return 2
    os.makedirs(WORK, exist_ok=True)
    icp = dc_bench()
    ac_bench()
    lag = pd_bench(icp) if icp else None
    kvco = vco_bench()
    # The loop's dynamics need a gain; without a measured one the ripple is still measured (with
    # 60 MHz/V), but no spur is printed and the bench fails.
    # the locked run starts with fb lagging by the open-loop offset, so that it starts near equilibrium
    amp = lock_bench(kvco if kvco and kvco > 0 else 60e6, lag if lag is not None and abs(lag) < 1e-9 else 0.0)
    if kvco is not None and kvco <= 0:
        fail('measured K_VCO is not positive (%.3g Hz/V)' % kvco)
    if amp is not None and kvco is not None and kvco > 0 and amp > 0:
        fig('ref_spur_dbc', 20 * np.log10(kvco * amp / (2 * FREF)) - 6.0)
    elif not failed:
        fail('no reference spur')
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
