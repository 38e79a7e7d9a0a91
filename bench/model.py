#!/usr/bin/env python3
"""model bench: the blocks measured at one corner, the models fitted, the model's rows.

Run by signoff (command bench `model`) with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set. It measures the blocks itself in this run
(benches share no results; no cache) with plain ngspice decks, copied into SIGNOFF_DIR with
header.spice, cells.spice and spice/ beside them; Python only sets a deck's one parameter (band,
rtrim), runs it and reads its results. Two ngspice at once, num_threads=1.
    bench/model_vco.sp      oscillator tuning by one slow vctrl ramp in every band [DR-10]
    bench/model_vcoband.sp  every band's frequency at 0.9 V in one run (band stepped)
    bench/model_cp.sp       pump current up and down at each of the 16 trim codes
    bench/model_pd.sp       detector gain and static offset with the pump [DR-14]
    bench/model_lpf.sp      the drawn filter's R1, R3, C1, C2, C3 and the oscillator's vctrl load
    bench/model_dtc.sp      the DTC's delay at 19 codes, fed by the bias block [DR-13], at the range
                            trim the logic chooses (the reset preset 4, one up while 255 LSB fall
                            short of the longest LO period, rtl/lms.sv) [DR-12], which the deck
                            finds itself by short runs before its sweep
    bench/model_start.sp    bias start and the DTC's bias settling from enable
    bench/model_div.sp      the divider chain's delay and high time
    bench/model_saff.sp     the sign flop's offset, trim step and clock-to-sign

The oscillator in every band by the slow ramp [DR-10: local slopes at 80 mV or finer in every
band]. all_bands() still holds the tank law the bench once used for a subset of bands (1/f^2
linear in the tank's capacitance: between ramped bands a and c, 1/f_b(v)^2 = 1/f_b(0.9)^2 +
(1-w) s_a(v) + w s_c(v), w from the band-step run's 1/f^2 at 0.9 V); with four bands ramped it read
the bandwidth spread 2.6 % short at the low end at ff (3ac68a2's blocks: 1.129-2.102 MHz against
1.100-2.138 with all sixteen ramped), so every band is ramped. Outside the ramp's reach
(0.36-1.44 V; 0.30-1.50 V kept for the models) the curve goes on at its end slope over 80 mV.

blocks.json (tanktune interfaces, section 3), written to SIGNOFF_DIR, SI units:
    corner, vdd, temp
    vco.vctrl_v, vco.f_hz[16], vco.vctrl_load_f, vco.ramped_bands, vco.f09_step_hz
    pump.icp_by_code_a, icp_a, icp_code, icp_step, up_dn_mismatch, kpd, offset_s, reset_s
    lpf.r1, r3, c1, c2, c3, vmid_v (the bias block's vmid, from the start-up deck's operating point)
    dtc.rtrim, lsb_s, offset_s, inl_s[256], fullscale_s, fit_rms_s, codes_meas, delay_meas_s,
        rtrim_unit (the LSB's change a trim step up, from the mirror's units, not measured),
        ready_s (after the bias start, as model/rn/bias_rn.sv counts it: the DTC's ramp current,
        seen by a replica of its mirror leg, within 1 % of its settled value)
    bias.start_s (ib0 within 5 % of its settled value from enable)
    div.delay_s, div.high_s
    saff.offset_s, trim_step_s, clk_to_sign_s
and model/fit.py writes tt_params_<corner>.sv from it into SIGNOFF_DIR.

Figures to stdout as `name = number`, each an estimate of the model:
    bw_min_mhz, bw_max_mhz, pm_min_deg: every usable band (model/loop.py usable_bands) and every
        20 mV of vctrl in 0.42-1.38 V whose frequency lies in the channel range, each at the pump
        trim the sequencer sets from the band's gain [DR-14]
    frac_spur_dbc: the worst of SPUR_CHANNELS (model/spur.py: the DTC's INL from this run, the
        gain the LMS leaves, the shaped truncation, the pump's charge, the loop's transfer)
    lock_us: the worst of LOCK_CHANNELS x LOCK_PHASES: the measured start-up (bias start and DTC
        ready from enable) + the logic bench's lock-time run (bench/logic.py --lock-time:
        from reset release to the later of the LO staying within 10 ppm and the lock
        flag, band search included) with this run's parameters and the start-up times set to 1 ns
        each. A run that does not lock, or does not show 10 ppm, within its 8000 reference cycles
        counts its length, and a start-up slower than its 5 ms run counts that: the figure is then a
        lower bound, said so on stderr; it can only fail the row.
    jitter_ps and its parts: the noise block below (model/noise.py)
A figure that cannot be made fails the bench (exit 1); so does a failed simulation.
"""
import concurrent.futures as cf
import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, 'model'))
import loop  # noqa: E402
import spur  # noqa: E402
from lockcheck import crossings  # noqa: E402  (bench/, the script's own folder: the benches' edge finder)

