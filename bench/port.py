#!/usr/bin/env python3
"""Porting report: reads what `make porting` ran (bench/port_varactor.sp, port_coil.sp and
port_headroom.sp, their logs and tables in the folder given) and prints the figures that
doc/porting.md quotes, as `name = number`. It runs no simulation itself.

  python3 bench/port.py build/porting     (with TANKTUNE_PORT_PNG set it also draws the
                                           varactor's C-V against the diode's there, titled
                                           with TANKTUNE_RUN)
  python3 bench/port.py build/porting NOISE_JSON ...
      also reads the model bench's noise.json files (build/signoff/tanktune/spec/model/CORNER/
      noise.json of a signoff run) and prints the free-running oscillator's phase noise at
      500 kHz and 1 MHz, at the oscillator and at the LO (divided by 2: -6.02 dB), by
      model/noise.py's own osc_l, for the comparison with the published figure

What it forms from the decks' tables:
- the MOS varactor's and the diode's capacitance under the tank's swing: the first-harmonic
  (describing-function) capacitance of a charge q(v) driven by v0 + A cos(th),
  C_eff(v0) = (1/pi) * integral over th of C(v0 + A cos th) sin^2 th, from the small-signal
  C-V tables (quasi-static); A = the tank's swing a side, from the headroom run (band 8);
- the MOS's Q with its channel: the model (BSIM4, quasi-static, acnqsmod = 0) carries no
  channel resistance in its AC gate admittance, so a branch dC in series with R_ch / 12 is
  added (dC the capacitance above the depleted minimum, R_ch the channel's resistance with
  10 mV across it, the distributed channel fed from both ends): its conductance
  (w dC)^2 R / (1 + (w dC R)^2) beside the model's own;
- the diode scaled to the MOS's largest capacitance (parallel units keep ratio and Q);
- the frequency tuning each would give a side of the tank (1.27 pF a side at 3.6 GHz, from
  port_coil.sp): df = f ddC / (2 C_side);
- from the headroom run, in 40 mV windows of vctrl: p, the tail node s, the tail's current
  against the same device at 0.6 V, the second tail, the clamp's current, the swing.
Exit status is non-zero when a deck's log is missing, a deck did not finish or a table is short.
"""
import math
import os
import re
import sys

import numpy as np

F0 = 3.6e9
W0 = 2 * math.pi * F0
PCM = 1.37                      # the varactor deck's gate (node p's middle at tt, headroom run)
VCTRL_POINTS = (0.30, 0.42, 0.60, 0.90, 1.20, 1.38, 1.50)
BANDS = (0, 8, 15)


def log(*a):
    print(*a, file=sys.stderr)


def read(path, done):
    try:
        txt = open(path).read()
    except OSError:
        log(f'port: {path} missing (run make porting)')
        return None
    if done not in txt:
        log(f'port: {path} did not finish ({done} not printed)')
        return None
    return txt


def figs(txt):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r'^FIG (\S+) = (\S+)', txt, re.M)}


def rows(txt, tag):
    return np.array([[float(x) for x in m.group(1).split()]
                     for m in re.finditer(rf'^{tag} (.*)$', txt, re.M)])


def c_eff(cfun, v0, amp, n=256):
    th = (np.arange(n) + 0.5) * 2 * math.pi / n
    return float(np.mean(cfun(v0 + amp * np.cos(th)) * np.sin(th) ** 2) * 2)


def fwhm(x, y):
    """Width of the region where y >= max(y)/2 (x sampled finely), and where y peaks."""
    k = int(np.argmax(y))
    half = y[k] / 2
    lo = k
    while lo > 0 and y[lo - 1] >= half:
        lo -= 1
    hi = k
    while hi < len(y) - 1 and y[hi + 1] >= half:
        hi += 1
    return x[hi] - x[lo], x[k], x[lo] == x[0] or x[hi] == x[-1]


