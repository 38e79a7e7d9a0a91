"""tanktune noise budget: integrated LO jitter from the blocks' noise, shaped by the loop.

Every figure this file gives is an ESTIMATE OF THE MODEL: block noise measured by small ngspice
decks at the model bench's corner (bench/model_isf.sp, model_vnoise.sp, model_pnoise.sp,
model_dtcnoise.sp), turned into phase noise by the equations below and shaped by the loop law of
model/loop.py on the blocks measured in the same run.  It is not a transistor-level phase-noise
simulation of the closed loop.

Oscillator (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators"):
    Gamma(x)   impulse sensitivity function, x the phase in the cycle (0 at the rising zero
               crossing of v(xp) - v(xn)); from 20 small charge kicks dq across the tank in one
               transient against one unkicked run: Gamma(x_j) = dphi_j q_max / dq
    q_max      C_diff V_peak, C_diff = 1 / ((2 pi f_osc)^2 L_diff) (Gamma / q_max, the only thing
               the result depends on, is measured; q_max only names the normalisation)
    S_w(x)     white noise current across the tank at bias point x (one-sided, A^2/Hz): .noise
               of the differential short-circuit current with xp, xn and p held at the values
               of the unkicked cycle at x, read at f_osc
    S_fl(x,f)  its low-frequency excess over S_w at offset f
    L_isf(df) = [ <Gamma^2 S_w> + <Gamma sgn(v_d) sqrt(S_fl(df))>^2 + Gamma_rms^2 S_coil ]
                / (2 q_max^2 (2 pi df)^2)
    i.e. Hajimiri's  L = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi df)^2)  with the
    cyclostationary weighting (Gamma_eff = Gamma alpha) for the white part, and the flicker
    through the dc term of Gamma_eff: the low-frequency current is taken as one source whose
    sign follows the tank's steering, sgn(v_d) (the tail's noise, steered by the pair: the part a
    symmetric core cannot cancel).  The coil's loss (S_coil, stationary) enters with Gamma_rms.
    The low-frequency noise also moves the frequency quasi-statically, by paths the differential
    kicks and the held tank do not see (the tail's current through P's network moves the tank's
    common mode, which is how this oscillator tunes; the follower and resistors that drive the
    varactors): six current steps after the kicks in the unkicked run give the sensitivities
    k_s (Hz/A into the tail node), k_pi (Hz/A into p), and k_a, k_ah, k_am, k_a2 (Hz/V at each
    tuning node, the others and p held: the p and tuning-node steps solve df = sum k_i dv_i);
    at each bias point one .noise of
        f_n = k_s (i_xp + i_xn) + k_pi i_p + sum_i k_i v_i          (Hz, coherent)
    gives S_f(df), averaged over the cycle, and L_qs(df) = S_f / (2 df^2).  The oscillator's
    low-frequency term is the larger of the two estimates of it:
        L_osc = L_white + max(L_isf,flicker, L_qs)
    At the LO (divide by 2) the phase noise is 6 dB lower; other channels scale as f^2.
Detector and pump: .noise of the pump's output current with up and dn both on (the reset
    pulse), weighted by the measured on-time t_on a cycle (d = t_on f_ref): white part by d,
    flicker by d^2; referred to the detector's input as a time error
        S_t = S_i,eff / (k_pd Icp f_ref)^2       (s^2/Hz)
DTC: the time error of each conversion, a sampled sequence (folded into 0 .. f_ref/2):
        sink current noise averaged over the ramp window T_r:  S_t = S_i W(f) / I^2,
            W(f) = (sin(pi f T_r) / (pi f))^2, over the residue's code range
        threshold inverter: input-referred noise at the crossing over the ramp's slope
        kT/C of the ramp capacitance (C = I / slope) at the precharge's end over the slope
Filter resistors R1, R3: 4kTR into vctrl through the drawn filter (pump open), then to the LO
    phase as K_VCO/(2 f) per volt, high-passed by the loop.
Reference: the architecture's input, -150 dBc/Hz floor plus -135 dBc/Hz at 10 kHz falling as
    1/f:   L_ref(f) = 10^-15 + 10^-13.5 (10 kHz / f);   S_t = 2 L_ref / (2 pi f_ref)^2
Learning dither: where the gain tap learns (the fraction 0.05 or more from an integer, rtl/
    tt_logic.sv) rtl/accum.sv adds u, uniform in [0, 1) LSB, inside the truncation, so each
    code carries a white error of LSB / sqrt(12) rms: a sampled white time error on fb,
        S_t = 2 (LSB^2 / 12) / f_ref      (one-sided, s^2/Hz), none on a frozen channel.
Quantisation and fractional spur: the fb timing error that repeats with the residue, as
    model/spur.py forms it bit for bit (the code's LSB and first-order shaped truncation of
    rtl/accum.sv, the DTC's INL measured in the same run, the gain error the LMS leaves, the
    pump's up/down mismatch); each of its tones of peak A at f within 10 kHz - 40 MHz adds
    (2 pi f_LO A |G/(1+G)|)^2 / 2 to the LO phase variance (the architecture: "plus the
    fractional spur's power").
Loop (model/loop.py): detector-input sources (pump, DTC, reference, spur) reach the LO
    through |G/(1+G)|^2 as S_phi = (2 pi f_LO)^2 S_t |G/(1+G)|^2; the oscillator and the filter
    resistors through |1/(1+G)|^2.
Jitter: sigma = sqrt( integral of S_phi,LO(f) df, 10 kHz .. 40 MHz ) / (2 pi f_LO),
    S_phi = 2 L; jitter_ps is the worst of CHANNELS_HZ, each in the band whose lock voltage is
    nearest 0.9 V at the pump trim the sequencer sets (loop.icp_code_for).
Not counted: the divider chain's and LO buffers' noise, the detector's edge noise.
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import shutil
import subprocess

import numpy as np

import loop

K_B = 1.380649e-23
F_REF = loop.F_REF
GAIN_FREEZE_FRAC = 0.05   # the gain tap (and its dither) is frozen within this of an integer
CHANNELS_HZ = (1751.5e6, 1795.3e6, 1839.1e6)   # fractional channels: fractions .596, .961, .326
ISF_CHANNEL_HZ = 1795.3e6                       # the oscillator is measured in this one's band
BAND_HZ = (10e3, 40e6)                          # integration, at the LO
L_DIFF = 3.0e-9                                 # spice/coil.spice: 2 x lh, differential
I_KICK, T_KICK_RISE = 2.5e-3, 2e-12             # bench/model_isf.sp: triangle 2 ps up, 2 ps down
DQ = I_KICK * T_KICK_RISE                       # 5 fC a kick
N_KICKS, M_CYCLES, T_SET = 20, 11, 12e-9
N_POINTS = 32                                   # bias points in the cycle for .noise
# bench/model_isf.sp's steps after the kicks: node, current (A), 2 ns after the kicks, tsgap apart
STEPS = (('s', 50e-6), ('p', 200e-6), ('a', 10e-6), ('ah', 2e-6), ('am', 2e-6), ('a2', 10e-6))
T_SON, T_SGAP = 6e-9, 9e-9
RTRIM = 4                                       # DTC range trim (the dtc bench's start, ~600 ps)
REF_FLOOR, REF_10K = 10 ** (-150 / 10), 10 ** (-135 / 10)
V_MID = 0.9


# ---- running the decks ----------------------------------------------------------------------

def _prep(work, root, name):
    """work/<name>/ with header.spice, cells.spice and spice/ beside the deck."""
    sub = os.path.join(work, name)
    os.makedirs(sub, exist_ok=True)
    for f in ('header.spice', 'cells.spice'):
        dst = os.path.join(sub, f)
        if not os.path.exists(dst):
            os.symlink(os.path.join(work, f), dst)
    if not os.path.exists(os.path.join(sub, 'spice')):
        os.symlink(os.path.join(root, 'spice'), os.path.join(sub, 'spice'))
    return sub


_CPU = []                                        # (run, CPU seconds) of each ngspice run here


def _ngspice(deck, cwd):
    """Run ngspice on deck in cwd; its output (stdout and stderr, also in cwd/ngspice.log), its
    exit code, and its own CPU time counted in _CPU (wait4 on this child alone)."""
    log, err = os.path.join(cwd, 'ngspice.log'), os.path.join(cwd, 'ngspice.err')
    with open(log, 'w') as fo, open(err, 'w') as fe:        # apart: stderr would cut the lines
        p = subprocess.Popen(['ngspice', '-b', deck], cwd=cwd, stdout=fo, stderr=fe)
        _, status, ru = os.wait4(p.pid, 0)
    _CPU.append((os.path.basename(cwd), ru.ru_utime + ru.ru_stime))
    with open(log) as fo, open(err) as fe:
        return fo.read() + fe.read(), os.waitstatus_to_exitcode(status)


def _run(work, root, name, deck, inc_name=None, inc_text=None, marker=None):
    """Copy bench/<deck> into work/<name>/, write its include, run ngspice there; return its
    output, or None when it failed."""
    sub = _prep(work, root, name)
    shutil.copy(os.path.join(root, 'bench', deck), os.path.join(sub, deck))
    if inc_name:
        with open(os.path.join(sub, inc_name), 'w') as fh:
            fh.write(inc_text)
    out, rc = _ngspice(deck, sub)
    if rc != 0 or re.search(r'(?im)^\s*error', out) or (marker and marker not in out):
        return None
    return out


def channel_band(blocks, ch):
    """(band, vctrl) a channel locks in: the usable band whose lock voltage in 0.42-1.38 V lies
    nearest 0.9 V (the band search's nearer band around the target)."""
    best = None
    for b in loop.usable_bands(blocks):
        v = loop.lock_point(blocks, b, ch)
        if v is not None and loop.VCTRL_WINDOW[0] <= v <= loop.VCTRL_WINDOW[1]:
            if best is None or abs(v - V_MID) < abs(best[1] - V_MID):
                best = (b, v)
    return best


def _crossings(t, vd):
    i = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    return t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i])