HDR = os.environ.get('SIGNOFF_HEADER')
NET = os.environ.get('SIGNOFF_NETLIST')
WORK = os.environ.get('SIGNOFF_DIR')
CORNER = os.environ.get('SIGNOFF_CORNER', 'tt')
VDD = float(os.environ.get('SIGNOFF_VDD', '1.8'))
TEMP = float(os.environ.get('SIGNOFF_TEMP', '27'))
JOBS = 2
GRID = np.round(np.arange(0.30, 1.5001, 0.01), 3)
RAMPED = tuple(range(16))               # bands ramped in full: every band [DR-10] (with four,
                                        # the tank law read bw_min 2.6 % high at ff: note
                                        # model-bw-low); all_bands() keeps the law for a subset
RAMP_T0 = 8e-9                          # the ramp's start (bench/model_vco.sp tset)
BAND_T0, BAND_DT = 8e-9, 8e-9           # bench/model_vcoband.sp: band k ends at T0 + k DT
DTC_SEQ = [0, 255, 0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 127, 96, 160, 224, 192, 48, 0]
SPUR_CHANNELS = (1751.5, 1776.0, 1795.0, 1799.9, 1800.1, 1805.0, 1812.5, 1839.1)   # MHz
LOCK_CHANNELS = (1750.0, 1795.0, 1840.0)                                          # MHz
LOCK_PHASES = (0.0, 180.0)                                                         # deg
LOGIC_CYCLES = 8000                     # the logic bench's lock-time run (bench/logic.py)
ok = True


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def fail(msg):
    global ok
    ok = False
    log('model: FAIL:', msg)


def folder(name):
    """A run folder of its own under WORK, with the includes beside the deck."""
    sub = os.path.join(WORK, name)
    os.makedirs(sub, exist_ok=True)
    for f in ('header.spice', 'cells.spice'):
        if not os.path.exists(os.path.join(sub, f)):
            os.symlink(os.path.join(WORK, f), os.path.join(sub, f))
    if not os.path.exists(os.path.join(sub, 'spice')):
        os.symlink(os.path.join(ROOT, 'spice'), os.path.join(sub, 'spice'))
    return sub