def main():
    if len(sys.argv) < 2:
        log(__doc__)
        return 2
    d = sys.argv[1]
    tv = read(os.path.join(d, 'port_varactor.log'), 'PORT_VARACTOR_DONE')
    tc = read(os.path.join(d, 'port_coil.log'), 'PORT_COIL_DONE')
    th = read(os.path.join(d, 'port_headroom.log'), 'PORT_HEADROOM_DONE')
    if tv is None or tc is None or th is None:
        return 1
    out = {}
    fv, fc = figs(tv), figs(tc)
    for k in ('mos_cmax_f', 'mos_cmin_f', 'mos_ratio', 'dio_unit_c0_f', 'dio_ratio',
              'dio_units_for_mos_cmax'):
        if k not in fv:
            log(f'port: port_varactor.sp printed no {k}')
            return 1
    for k in ('coil_l_diff_h', 'coil_q', 'coil_rp_diff_ohm', 'tank_c_side_f'):
        if k not in fc:
            log(f'port: port_coil.sp printed no {k}')
            return 1
    out.update(fv)
    out.update(fc)
    c_side = fc['tank_c_side_f']

    # --- headroom run: swing a side (band 8), and the windows
    hr = {}
    for b in BANDS:
        p = os.path.join(d, f'headroom_b{b}')
        try:
            a = np.loadtxt(p)
        except (OSError, ValueError) as e:
            log(f'port: {p} unreadable: {e}')
            return 1
        if a.ndim != 2 or a.shape[1] != 9 or a[-1, 0] < 109e-9:
            log(f'port: {p} short or not 9 columns')
            return 1
        hr[b] = a
    res = re.findall(r'^RESULT (\d+) (\S+) (\S+) (\S+)', th, re.M)
    if len(res) != len(BANDS):
        log('port: port_headroom.sp printed the wrong number of RESULT lines')
        return 1
    for b, alo, ahi, idd in res:
        out[f'hr_b{b}_amp_diff_lo_v'] = float(alo)
        out[f'hr_b{b}_amp_diff_hi_v'] = float(ahi)
        out[f'hr_b{b}_idd_ma'] = -float(idd) * 1e3
    for b in BANDS:
        a = hr[b]
        t, vc, vd, vp, vs, i1, i1s, i2, icl = a.T
        for v in VCTRL_POINTS:
            m = (np.abs(vc - v) <= 0.02) & (t >= 10e-9) if v > 0.3 else (t >= 6e-9) & (t <= 10e-9)
            if m.sum() < 50:
                log(f'port: band {b}: too few points near vctrl {v}')
                return 1
            tag = f'hr_b{b}_v{int(round(v * 100)):03d}'
            out[tag + '_p_v'] = vp[m].mean()
            out[tag + '_s_mean_v'] = vs[m].mean()
            out[tag + '_s_min_v'] = vs[m].min()
            out[tag + '_tail_ma'] = i1[m].mean() * 1e3
            out[tag + '_tail_frac'] = i1[m].mean() / i1s[m].mean()
            out[tag + '_tail2_ma'] = i2[m].mean() * 1e3
            out[tag + '_clamp_ua'] = icl[m].mean() * 1e6
            out[tag + '_swing_side_v'] = (vd[m].max() - vd[m].min()) / 4
        m = t >= 10e-9
        out[f'hr_b{b}_p_range_v'] = vp[m].max() - vp[m].min()
        out[f'hr_b{b}_clamp_max_ua'] = icl[m].max() * 1e6
    amp = out['hr_b8_v090_swing_side_v']
    out['swing_side_b8_v090_v'] = amp

    # --- MOS varactor tables
    mos = rows(tv, 'MOS')
    rch = rows(tv, 'RCH')
    dio = rows(tv, 'DIO')
    if len(mos) != 37 * 25 or len(rch) != 37 or len(dio) != 97:
        log(f'port: tables short: MOS {len(mos)}, RCH {len(rch)}, DIO {len(dio)}')
        return 1
    vas = np.unique(np.round(mos[:, 0], 4))
    vgs = np.unique(np.round(mos[:, 1], 4))
    cm = np.zeros((len(vas), len(vgs)))
    gm = np.zeros_like(cm)
    for va, vg, c, g in mos:
        i = int(np.argmin(abs(vas - va)))
        j = int(np.argmin(abs(vgs - vg)))
        cm[i, j], gm[i, j] = c, g
    jc = int(np.argmin(abs(vgs - PCM)))
    c_ss = cm[:, jc]
    q_model = W0 * c_ss / gm[:, jc]
    r = np.interp(vas, rch[:, 0], rch[:, 1])
    dc = np.maximum(c_ss - c_ss.min(), 0.0)
    reff = r / 12
    g_ch = (W0 * dc) ** 2 * reff / (1 + (W0 * dc * reff) ** 2)   # series R_ch/12, dC branch
    q_ch = W0 * c_ss / np.maximum(g_ch, 1e-30)
    q_mos = W0 * c_ss / (gm[:, jc] + g_ch)
    mos_eff = np.array([c_eff(lambda v: np.interp(v, vgs, cm[i]), PCM, amp) for i in range(len(vas))])
    out['mos_ratio_swing'] = mos_eff.max() / mos_eff.min()
    out['mos_ceff_max_f'] = mos_eff.max()
    out['mos_ceff_min_f'] = mos_eff.min()
    out['mos_q_model_min'] = q_model.min()
    out['mos_q_ch_at_cmax'] = q_ch[0]
    out['mos_q_at_cmax'] = q_mos[0]
    out['mos_q_min'] = q_mos.min()
    out['mos_q_min_at_va_v'] = vas[int(np.argmin(q_mos))]
    out['mos_rch_at_cmax_ohm'] = r[0]
    # the varactor side's loss as a parallel resistance on its tank side, against the coil's
    r_side = fc['coil_rp_diff_ohm'] / 2
    rpar = 1 / (gm[:, jc] + g_ch)
    out['mos_rpar_min_ohm'] = rpar.min()
    out['mos_rpar_at_cmax_ohm'] = rpar[0]
    out['coil_rp_side_ohm'] = r_side
    out['tank_q_drop_mos_worst_pct'] = 100 * (r_side / rpar.min()) / (1 + r_side / rpar.min())
    out['tank_q_drop_mos_at_cmax_pct'] = 100 * (r_side / rpar[0]) / (1 + r_side / rpar[0])
    # gain shape: slope of C_eff against the anode, on a fine grid
    xf = np.linspace(vas[0], vas[-1], 721)
    cf = np.interp(xf, vas, mos_eff)
    sl = -np.gradient(cf, xf)
    w, pk, edge = fwhm(xf, sl)
    out['mos_slope_fwhm_v'] = w
    out['mos_slope_peak_at_va_v'] = pk
    out['mos_slope_peak_mhz_v'] = sl.max() * F0 / (2 * c_side) / 1e6
    out['mos_tuning_mhz'] = (mos_eff.max() - mos_eff.min()) * F0 / (2 * c_side) / 1e6
    out['mos_tuning_ss_mhz'] = (c_ss.max() - c_ss.min()) * F0 / (2 * c_side) / 1e6

    # --- diode, scaled to the MOS's largest small-signal capacitance
    n = fv['dio_units_for_mos_cmax']
    vr, cd, gd = dio[:, 0], dio[:, 1] * n, dio[:, 2] * n
    out['dio_area_um2'] = 100 * n
    out['dio_q_model_min'] = (W0 * cd / gd)[vr <= 1.8 + 1e-9].min()
    # series resistance if the card's rs (981e-12) is read as 981 ohm um2 over the area in um2
    rs = 981.0 / (100 * n)
    out['dio_rs_if_ohm_um2_ohm'] = rs
    out['dio_q_if_rs_at_0v'] = 1 / (W0 * rs * cd[0])
    out['dio_q_if_rs_at_1v8'] = 1 / (W0 * rs * np.interp(1.8, vr, cd))
    rp_d = rs * (1 + out['dio_q_if_rs_at_0v'] ** 2)
    out['dio_rpar_if_rs_at_0v_ohm'] = rp_d
    out['tank_q_drop_dio_if_rs_at_0v_pct'] = 100 * (r_side / rp_d) / (1 + r_side / rp_d)
    cdf = lambda v: np.interp(v, vr, cd)
    # windows: 0-1.8 V small-signal; under the swing with no forward bias at the trough
    # (V_R >= A) up to 1.8 V; and in this core's bias (cathode at p, 1.37 V: V_R <= 1.37 V)
    out['dio_ratio_ss_0_1v8'] = cdf(0) / cdf(1.8)
    for name, lo, hi in (('swing_a_1v8', amp, 1.8), ('core_a_p', amp, PCM)):
        x = np.linspace(lo, hi, 200)
        ce = np.array([c_eff(cdf, v, amp) for v in x])
        out[f'dio_ratio_{name}'] = ce.max() / ce.min()
        out[f'dio_tuning_{name}_mhz'] = (ce.max() - ce.min()) * F0 / (2 * c_side) / 1e6
        s = -np.gradient(ce, x)
        out[f'dio_slope_max_over_min_{name}'] = s.max() / s.min()
        out[f'dio_slope_peak_{name}_mhz_v'] = s.max() * F0 / (2 * c_side) / 1e6
    out['dio_tuning_ss_0_1v8_mhz'] = (cdf(0) - cdf(1.8)) * F0 / (2 * c_side) / 1e6

    # the model bench's oscillator phase noise (free-running, its worst channel's band)
    if len(sys.argv) > 2:
        import json
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'model'))
        import noise
        for path in sys.argv[2:]:
            try:
                osc = json.load(open(path))['meas']['osc']
            except (OSError, ValueError, KeyError) as e:
                log(f'port: {path}: no oscillator measurement: {e}')
                return 1
            corner = os.path.basename(os.path.dirname(path))
            l5, l1 = 10 * np.log10(noise.osc_l(osc, np.array([500e3, 1e6])))
            out[f'pn_{corner}_f_osc_ghz'] = osc['f_osc'] / 1e9
            out[f'pn_{corner}_band'] = osc['band']
            out[f'pn_{corner}_vctrl_v'] = osc['vctrl']
            out[f'pn_{corner}_osc_l500k_dbc'] = l5
            out[f'pn_{corner}_osc_l1m_dbc'] = l1
            out[f'pn_{corner}_lo_l500k_dbc'] = l5 - 20 * math.log10(2)
            out[f'pn_{corner}_lo_l1m_dbc'] = l1 - 20 * math.log10(2)

    for k, v in out.items():
        print(f'{k} = {v:.6g}')

    png = os.environ.get('TANKTUNE_PORT_PNG')
    if png:
        import matplotlib
        matplotlib.use('Agg')
        import matplotlib.pyplot as plt
        fg, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
        ax.plot(vas, c_ss * 1e15, 'C0', label=f'MOS, small signal (gate at {PCM} V)')
        ax.plot(vas, mos_eff * 1e15, 'C0--', label=f'MOS, under {amp:.2f} V swing')
        ax.plot(vr[vr <= 1.8 + 1e-9], cd[vr <= 1.8 + 1e-9] * 1e15, 'C3',
                label=f'pw2nd diode {100 * n:.0f} um2, small signal')
        x = np.linspace(amp, 1.8, 100)
        ax.plot(x, [c_eff(cdf, v, amp) * 1e15 for v in x], 'C3--', label='diode, under the swing')
        ax.set_xlabel('MOS: anode voltage (V); diode: reverse bias (V)')
        ax.set_ylabel('C at 3.6 GHz (fF)')
        ax.set_ylim(0, None)
        ax.legend(fontsize=7)
        ax.set_title('varactor C-V, one tank side, tt\n'
                     + os.environ.get('TANKTUNE_RUN', 'make porting'), fontsize=8)
        fg.tight_layout()
        fg.savefig(png)
    return 0


if __name__ == '__main__':
    sys.exit(main())