def _isf(d0, d1, f_osc):
    """Gamma at each kick's phase from the unkicked (d0) and kicked (d1) waveforms; the bias
    points of the last unkicked cycle.  Returns a dict or raises ValueError."""
    t0, t1 = d0[:, 0], d1[:, 0]
    z0, z1 = _crossings(t0, d0[:, 1]), _crossings(t1, d1[:, 1])
    n1 = len(z1)                 # the kicked run stops at the steps; the unkicked runs on
    if len(z0) < n1 or n1 < 100 or abs(z1[-1] - z0[n1 - 1]) > 0.25 / f_osc:
        raise ValueError('crossings: %d unkicked, %d kicked, not paired' % (len(z0), n1))
    dz = z1 - z0[:n1]
    t_kick = (M_CYCLES + 1.0 / N_KICKS) / f_osc
    T = float(np.mean(np.diff(z0[z0 > T_SET])))

    def settled(t_end):          # mean crossing shift over the 6 cycles before t_end - 1 cycle
        sel = (z0[:n1] > t_end - 7 * T) & (z0[:n1] < t_end - T)
        if sel.sum() < 4:
            raise ValueError('too few crossings before %.3g s' % t_end)
        return float(np.mean(dz[sel]))

    x, dphi = [], []
    prev = settled(T_SET)
    for j in range(N_KICKS):
        tk = T_SET + j * t_kick + T_KICK_RISE            # the kick's centroid
        k = int(np.searchsorted(z0, tk)) - 1
        x.append(((tk - z0[k]) / (z0[k + 1] - z0[k])) % 1.0)
        now = settled(tk + t_kick)
        dphi.append(-2 * math.pi * (now - prev) / T)      # later crossing: phase lag
        prev = now
    x, dphi = np.array(x), np.array(dphi)
    o = np.argsort(x)
    x, dphi = x[o], dphi[o]
    # the last whole unkicked cycle before the steps: amplitude and the bias points
    t_steps = T_SET + (N_KICKS + 0.5) * t_kick
    zs = z0[z0 < t_steps]
    za, zb = zs[-2], zs[-1]
    sel = (t0 >= za) & (t0 <= zb)
    vpk = float(np.max(np.abs(d0[sel, 1])))
    c_diff = 1.0 / ((2 * math.pi / T) ** 2 * L_DIFF)
    q_max = c_diff * vpk
    pts = []
    for p in range(N_POINTS):
        tp = za + p * (zb - za) / N_POINTS
        vdp = float(np.interp(tp, t0, d0[:, 1]))
        # the steering's sign; 0 where the pair is balanced (|v_d| under 5 % of the peak)
        sgn = 0.0 if abs(vdp) < 0.05 * vpk else math.copysign(1.0, vdp)
        pts.append([float(np.interp(tp, t0, d0[:, c])) for c in (2, 3, 4)] + [sgn])
    # the steps: frequency and the tuning nodes' voltages (p, a, ah, am, a2: columns 4-8) in the
    # 2 ns before each step and its last 2 ns, whole cycles
    def window(t_a, t_b):
        zz = z0[(z0 >= t_a) & (z0 <= t_b)]
        if len(zz) < 4:
            raise ValueError('too few crossings in %.3g-%.3g s' % (t_a, t_b))
        sel = (t0 >= zz[0]) & (t0 <= zz[-1])
        return (len(zz) - 1) / (zz[-1] - zz[0]), d0[sel, 4:9].mean(axis=0)
    dfs, dvs = [], []
    for j, (node, amp) in enumerate(STEPS):
        ts = t_steps + 2e-9 + j * T_SGAP
        f_b, v_b = window(ts - 2e-9, ts - 0.05e-9)
        f_e, v_e = window(ts + T_SON - 2e-9, ts + T_SON - 0.05e-9)
        dfs.append(f_e - f_b)
        dvs.append(v_e - v_b)
    dfs, dvs = np.array(dfs), np.array(dvs)
    # Hz per A into s and into p (everything else free); Hz per V at a, ah, am, a2 (p and the
    # others held): the p, a, ah, am, a2 steps solve df = sum_i K_i dv_i for the five K_i
    k_v = np.linalg.solve(dvs[1:], dfs[1:])
    sens = dict(ks=dfs[0] / STEPS[0][1], kpi=dfs[1] / STEPS[1][1], kp=k_v[0], ka=k_v[1],
                kah=k_v[2], kam=k_v[3], ka2=k_v[4], dv_mv=(dvs * 1e3).tolist(),
                df_mhz=(dfs / 1e6).tolist())
    return dict(f_osc=1.0 / T, x=x.tolist(), gamma=(dphi * q_max / DQ).tolist(), q_max=q_max,
                v_peak=vpk, points=pts, sens={k: (float(v) if np.isscalar(v) else v)
                                              for k, v in sens.items()})