def run(deck, name, subst=(), done=None):
    """Copy bench/<deck> to WORK/<name>/<name>.sp with the substitutions, run it; its log, or None."""
    sub = folder(name)
    text = open(os.path.join(ROOT, 'bench', deck)).read()
    for a, b in subst:
        if a not in text:
            fail('%s: "%s" not in bench/%s' % (name, a, deck))
            return None
        text = text.replace(a, b)
    with open(os.path.join(sub, name + '.sp'), 'w') as fh:
        fh.write(text)
    logf = os.path.join(sub, name + '.log')
    with open(logf, 'w') as fh:
        p = subprocess.Popen(['ngspice', '-b', name + '.sp'], cwd=sub, stdout=fh, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    out = open(logf).read()
    log('model: %s: %.1f CPU-s' % (name, ru.ru_utime + ru.ru_stime))
    if rc != 0 or re.search(r'(?im)^\s*error', out) or (done and done not in out):
        fail('%s: ngspice failed (see %s/%s.log)' % (name, name, name))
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


def load(path, skip=0):
    return np.loadtxt(path, skiprows=skip, ndmin=2)


# ---- oscillator ------------------------------------------------------------------------------

def vco_ramp(band):
    name = 'vco_b%02d' % band
    if run('model_vco.sp', name, [('.param band=8', '.param band=%d' % band)], 'RAMP_DONE') is None:
        return band, None
    d = load(os.path.join(WORK, name, 'ramp.txt'))
    t, vd, vc = d[:, 0], d[:, 1], d[:, 3]
    tz = crossings(t, vd)
    tz = tz[tz > RAMP_T0]
    if len(tz) < 100:
        fail('vco band %d: no oscillation (%d crossings)' % (band, len(tz)))
        return band, None
    fc = 1.0 / np.diff(tz)
    vmid = np.interp(0.5 * (tz[1:] + tz[:-1]), t, vc)
    f = np.full(len(GRID), np.nan)
    for k, g in enumerate(GRID):
        sel = np.abs(vmid - g) <= 0.005
        if sel.any():
            f[k] = fc[sel].mean()
    good = ~np.isnan(f)
    if good.sum() < 100:
        fail('vco band %d: the ramp covers too little of 0.36-1.44 V' % band)
        return band, None
    v, fg = GRID[good], f[good]
    inside = (GRID >= v[0]) & (GRID <= v[-1])
    f = np.interp(GRID, v, fg)
    lo = (np.interp(v[0] + 0.08, v, fg) - fg[0]) / 0.08       # end slopes over 80 mV
    hi = (fg[-1] - np.interp(v[-1] - 0.08, v, fg)) / 0.08
    f = np.where(GRID < v[0], fg[0] + (GRID - v[0]) * lo, f)
    f = np.where(GRID > v[-1], fg[-1] + (GRID - v[-1]) * hi, f)
    os.remove(os.path.join(WORK, name, 'ramp.txt'))          # the waveform is not kept
    return band, f, int(inside.sum())


def vco_bands():
    if run('model_vcoband.sp', 'vco_bands', done='BANDS_DONE') is None:
        return None
    d = load(os.path.join(WORK, 'vco_bands', 'bands.txt'))
    tz = crossings(d[:, 0], d[:, 1])
    f = []
    for k in range(16):
        t1 = BAND_T0 + k * BAND_DT
        s = tz[(tz >= t1 - 2e-9) & (tz <= t1)]
        if len(s) < 5:
            fail('vco band step run: band %d has %d cycles in its window' % (k, len(s)))
            return None
        f.append((len(s) - 1) / (s[-1] - s[0]))
    os.remove(os.path.join(WORK, 'vco_bands', 'bands.txt'))
    return f


def all_bands(ramps, f09):
    """Every band's curve from the ramped bands and the band-step run (the tank law)."""
    i09 = int(np.argmin(np.abs(GRID - 0.9)))
    u = {b: 1.0 / np.asarray(ramps[b]) ** 2 for b in RAMPED}
    us = 1.0 / np.asarray(f09) ** 2
    out = []
    for b in range(16):
        if b in RAMPED:
            out.append(list(map(float, ramps[b])))
            continue
        a = max(x for x in RAMPED if x < b)
        c = min(x for x in RAMPED if x > b)
        w = (us[b] - us[a]) / (us[c] - us[a])
        level = (1 - w) * (u[a][i09] + us[b] - us[a]) + w * (u[c][i09] + us[b] - us[c])
        ub = level + (1 - w) * (u[a] - u[a][i09]) + w * (u[c] - u[c][i09])
        out.append(list(map(float, 1.0 / np.sqrt(ub))))
    return out


# ---- DTC, start-up, divider, sign flop ----------------------------------------------------------

def dtc_run():
    """The DTC deck: it finds the logic's range trim itself (see bench/model_dtc.sp), then sweeps."""
    out = run('model_dtc.sp', 'dtc', done='DTC_DONE')
    if out is None:
        return None
    rt = grab(out, 'DTC_RTRIM', 2)
    if rt is None:
        fail('dtc: DTC_RTRIM line missing')
        return None
    d = []
    for k in range(1, len(DTC_SEQ) + 1):
        m = re.search(r'^d%d\s*=\s*([-+0-9.eE]+)' % k, out, re.M)
        if not m:
            fail('dtc: measure d%d missing' % k)
            return None
        d.append(float(m.group(1)))
    rtrim = int(rt[0])
    if rtrim != 4:
        log('model: DTC full scale %.1f ps at rtrim 4 is short of 571.4 ps: rtrim %d' % (rt[1] * 1e12, rtrim))
    return dtc_fit(np.array(d), rtrim)


def dtc_fit(delays, rtrim):
    """Offset + bit weights + a cubic of the code, least squares over the measured codes; LSB and
    offset from the least-squares line over all 256 codes, INL the rest."""
    def rows(cs):
        cs = np.asarray(cs)
        x = cs / 255.0
        return np.column_stack([np.ones(len(cs))] + [(cs >> b) & 1 for b in range(8)] + [x ** 2, x ** 3])
    a = rows(DTC_SEQ)
    coef, *_ = np.linalg.lstsq(a, delays, rcond=None)
    resid = delays - a @ coef
    allc = np.arange(256)
    td = rows(allc) @ coef
    slope, icpt = np.polyfit(allc, td, 1)
    # LSB change a range-trim step from that trim: 1/(mirror units, 126 - 8 rtrim, xschem/dtc.sch)
    return dict(rtrim=rtrim, lsb_s=float(slope), offset_s=float(icpt), rtrim_unit=8.0 / (118 - 8 * rtrim),
                inl_s=[float(x) for x in td - (icpt + slope * allc)],
                fullscale_s=float(td[255] - td[0]), fit_rms_s=float(np.sqrt(np.mean(resid ** 2))),
                codes_meas=DTC_SEQ, delay_meas_s=[float(x) for x in delays])


def start_run():
    out = run('model_start.sp', 'start', done='START_DONE')
    dc = grab(out, 'IBF', 2)
    if out is None or dc is None:
        fail('start: IBF line missing')
        return None
    d = load(os.path.join(WORK, 'start', 'start.txt'))
    t, irep, ib = d[:, 0], d[:, 1], d[:, 2]
    t_en = 10e-9

    def settle(y, final, tol):
        """Time from enable until y stays within tol of final; the run's length, flagged, when
        it never does (a lower bound)."""
        bad = np.nonzero(np.abs(y - final) > tol * abs(final))[0]
        if len(bad) and bad[-1] + 1 >= len(t):
            return t[-1] - t_en, True
        return (t[bad[-1] + 1] if len(bad) else t[0]) - t_en, False
    (sb, bb), (sd, bd) = settle(ib, dc[1], 0.05), settle(irep, dc[0], 0.01)
    if bb or bd:
        log('model: start: %s not settled within the 5 ms run: its length counts, a lower bound' % (
            'the bias' if bb else "the DTC's ramp current"))
    return dict(start_s=float(sb)), float(sd), bb or bd, out


def div_run():
    if run('model_div.sp', 'divchain', done='DIV_DONE') is None:
        return None
    d = load(os.path.join(WORK, 'divchain', 'divchain.txt'), skip=1)
    t, vck, vdiv = d[:, 0], d[:, 1], d[:, 2]
    r, f = crossings(t, vdiv, VDD / 2), crossings(t, vdiv, VDD / 2, rising=False)
    tz = crossings(t, vck)
    if len(r) < 2 or not (f > r[-1]).any():
        fail('divchain: %d rising edges of div, none falling after the last' % len(r))
        return None
    fall = f[f > r[-1]][0]
    return dict(delay_s=float(r[-1] - tz[tz < r[-1]][-1]), high_s=float(fall - r[-1]))


def saff_run():
    if run('model_saff.sp', 'saff', done='SAFF_DONE') is None:
        return None
    d = load(os.path.join(WORK, 'saff', 'saff.txt'))
    t = d[:, 0]
    dts = 16e-12 - 1e-12 * np.arange(33)
    flips, tck = [], None
    for col in (2, 3):
        s = np.array([d[np.searchsorted(t, 1e-9 + k * 4e-9 + 1.9e-9), col] for k in range(33)])
        hi, lo = s > 0.8 * VDD, s < 0.2 * VDD
        if not (hi | lo).all() or not hi[0] or not lo[-1] or (np.diff(hi.astype(int)) > 0).any():
            fail('saff: sign %s not one clean 1-to-0 flip over +16..-16 ps' % ('trim4' if col == 2 else 'trim12'))
            return None
        k = int(np.argmax(lo))
        flips.append(0.5 * (dts[k - 1] + dts[k]))
        if col == 3:
            tc = 1e-9 + k * 4e-9 + 20e-12
            ts = crossings(t, d[:, 3], VDD / 2, rising=False)
            ts = ts[(ts > tc) & (ts < tc + 2e-9)]
            if not len(ts):
                fail('saff: no sign edge after the flip cycle')
                return None
            tck = float(ts[0] - tc)
    return dict(offset_s=float(np.mean(flips)), trim_step_s=float((flips[1] - flips[0]) / 8),
                clk_to_sign_s=tck)


# ---- the model's rows ---------------------------------------------------------------------------

def lock_time(blocks, params):
    """Worst lock time over the stated channels and phases (model estimate, see the header)."""
    text = open(params).read()
    for k in ('BIAS_START_S', 'DTC_READY_S'):
        text, n = re.subn(r'(localparam real %s = )[-+0-9.eE]+;' % k, r'\g<1>1.0e-9;', text)
        if n != 1:
            fail('lock: %s not in %s' % (k, params))
            return None
    p0 = os.path.join(WORK, 'tt_params_lock.sv')
    open(p0, 'w').write(text)
    wd = os.path.join(WORK, 'logic')
    worst, bound = None, False
    for ch in LOCK_CHANNELS:
        for ph in LOCK_PHASES:
            r = subprocess.run([sys.executable, os.path.join(ROOT, 'bench', 'logic.py'), '--lock-time',
                                '--params', p0, '--channel-mhz', str(ch), '--phase-deg', str(ph),
                                '--workdir', wd], capture_output=True, text=True, cwd=ROOT)
            m = re.search(r'^lock_us = ([-+0-9.eE]+)', r.stdout, re.M)
            if m and r.returncode == 0:
                t_logic = float(m.group(1)) * 1e-6
            elif re.search(r'no lock within %d reference cycles|frequency not shown within 10 ppm'
                           % LOGIC_CYCLES, r.stdout + r.stderr):
                # the model never locked in the logic bench's bounded run: the run's length is a
                # lower bound of the lock time, printed as such (it can only fail the row)
                t_logic = LOGIC_CYCLES / 120e6
                bound = True
                log('model: lock %.1f MHz %.0f deg: no lock (or not within 10 ppm) in the logic run (%d cycles); '
                    'its length counts, a lower bound' % (ch, ph, LOGIC_CYCLES))
            else:
                fail('lock: bench/logic.py --lock-time at %.1f MHz, %.0f deg: %s' % (
                    ch, ph, (r.stdout + r.stderr).strip().splitlines()[-1:] or 'no output'))
                return None
            t_start = blocks['bias']['start_s'] + blocks['dtc']['ready_s']
            tot = t_start + t_logic
            log('model: lock %.1f MHz %.0f deg: start-up %.2f us + logic %.2f us = %.2f us' % (
                ch, ph, t_start * 1e6, t_logic * 1e6, tot * 1e6))
            worst = tot if worst is None else max(worst, tot)
    return worst, bound


def main():
    if not (HDR and NET and WORK):
        log('model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run through signoff sim)')
        return 1
    os.makedirs(WORK, exist_ok=True)
    for src, dst in ((HDR, 'header.spice'), (NET, 'cells.spice')):
        dst = os.path.join(WORK, dst)
        if not (os.path.exists(dst) and os.path.samefile(src, dst)):
            shutil.copy(src, dst)
    blocks = {'corner': CORNER, 'vdd': VDD, 'temp': TEMP,
              'source': 'the model bench (bench/model.py) at corner %s' % CORNER}

    with cf.ThreadPoolExecutor(JOBS) as ex:           # the longest first
        fd = ex.submit(dtc_run)
        fv = [ex.submit(vco_ramp, b) for b in RAMPED]
        fb = ex.submit(vco_bands)
        fpd = ex.submit(run, 'model_pd.sp', 'pd', (), 'PD_DONE')
        fdv = ex.submit(div_run)
        fs = ex.submit(saff_run)
        fst = ex.submit(start_run)
        fp = ex.submit(run, 'model_cp.sp', 'cp')
        fl = ex.submit(run, 'model_lpf.sp', 'lpf')
        dtc, ramps, f09 = fd.result(), [x.result() for x in fv], fb.result()
        out_pd, dv, sf, st, out_p, out_l = (fpd.result(), fdv.result(), fs.result(), fst.result(),
                                            fp.result(), fl.result())

    # filter (its preset level, vmid, from the bias block in the start-up run)
    st_out = st[3] if st else None
    dc, ac = grab(out_l, 'LPFDC', 2), grab(out_l, 'LPFAC', 4)
    if dc is None or ac is None:
        fail('lpf: LPFDC or LPFAC missing')
        return 1
    i3, i13 = dc
    clo, chi, c3, cload = ac
    blocks['lpf'] = dict(r1=1.0 / (i13 - i3), r3=1.0 / i3, c1=clo - chi, c2=chi, c3=c3)
    vmid = grab(st_out, 'VMID', 1)
    if vmid is None:
        fail('start: VMID line missing')
        return 1
    blocks['lpf']['vmid_v'] = vmid[0]

    # pump and detector
    icp = {}
    for m in re.finditer(r'^ICP[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$', out_p or '', re.M):
        icp[int(m.group(1))] = (abs(float(m.group(2))), abs(float(m.group(3))))
    if sorted(icp) != list(range(16)) or out_pd is None:
        fail('cp: codes %s of 0-15, detector run %s' % (sorted(icp), 'failed' if out_pd is None else 'read'))
        return 1
    d = load(os.path.join(WORK, 'pd', 'pd.txt'))
    t, ipd = d[:, 0], d[:, 1]
    tref = 1 / 120e6
    if t[-1] < 12 * tref:
        fail('pd: the run stops at %.1f ns, short of 12 reference cycles' % (t[-1] * 1e9))
        return 1

    def charge(k):                                     # cycle k, boundaries mid-cycle (no edges)
        s = (t >= k * tref) & (t <= (k + 1) * tref)
        return float(np.trapezoid(ipd[s], t[s]))
    q = [np.mean([charge(k) for k in range(4 * j + 1, 4 * j + 4)]) for j in range(3)]
    pulses = []                                          # up and dn high together: the reset pulse
    for k in (5, 6, 7):                                  # the 0 ps cycles
        s = (t >= k * tref) & (t <= (k + 1) * tref)
        ts, u, n = t[s], d[s, 2], d[s, 3]
        ur, uf = crossings(ts, u, VDD / 2), crossings(ts, u, VDD / 2, rising=False)
        nr, nf = crossings(ts, n, VDD / 2), crossings(ts, n, VDD / 2, rising=False)
        if len(ur) == len(uf) == len(nr) == len(nf) == 1:
            pulses.append(min(uf[0], nf[0]) - max(ur[0], nr[0]))
    reset_s = float(np.mean(pulses)) if len(pulses) == 3 else 0.0
    if not 20e-12 < reset_s < 1e-9:
        fail('pd: detector reset pulse %.1f ps read' % (reset_s * 1e12))
        return 1
    mean = {c: 0.5 * (u + d) for c, (u, d) in icp.items()}
    by_code = [mean[c] for c in range(16)]
    qc = np.array(q)                                   # charge per cycle at -20, 0, +20 ps
    d = np.array([-20e-12, 0.0, 20e-12])
    slope, icpt = np.polyfit(d, qc, 1)                 # fb later: up longer, charge into out
    blocks['pump'] = dict(icp_by_code_a=by_code, icp_a=by_code[8], icp_code=8,
                          icp_step=float(np.mean(np.diff(by_code)) / by_code[8]),
                          up_dn_mismatch=abs(icp[8][0] - icp[8][1]) / mean[8],
                          kpd=float(slope / mean[8]), offset_s=float(-icpt / slope), reset_s=reset_s)

    # oscillator
    if any(r[1] is None for r in ramps) or f09 is None:
        return 1
    rd = {b: f for b, f, n in ramps}
    blocks['vco'] = dict(vctrl_v=GRID.tolist(), f_hz=all_bands(rd, f09), vctrl_load_f=cload,
                         ramped_bands=list(RAMPED), f09_step_hz=[float(x) for x in f09])

    # DTC, start-up, divider, sign flop
    if dtc is None or st is None or dv is None or sf is None:
        fail('a block deck gave no result (dtc %s, start %s, div %s, saff %s)' % tuple(
            'ok' if x is not None else 'missing' for x in (dtc, st, dv, sf)))
        return 1
    blocks['bias'], dtc_settle, start_bound, _ = st
    dtc['ready_s'] = max(dtc_settle - blocks['bias']['start_s'], 0.0)
    if start_bound:
        dtc['ready_lower_bound'] = True
    blocks['dtc'] = dtc
    blocks['div'] = dv
    blocks['saff'] = sf

    with open(os.path.join(WORK, 'blocks.json'), 'w') as fh:
        json.dump(blocks, fh, indent=1)
    lpf, pump = blocks['lpf'], blocks['pump']
    log('model: blocks.json written; R1 %.1f k, R3 %.1f k, C1 %.2f p, C2 %.3f p, C3 %.1f f, '
        'vctrl load %.1f f, Icp(8) %.1f uA, kpd %.3f, pump offset %.1f ps, mismatch %.2f %%' % (
            lpf['r1'] / 1e3, lpf['r3'] / 1e3, lpf['c1'] * 1e12, lpf['c2'] * 1e12, lpf['c3'] * 1e15,
            cload * 1e15, by_code[8] * 1e6, pump['kpd'], pump['offset_s'] * 1e12, pump['up_dn_mismatch'] * 100))
    log('model: DTC rtrim %d, LSB %.3f ps, full scale %.1f ps, offset %.1f ps, INL %.2f ps p-p, fit rms %.3f ps; '
        'bias start %.2f us, DTC ready %.1f us; div delay %.0f ps, high %.2f ns; saff offset %.2f ps, '
        'trim step %.2f ps, clock-to-sign %.0f ps' % (
            dtc['rtrim'], dtc['lsb_s'] * 1e12, dtc['fullscale_s'] * 1e12, dtc['offset_s'] * 1e12,
            (max(dtc['inl_s']) - min(dtc['inl_s'])) * 1e12, dtc['fit_rms_s'] * 1e12,
            blocks['bias']['start_s'] * 1e6, dtc['ready_s'] * 1e6, dv['delay_s'] * 1e12, dv['high_s'] * 1e9,
            sf['offset_s'] * 1e12, sf['trim_step_s'] * 1e12, sf['clk_to_sign_s'] * 1e12))

    # the real-number models' parameters at this corner, from this run
    params = os.path.join(WORK, 'tt_params_%s.sv' % CORNER)
    r = subprocess.run([sys.executable, os.path.join(ROOT, 'model', 'fit.py'),
                        os.path.join(WORK, 'blocks.json'), '-o', params], capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(params):
        fail('model/fit.py: %s' % (r.stdout + r.stderr).strip())
        return 1

    # bandwidth and margin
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
    # DR-1: a channel midway between two bands (at 0.9 V) locks at a vctrl inside 0.42-1.38 V in
    # either band of the pair (the logic takes the nearer; midway, either may be taken)
    mid = []
    for b in used[:-1]:
        fa, fb = (float(np.interp(0.9, *loop.band_curve(blocks, x))) for x in (b, b + 1))
        ch = (fa + fb) / 4
        for x in (b, b + 1):
            vl = loop.lock_point(blocks, x, ch)
            mid.append(vl if vl is not None else float('nan'))
    log('model: DR-1: channels midway between bands lock at vctrl %.3f-%.3f V (either band of each pair)' % (
        np.min(mid), np.max(mid)))
    print('bw_min_mhz = %.4f' % (min(r['bw'] for r in rows) / 1e6))
    print('bw_max_mhz = %.4f' % (max(r['bw'] for r in rows) / 1e6))
    print('pm_min_deg = %.2f' % min(r['pm'] for r in rows))

    # fractional spur after LMS trim
    worst = None
    for ch in SPUR_CHANNELS:
        try:
            lvl, fo, g = spur.spur(blocks, ch * 1e6)
        except ValueError as e:
            fail('spur at %.1f MHz: %s' % (ch, e))
            continue
        log('model: spur %.1f MHz: %.1f dBc at %.1f kHz offset (gain word %s)' % (ch, lvl, fo / 1e3, g))
        worst = lvl if worst is None else max(worst, lvl)
    if worst is None:
        fail('frac_spur_dbc: no channel gave a figure')
    else:
        print('frac_spur_dbc = %.2f' % worst)

    # lock time
    lk = lock_time(blocks, params)
    if lk is not None:
        if lk[1] or start_bound:
            log('model: lock_us below is a lower bound: the model did not lock within the logic run, '
                'or the start-up did not settle within its 5 ms')
        print('lock_us = %.3f' % (lk[0] * 1e6))

    # noise budget (model/noise.py): jitter_ps, the worst of its stated channels,
    # and each source's share; a model estimate from decks run here (bench/model_*noise.sp, isf)
    import noise  # noqa: E402
    blocks['noise'] = noise.measure(blocks, WORK, ROOT, log)
    nb = noise.budget(blocks, blocks['noise'], WORK, log) if blocks['noise'] else None
    if nb is None:
        fail('jitter_ps not computed: a noise measurement failed')
    for k, v in (nb['figures'].items() if nb else ()):
        print('%s = %.4f' % (k, v))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