def _spectrum(out, key, ncols=2):
    rows = [[float(v) for v in m.group(1).split()]
            for m in re.finditer(r'^%s((?:[ \t]+\S+){%d})[ \t]*$' % (key, ncols), out, re.M)]
    return np.array(rows)


def measure(blocks, work, root, log=print):
    """Run the four noise decks at the corner of blocks; return a JSON-able dict of what they
    measured, or None when a deck failed or a figure is missing (the message goes to log)."""
    del _CPU[:]
    bv = channel_band(blocks, ISF_CHANNEL_HZ)
    if bv is None:
        log('noise: no band reaches %.1f MHz within 0.42-1.38 V' % (ISF_CHANNEL_HZ / 1e6))
        return None
    band, vc = bv
    f_osc = 2 * ISF_CHANNEL_HZ
    code = loop.icp_code_for(blocks, band, ISF_CHANNEL_HZ)
    off = blocks['pump'].get('offset_s', 0.0)
    isf_par = '.param band=%d vc=%.4f ikick=%s f0=%.6e steps=%d\n'
    isf_deck = open(os.path.join(root, 'bench', 'model_isf.sp')).read()
    m = re.search(r'^\.param band=\S+ vc=\S+ ikick=\S+ f0=\S+ steps=\S+$', isf_deck, re.M)
    if not m:
        log('noise: bench/model_isf.sp has no parameter line to set')
        return None

    def isf_run(kick):
        name = 'noise_isf_%s' % ('kick' if kick else 'free')
        sub = _prep(work, root, name)
        # the deck as it stands, its one parameter line set (Python writes no netlist)
        text = isf_deck.replace(m.group(0), (isf_par % (band, vc, '%g' % (I_KICK if kick else 0),
                                                        f_osc, 0 if kick else 1)).strip())
        with open(os.path.join(sub, 'model_isf.sp'), 'w') as fh:
            fh.write(text)
        out, rc = _ngspice('model_isf.sp', sub)
        if rc != 0 or 'ISF_DONE' not in out:
            return None
        d = np.loadtxt(os.path.join(sub, 'isf.txt'))
        os.remove(os.path.join(sub, 'isf.txt'))          # the waveform is not kept
        return d

    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    p_inc = '.param vc=%.4f toff=%.4e i3=%d i2=%d i1=%d i0=%d\n' % ((vc, off) + tuple(bits))
    d_inc = '.param r2=%d r1=%d r0=%d\n' % tuple((RTRIM >> k) & 1 for k in (2, 1, 0))
    with cf.ThreadPoolExecutor(2) as ex:
        f0, f1 = ex.submit(isf_run, False), ex.submit(isf_run, True)
        d0, d1 = f0.result(), f1.result()
        if d0 is None or d1 is None:
            log('noise: model_isf.sp failed (%s)' % ('unkicked' if d0 is None else 'kicked'))
            return None
        try:
            isf = _isf(d0, d1, f_osc)
        except ValueError as e:
            log('noise: ISF: %s' % e)
            return None
        v_inc = ['.param band=%d vc=%.4f f0=%.6e' % (band, vc, isf['f_osc']),
                 '.param ' + ' '.join('%s=%.6e' % (k, isf['sens'][k])
                                      for k in ('ks', 'kpi', 'ka', 'kah', 'kam', 'ka2')),
                 '.csparam np=%d' % N_POINTS]
        for k, (vxp, vxn, vp, s) in enumerate(isf['points']):
            v_inc.append('.csparam pxp%d=%.5f pxn%d=%.5f pp%d=%.5f' % (k, vxp, k, vxn, k, vp))
        fv = ex.submit(_run, work, root, 'noise_v', 'model_vnoise.sp', 'vnoise_pts.inc',
                       '\n'.join(v_inc) + '\n', 'VNOISE_DONE')
        fp = ex.submit(_run, work, root, 'noise_p', 'model_pnoise.sp', 'pnoise.inc', p_inc,
                       'PNOISE_DONE')
        out_v = fv.result()
        fd = ex.submit(_run, work, root, 'noise_dtc', 'model_dtcnoise.sp', 'dtcnoise.inc', d_inc,
                       'DTCNOISE_DONE')
        out_p, out_d = fp.result(), fd.result()
    bad = [n for n, o in (('model_vnoise.sp', out_v), ('model_pnoise.sp', out_p),
                          ('model_dtcnoise.sp', out_d)) if o is None]
    if bad:
        log('noise: ngspice failed on %s (see noise_*/ngspice.log)' % ', '.join(bad))
        return None

    # oscillator noise at the bias points
    vn = _spectrum(out_v, 'VN', 3)
    vn0 = _spectrum(out_v, 'VN0', 2)
    coil = _spectrum(out_v, 'VNCOIL', 1)
    if len(vn0) != N_POINTS or len(coil) != 1 or len(vn) == 0:
        log('noise: model_vnoise.sp: %d of %d carrier points, coil %s' % (len(vn0), N_POINTS, len(coil)))
        return None
    f_v = np.unique(vn[:, 1])
    s_lf = np.array([[vn[(vn[:, 0] == k) & (vn[:, 1] == f), 2][0] ** 2 for f in f_v]
                     for k in range(N_POINTS)])
    vf = _spectrum(out_v, 'VF', 3)
    if len(vf) != len(vn):
        log('noise: model_vnoise.sp: %d quasi-static points against %d' % (len(vf), len(vn)))
        return None
    s_fm = np.array([[vf[(vf[:, 0] == k) & (vf[:, 1] == f), 2][0] ** 2 for f in f_v]
                     for k in range(N_POINTS)]).mean(axis=0)      # Hz^2/Hz, over the cycle
    osc = dict(isf, band=band, vctrl=vc, channel_hz=ISF_CHANNEL_HZ, f_hz=f_v.tolist(),
               s_lf=s_lf.tolist(), s_w=(vn0[np.argsort(vn0[:, 0]), 1] ** 2).tolist(),
               s_coil=float(coil[0, 0] ** 2), s_fm=s_fm.tolist())

    # pump
    pt = _spectrum(out_p, 'PTON', 2)
    pn = _spectrum(out_p, 'PN', 2)
    if len(pt) != 1 or len(pn) < 10:
        log('noise: model_pnoise.sp: on-times or spectrum missing')
        return None
    pump = dict(t_up=pt[0, 0], t_dn=pt[0, 1], icp_code=code, f_hz=pn[:, 0].tolist(),
                s_i=(pn[:, 1] ** 2).tolist(), vctrl=vc)

    # DTC
    dt = _spectrum(out_d, 'DTCT', 4)
    di = _spectrum(out_d, 'DTCI', 1)
    dv = _spectrum(out_d, 'DTCINV', 2)
    dn = _spectrum(out_d, 'DN', 2)
    dinv = _spectrum(out_d, 'DI', 2)
    if len(dt) != 2 or len(di) != 1 or len(dv) != 1 or len(dn) < 10 or len(dinv) < 10:
        log('noise: model_dtcnoise.sp: a figure is missing')
        return None
    c0, c255 = dt[np.argsort(dt[:, 0])]
    dtc = dict(rtrim=RTRIM, delay0=c0[1], delay255=c255[1], ramp0=c0[2], ramp255=c255[2],
               slope=abs(0.5 * (c0[3] + c255[3])), i_sink=abs(di[0, 0]),
               lsb=(c255[1] - c0[1]) / 255.0, v_th=dv[0, 0], inv_gain=abs(dv[0, 1]),
               f_hz=dn[:, 0].tolist(), s_i=(dn[:, 1] ** 2).tolist(),
               f_inv_hz=dinv[:, 0].tolist(), s_vinv=(dinv[:, 1] ** 2).tolist())
    log('noise: ngspice CPU-s %s; %.1f in all' % (', '.join('%s %.1f' % c for c in _CPU),
                                                   sum(c for _, c in _CPU)))
    return dict(osc=osc, pump=pump, dtc=dtc)


# ---- the budget -----------------------------------------------------------------------------

def _trapz(y, x):
    """Trapezoidal integral of y over x."""
    y, x = np.asarray(y, float), np.asarray(x, float)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def _loglog(f, fm, sm):
    """PSD sm on grid fm interpolated in log-log at f, held flat outside."""
    sm = np.maximum(np.asarray(sm, float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(fm), np.log(sm)))


def sampled(f, fm, s_cont, f_ref=F_REF):
    """One-sided PSD, at f (< f_ref/2), of a process of PSD s_cont (on fm) sampled once a
    reference cycle: its own value below f_ref/2 plus everything above folded in as white
    (variance 2 sigma^2 / f_ref)."""
    fm = np.asarray(fm, float)
    hi = fm >= f_ref / 2
    var_hi = _trapz(s_cont[hi], fm[hi]) if hi.sum() > 1 else 0.0
    return _loglog(f, fm[~hi], s_cont[~hi]) + 2 * var_hi / f_ref


def osc_l(meas_osc, df):
    """Oscillator phase noise L(df) (1/Hz, single sideband) at the oscillator, in its band."""
    x = np.arange(N_POINTS) / N_POINTS
    xs = np.asarray(meas_osc['x'])
    g = np.asarray(meas_osc['gamma'])
    gam = np.interp(x, xs, g, period=1.0)                   # Gamma at the bias points
    sgn = np.array([p[3] for p in meas_osc['points']])
    q2 = meas_osc['q_max'] ** 2
    s_w = np.asarray(meas_osc['s_w'])
    grid = np.linspace(0, 1, 512, endpoint=False)
    g_rms2 = float(np.mean(np.interp(grid, xs, g, period=1.0) ** 2))
    white = np.mean(gam ** 2 * s_w) + g_rms2 * meas_osc['s_coil']
    s_lf = np.asarray(meas_osc['s_lf'])                     # [point, f]
    s_fl = np.maximum(s_lf - s_w[:, None], 0.0)
    a0 = np.mean(gam[:, None] * sgn[:, None] * np.sqrt(s_fl), axis=0)   # Gamma_eff,dc sqrt(S)
    flick = _loglog(df, meas_osc['f_hz'], a0 ** 2)
    l_isf = flick / (2 * q2 * (2 * math.pi * df) ** 2)
    l_qs = _loglog(df, meas_osc['f_hz'], meas_osc['s_fm']) / (2 * df ** 2)
    return white / (2 * q2 * (2 * math.pi * df) ** 2) + np.maximum(l_isf, l_qs)


def filter_to_vctrl(lp, f):
    """|H1|^2, |H3|^2: vctrl per volt of R1's and R3's noise source, the pump open."""
    s = 2j * math.pi * f
    za = lp.r1 + 1 / (s * lp.c1)
    zc3 = 1 / (s * lp.c3)
    zb = 1 / (1 / (1 / (s * lp.c2)) + 1 / (lp.r3 + zc3))
    h1 = zb / (za + zb) * zc3 / (lp.r3 + zc3)
    zc = 1 / (s * lp.c2 + 1 / za)
    h3 = zc3 / (lp.r3 + zc + zc3)
    return np.abs(h1) ** 2, np.abs(h3) ** 2


def deterministic(blocks, ch, lp):
    """Jitter (s) at the LO from the fb timing error that repeats with the residue: the code's
    LSB quantisation and first-order shaped truncation, the DTC's INL (blocks['dtc'], measured in
    the same run) and the gain error the LMS leaves, through the pump's mismatch, as
    model/spur.py forms the sequence (the worse sign of the LMS dither).  Each tone of peak A at f
    in 10 kHz .. 40 MHz adds (2 pi f_LO A |H(f)|)^2 / 2 to the phase variance.  Also returns the
    tones as a PSD on the budget's grid (each tone's power spread over its grid bin), for the
    plot."""
    import spur
    if 'dtc' not in blocks:
        raise ValueError('blocks has no dtc (INL, LSB): the quantisation term cannot be formed')
    n_ratio = ch / F_REF
    nint = int(math.floor(n_ratio))
    frac = int(round((n_ratio - nint) * 65536)) % 65536
    if frac == 0:
        return 0.0, None
    period = 65536 // math.gcd(frac, 65536)
    n = int(math.ceil(max(period, 1024) / period) * period)
    t_lo = 1.0 / ch
    g_opt = spur.ls_gain(blocks['dtc'], t_lo)
    worst = (-1.0, None)
    for sgn in (-1, 1):
        g = min(max(int(round(g_opt + sgn * 1.5)), 0), 4095)   # step 0: dither of one word LSB
        x, _ = spur.timing_error(blocks['dtc'], nint, frac, t_lo, g, n)
        y = spur.pump_equivalent(x, blocks['pump']['up_dn_mismatch'])
        amp = 2 * np.abs(np.fft.rfft(y)[1:]) / n
        ft = np.arange(1, len(amp) + 1) * F_REF / n
        inb = (ft >= BAND_HZ[0]) & (ft <= BAND_HZ[1])
        h2 = loop.closed_loop_noise_transfer(lp, ft[inb])[1]
        p = (2 * math.pi * ch * amp[inb]) ** 2 * h2 / 2       # rad^2 a tone
        if p.sum() > worst[0]:
            worst = (float(p.sum()), (ft[inb], p))
    var, (ft, p) = worst
    return math.sqrt(var) / (2 * math.pi * ch), (ft, p)


def jitter(f, s_phi, f_lo):
    """rms jitter (s) of a one-sided LO phase PSD over f."""
    return math.sqrt(_trapz(s_phi, f)) / (2 * math.pi * f_lo)


def budget(blocks, meas, work=None, log=print, channels=CHANNELS_HZ):
    """The budget for the model bench: figures (jitter_ps and jit_<source>_ps of the worst
    channel) in res['figures'], or None when a channel has no band.  With work, writes
    work/noise.json (measurements and curves) and, when TANKTUNE_NOISE_PNG names a file, the
    plot of phase noise by source there, titled with TANKTUNE_RUN."""
    try:
        res = shaped(blocks, meas, channels)
    except ValueError as e:
        log('noise: %s' % e)
        return None
    w = res['worst']
    log('noise: worst channel %.1f MHz (band %d, vctrl %.3f V, icp code %d, bandwidth %.2f MHz): '
        '%.3f ps; oscillator L(1 MHz) %.1f dBc/Hz at %.3f GHz, Gamma rms %.3f dc %.3f; pump duty '
        '%.3f; DTC ramp %.2f pF' % (w['channel_hz'] / 1e6, w['band'], w['vctrl'], w['icp_code'],
                                    w['bw_hz'] / 1e6, w['jitter_s'] * 1e12, res['osc']['l_1mhz_dbc'],
                                    res['osc']['f_osc'] / 1e9, res['osc']['gamma_rms'],
                                    res['osc']['gamma_dc'], res['pump_duty'], res['dtc_c_ramp'] * 1e12))
    for c in res['channels']:
        log('noise:   %.1f MHz band %d: %.3f ps (%s)' % (
            c['channel_hz'] / 1e6, c['band'], c['jitter_s'] * 1e12,
            ', '.join('%s %.3f' % (k, v * 1e12) for k, v in c['jit_s'].items())))
    if work:
        with open(os.path.join(work, 'noise.json'), 'w') as fh:
            json.dump(dict(meas=meas, budget=res), fh)
        png = os.environ.get('TANKTUNE_NOISE_PNG')
        if png:
            plot(res, png, 'tanktune LO phase noise by source, %.1f MHz (worst channel), %s\n'
                 'model estimate: %s' % (w['channel_hz'] / 1e6, blocks.get('corner', '?'),
                                         os.environ.get('TANKTUNE_RUN', 'model bench')))
    return res


def shaped(blocks, meas, channels=CHANNELS_HZ, npts=400):
    """Phase noise by source and jitter at each channel; the worst channel's figures."""
    f = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), npts)
    temp = blocks.get('temp', 27.0) + 273.15
    osc, pump, dtc = meas['osc'], meas['pump'], meas['dtc']
    l_osc = osc_l(osc, f)                                   # at the oscillator, measured band
    # pump: one-sided output current noise, white and flicker parts, weighted by the on-time
    pf, ps = np.asarray(pump['f_hz']), np.asarray(pump['s_i'])
    d = max(pump['t_up'], pump['t_dn']) * F_REF
    s_pw = ps[-1]
    s_pump_meas = d * s_pw + d ** 2 * np.maximum(_loglog(f, pf, ps) - s_pw, 0.0)
    icp_meas = loop.icp_amps(blocks, pump['icp_code'])
    # DTC: sampled time error, averaged over the codes a residue in 0..1 uses
    lsb = dtc['lsb']
    df_i, s_i = np.asarray(dtc['f_hz']), np.asarray(dtc['s_i'])
    fi_v, s_v = np.asarray(dtc['f_inv_hz']), np.asarray(dtc['s_vinv'])
    slope, i_dc = dtc['slope'], dtc['i_sink']
    c_ramp = i_dc / slope
    s_inv = sampled(f, fi_v, s_v / (dtc['inv_gain'] * slope) ** 2)
    s_ktc = 2 * (K_B * temp / c_ramp / slope ** 2) / F_REF
    out = {'channels': []}
    for ch in channels:
        bv = channel_band(blocks, ch)
        if bv is None:
            raise ValueError('no band for %.1f MHz' % (ch / 1e6))
        band, vc = bv
        code = loop.icp_code_for(blocks, band, ch)
        lp = loop.loop_from_blocks(blocks, band, ch, code)
        hp, lpass = loop.closed_loop_noise_transfer(lp, f)
        w_lo = (2 * math.pi * ch) ** 2
        k_pump = lp.kpd * lp.icp * F_REF                     # A per second of input error
        src = {}
        # oscillator, at the LO: /2 in frequency is /4 in L; f^2 scaling from the measured band
        l_lo = l_osc / 4 * (2 * ch / osc['f_osc']) ** 2
        src['vco'] = 2 * l_lo * hp
        # detector and pump (noise scaled with the current from the measured trim code)
        s_t = s_pump_meas * (lp.icp / icp_meas) / k_pump ** 2
        src['cp'] = w_lo * s_t * lpass
        # DTC over the codes of this channel: code = r T_LO / LSB (rtl/accum.sv: x = r gain / 16)
        t_lo = 1.0 / ch
        s_dtc = np.zeros_like(f)
        for r in np.linspace(0.025, 0.975, 20):
            c = min(255.0, max(0.0, r * t_lo / lsb))
            t_r = dtc['ramp0'] + c / 255 * (dtc['ramp255'] - dtc['ramp0'])
            win = (np.sin(math.pi * df_i * t_r) / (math.pi * df_i)) ** 2
            s_dtc += sampled(f, df_i, s_i * win / i_dc ** 2) / 20
        src['dtc'] = w_lo * (s_dtc + s_inv + s_ktc) * lpass
        # filter resistors into vctrl, then FM: phi_LO = 2 pi (K_VCO / 2) v / (2 pi f)
        h1, h3 = filter_to_vctrl(lp, f)
        s_v = 4 * K_B * temp * (lp.r1 * h1 + lp.r3 * h3)
        src['res'] = (lp.kvco / 2 / f) ** 2 * s_v * hp
        # reference
        l_ref = REF_FLOOR + REF_10K * (1e4 / f)
        src['ref'] = w_lo * (2 * l_ref / (2 * math.pi * F_REF) ** 2) * lpass
        # learning dither: white LSB / sqrt(12) on fb where the gain tap learns
        frac = (ch / F_REF) % 1.0
        learns = min(frac, 1.0 - frac) >= GAIN_FREEZE_FRAC
        s_dith = 2 * (lsb ** 2 / 12) / F_REF if learns else 0.0
        src['dith'] = w_lo * s_dith * lpass
        jit = {k: jitter(f, v, ch) for k, v in src.items()}
        # quantisation and fractional spur: the deterministic fb error sequence's tones in band
        jit['q'], src['q'] = deterministic(blocks, ch, lp)
        total = math.sqrt(sum(j ** 2 for j in jit.values()))
        ldb = {k: (10 * np.log10(np.maximum(v, 1e-30) / 2)).tolist() for k, v in src.items() if k != 'q'}
        # the tones of the deterministic error: offset (Hz) and level (dBc, one sideband)
        tones = ([], []) if src['q'] is None else (src['q'][0].tolist(),
                                                   (10 * np.log10(np.maximum(src['q'][1], 1e-30) / 2)).tolist())
        out['channels'].append(dict(channel_hz=ch, band=band, vctrl=vc, icp_code=code,
                                    bw_hz=loop.crossover(lp)[0], jit_s=jit, jitter_s=total,
                                    l_dbc=ldb, tones=tones))
    worst = max(out['channels'], key=lambda c: c['jitter_s'])
    out['f_hz'] = f.tolist()
    out['worst'] = worst
    fig = {'jitter_ps': worst['jitter_s'] * 1e12}
    for k in ('vco', 'cp', 'dtc', 'res', 'ref', 'dith', 'q'):
        fig['jit_%s_ps' % k] = worst['jit_s'][k] * 1e12
    out['figures'] = fig
    grid = np.linspace(0, 1, 512, endpoint=False)
    g_u = np.interp(grid, osc['x'], osc['gamma'], period=1.0)
    out['osc'] = dict(gamma_rms=math.sqrt(float(np.mean(g_u ** 2))),
                      gamma_dc=float(np.mean(g_u)), q_max=osc['q_max'],
                      f_osc=osc['f_osc'], l_1mhz_dbc=float(10 * np.log10(osc_l(osc, np.array([1e6]))[0])))
    out['pump_duty'] = d
    out['dtc_c_ramp'] = c_ramp
    return out


NAMES = {'vco': 'oscillator', 'cp': 'detector and pump', 'dtc': 'DTC', 'res': 'filter R1, R3',
         'ref': 'reference', 'dith': 'learning dither', 'q': 'quantisation, frac. spur'}


def plot(res, path, title):
    """Phase noise by source at the worst channel, single sideband at the LO, after the loop;
    the deterministic error's tones as marks (dBc)."""
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    w = res['worst']
    f = np.asarray(res['f_hz'])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=75)
    tot, top = 0, -70.0
    for k, name in NAMES.items():
        if k == 'q':
            ft, lt = np.asarray(w['tones'][0]), np.asarray(w['tones'][1])
            big = np.argsort(lt)[-12:]                     # the twelve largest tones
            ax.semilogx(ft[big], lt[big], 'x', ms=5, color='tab:brown',
                        label='%s %.2f ps (largest tones, dBc)' % (name, w['jit_s'][k] * 1e12))
            top = max(top, float(lt.max()) + 5) if len(lt) else top
            continue
        l = np.asarray(w['l_dbc'][k])
        tot = tot + 10 ** (l / 10)
        if w['jit_s'][k] == 0:                             # e.g. no dither on a frozen channel
            continue
        ax.semilogx(f, l, label='%s %.2f ps' % (name, w['jit_s'][k] * 1e12))
    ax.semilogx(f, 10 * np.log10(tot), 'k', lw=2,
                label='noise sum; jitter with tones %.2f ps' % (w['jitter_s'] * 1e12))
    ax.set_xlabel('offset from the LO (Hz)')
    ax.set_ylabel('L (dBc/Hz); tones in dBc')
    ax.set_ylim(-170, top)
    ax.grid(True, which='both', alpha=0.3)
    ax.legend(fontsize=7, loc='lower left')
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser(description='noise budget on a blocks.json and noise.json '
                                 '(a model estimate; bench/model.py measures both)')
    ap.add_argument('blocks')
    ap.add_argument('noise', help='noise.json written by the model bench in its run folder')
    ap.add_argument('--png')
    ap.add_argument('--title', default='tanktune phase noise by source (model estimate)')
    a = ap.parse_args()
    blocks = json.load(open(a.blocks))
    meas = json.load(open(a.noise))
    res = shaped(blocks, meas.get('meas', meas))
    for k, v in res['figures'].items():
        print('%s = %.4f' % (k, v))
    if a.png:
        plot(res, a.png, a.title)


if __name__ == '__main__':
    main()
