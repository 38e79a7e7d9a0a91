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
    bench/model_dtc.sp      the DTC's full scale (codes 0 and 255) at every range trim, then its delay
                            at 19 codes, fed by the bias block [DR-13], at the range trim the
                            logic's rule picks from that table (the lowest whose word at 1750 MHz,
                            16 T_LO / LSB, is at most 3968: rtl/lms.sv) [DR-12]
    bench/model_start.sp    bias start and the DTC's bias settling from enable
    bench/model_tail.sp     the two start-up timers pll_top's ready ANDs (the oscillator tail's
                            bypass on the core as simulated, its current within 0.1 %; the DTC's
                            bypass), from enable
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
    vco.vctrl_v, vco.f_hz[16], vco.vctrl_load_f, vco.ramped_bands, vco.f09_step_hz,
        vco.tail_ready_s (after the bias start: the later of the tail's bypass opening and its
        current within 0.1 % for good), vco.tail_bypass_s, vco.tail_settle_s (each from enable)
    pump.icp_by_code_a, icp_a, icp_code, icp_step, up_dn_mismatch, kpd, offset_s, reset_s
    lpf.r1, r3, c1, c2, c3, vmid_v (the bias block's vmid, from the start-up deck's operating point)
    dtc.rtrim, lsb_s, offset_s, inl_s[256], fullscale_s, fit_rms_s, codes_meas, delay_meas_s,
        fullscale_rt_s[8], delay0_rt_s[8] (codes 0 to 255 and code 0's delay at range trims 0-7),
        ready_s (after the bias start, as model/rn/bias_rn.sv counts it: the later of the DTC's
        ramp current, seen by a replica of its mirror leg, within 1 % of its settled value and its
        start-up bypass opening), bypass_s (from enable)
    bias.start_s (ib0 within 5 % of its settled value from enable)
    div.delay_s, div.high_s
    saff.offset_s, trim_step_s, clk_to_sign_s
and model/fit.py writes tt_params_<corner>.sv from it into SIGNOFF_DIR.

Figures to stdout as `name = number`, each an estimate of the model:
    bw_min_mhz, bw_max_mhz, pm_min_deg: every usable band (model/loop.py usable_bands) and every
        20 mV of vctrl in 0.42-1.38 V whose frequency lies in the channel range, each at the pump
        trim the sequencer sets from the band's gain [DR-14]
    frac_spur_dbc: the worst of SPUR_CHANNELS (model/spur.py: the DTC's INL from this run, the
        gain word and range trim the logic leaves, the shaped truncation, the pump's charge, the
        loop's transfer). The word: the logic bench's run mode (bench/logic.py --lock-time) on
        each channel with this run's parameter file, from the IP's reset values with only the
        channel written, SPUR_CYCLES reference cycles (long enough for the learnt bit); at its
        end gain_word and rtrim. The logic predicts the other trims' words by its law (41 - 4 r),
        not the measured table, so runs may end on range trims other than the DTC deck's, and on
        several: the deck sweeps again at each trim some run ends on (at most the 8, in parallel),
        parameters are fitted at each (its INL and least-squares LSB, tt_params_<corner>_rt<k>.sv
        with blocks_rt<k>.json, a build folder logic_rt<k> each) and the runs that ended there are
        made again on them, up to SPUR_ROUNDS rounds (a channel whose run ends on a trim it was
        already run at keeps its last run: a cycle); each run's spur comes from the DTC swept at
        the trim it ends on (one that still ends on a trim other than its parameters' after the
        rounds too, said so on stderr). The trim most runs end on (the deck's own on a tie with
        it, else the lowest) then carries the rest of the run: its sweep in blocks.json and the
        noise budget, its parameter file in the lock runs (with every run on one trim, the former
        single re-sweep). A run that ends with learnt 0 gets the spur of the word it leaves (the
        word the IP runs with), counted in the figure and in
    spur_runs_unlearnt: the spur runs that end with learnt 0 after SPUR_CYCLES (each on stderr);
        a circuit that moves the loop shows in the rows, not as a bench that stops.
        Each channel's word, its least-squares word and its spur go to stderr.
    lock_us: the worst of the between-bands channels (LOCK_GAPS of the way between the bands of
        LOCK_PAIRS pairs, from this run's parameter file as bench/logic.py's channel_of places a
        band_pair / gap_frac case) x LOCK_PHASES: the logic bench's run mode from reset release
        to the later of the LO staying within 10 ppm and the lock flag, with this run's parameter
        file: the bias, DTC and tail start (the models' times; the logic waits for ready), the
        start-up calibration, the band search and its pair steps, the pump trim and the settling,
        each counted once, inside the run. A run that does not lock, or does not show 10 ppm,
        within its LOGIC_CYCLES reference cycles counts its length: the figure is then a lower
        bound, said so on stderr; it can only fail the row.
    learnt_us: the worst, over the same runs, of the time from reset release to the learnt bit
        (the gain word learnt); a run that never raises it counts its length (a lower bound).
    assert_fires: the model assertions' firings over every logic run above (each name and count
        to stderr). Each of those runs is a normal channel with no fault input, clean but for the
        acquisition from preset, which swings vctrl out of the oscillator's fitted 0.30-1.50 V
        while lock is 0, and the DTC's code reset in PRESET (ACQ_ASSERTS, as the logic bench names
        them: counted, printed; the note "model: the acquisition from preset leaves the fitted
        vctrl range"); any other firing, vco.vctrl_range in lock among them, fails the bench.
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
LOCK_PAIRS = 3                          # band pairs for lock_us: the lowest, middle and highest
                                        # pair whose gap channels lie in the channel range
LOCK_GAPS = (0.12, 0.5, 0.88, 'near b', 'near b+1')   # the target's place between the pair's bands
                                        # at 0.9 V: a fraction of the gap, or as near a band as keeps
                                        # the nearer decidable (bench/logic.py channel_of's 'near'),
                                        # where the search's early decisions step the pair
ACQ_ASSERTS = ('acquisition.vco.vctrl_range', 'preset.dtc.code_stable')
                                        # the firings the logic bench counts apart (its TRANSIENT_FIRINGS:
                                        # vctrl out of the fitted range while the loop pulls in, lock 0;
                                        # the DTC's code reset in PRESET); note "model: the acquisition
                                        # from preset leaves the fitted vctrl range"
LOCK_PHASES = (0.0, 90.0, 180.0, 270.0)                                            # deg
LOGIC_CYCLES = 20000                    # the logic bench's run for lock_us and learnt_us (167 us: the
                                        # word is learnt 50-122 us from reset at tt and ss)
SPUR_CYCLES = 24000                     # its run for the word the logic leaves (frac_spur_dbc; 200 us:
                                        # near-integer channels learn last, past 133 us at ss)
SPUR_ROUNDS = 2                         # rounds of spur runs made again at the trims they end on
F_CH_MHZ = (1750.0, 1840.0)             # the channel range (LO)
DTC_FS_MIN = 16 * 571.43e-12 * 255 / 3968   # the range-trim rule's full scale: word at 1750 <= 3968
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

def dtc_run(force=None):
    """The DTC deck: full scale at every range trim, the logic's trim from that table (see
    bench/model_dtc.sp), then the sweep at that trim, or at trim `force`."""
    if force is None:
        out = run('model_dtc.sp', 'dtc', done='DTC_DONE')
    else:
        out = run('model_dtc.sp', 'dtc_rt%d' % force, [('.csparam rtforce=-1', '.csparam rtforce=%d' % force)],
                  'DTC_DONE')
    if out is None:
        return None
    rt = grab(out, 'DTC_RTRIM', 2)
    if rt is None:
        fail('dtc: DTC_RTRIM line missing')
        return None
    d0, fs = [], []
    for k in range(8):
        v = grab(out, 'DTC_FS %d' % k, 2)
        if v is None or not 0 < v[0] < v[1]:
            fail('dtc: full scale at range trim %d not read (%s)' % (k, v))
            return None
        d0.append(v[0])
        fs.append(v[1] - v[0])
    if any(b <= a for a, b in zip(fs, fs[1:])):
        fail('dtc: full scale not rising with the range trim: %s ps' % ', '.join('%.1f' % (x * 1e12) for x in fs))
        return None
    want = next((k for k in range(8) if fs[k] >= DTC_FS_MIN), 7)
    if int(rt[0]) != (want if force is None else force):
        fail('dtc: the deck swept at range trim %d, not %d' % (int(rt[0]), want if force is None else force))
        return None
    log('model: DTC full scale at range trims 0-7: %s ps; the rule (word at 1750 MHz <= 3968, full scale '
        '>= %.1f ps) picks %d' % (', '.join('%.1f' % (x * 1e12) for x in fs), DTC_FS_MIN * 1e12, want))
    d = []
    for k in range(1, len(DTC_SEQ) + 1):
        m = re.search(r'^d%d\s*=\s*([-+0-9.eE]+)' % k, out, re.M)
        if not m:
            fail('dtc: measure d%d missing' % k)
            return None
        d.append(float(m.group(1)))
    r = dtc_fit(np.array(d), int(rt[0]))
    r.update(fullscale_rt_s=fs, delay0_rt_s=d0)
    return r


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
    return dict(rtrim=rtrim, lsb_s=float(slope), offset_s=float(icpt),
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
        log('model: start: %s not settled within the 100 us run: its length counts, a lower bound' % (
            'the bias' if bb else "the DTC's ramp current"))
    return dict(start_s=float(sb)), float(sd), bb or bd, out


def tail_run():
    """The start-up timers from enable (bench/model_tail.sp): (tail bypass, tail within 0.1 % for
    good, DTC bypass), s from enable, or None."""
    out = run('model_tail.sp', 'tail', done='TAIL_DONE')
    op = grab(out, 'TAIL_OP', 1)
    if out is None or op is None or op[0] <= 0:
        fail('tail: TAIL_OP line missing or not positive')
        return None
    d = load(os.path.join(WORK, 'tail', 'tail.txt'))
    os.remove(os.path.join(WORK, 'tail', 'tail.txt'))        # the waveform is not kept
    t, it, byp, dbyp = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    t_en = 10e-9
    bad = np.nonzero(np.abs(it / op[0] - 1) > 1e-3)[0]
    if len(bad) and bad[-1] + 1 >= len(t):
        fail('tail: the tail current not within 0.1 % of its operating point by the run\'s end (%.1f us)' % (t[-1] * 1e6))
        return None
    settle = (t[bad[-1] + 1] if len(bad) else t[0]) - t_en
    opens = []
    for name, y in (('the tail', byp), ('the DTC', dbyp)):
        k = np.nonzero((y[:-1] >= VDD / 2) & (y[1:] < VDD / 2))[0]
        if len(k) != 1 or (y[k[0] + 1:] >= VDD / 2).any():
            fail('tail: %s bypass switched %d times (once expected)' % (name, len(k)))
            return None
        i = k[0]                                       # through vdd/2, linear between the points
        opens.append(t[i] + (t[i + 1] - t[i]) * (y[i] - VDD / 2) / (y[i] - y[i + 1]) - t_en)
    return opens[0], float(settle), opens[1]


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

ASSERTS = {}                            # model assertion firings over the bench's logic runs
BLOCKS = {}                             # this run's blocks.json


def logic_run(params, ch, ph, cycles, what, wd=None):
    """One run of the logic bench's run mode (bench/logic.py --lock-time) from the IP's reset
    values with only the channel written; its printed figures, or None (the bench fails). wd: the
    logic's build folder for this parameter file (WORK/logic by default; one a file, so that no
    run builds the binary again for another file)."""
    wd = wd or os.path.join(WORK, 'logic')
    r = subprocess.run([sys.executable, os.path.join(ROOT, 'bench', 'logic.py'), '--lock-time',
                        '--params', params, '--channel-mhz', repr(ch), '--phase-deg', str(ph),
                        '--workdir', wd, '--cycles', str(cycles)], capture_output=True, text=True, cwd=ROOT)
    fig = {k: float(v) for k, v in re.findall(r'^([\w.]+) = ([-+0-9.eE]+)\s*$', r.stdout, re.M)}
    need = ('locked', 'freq10_us', 'flag_us', 'gain_word', 'rtrim', 'learnt', 'learnt_us', 'pair_steps',
            'assert_fires')
    if r.returncode != 0 or any(k not in fig for k in need):
        fail('%s: bench/logic.py --lock-time at %.3f MHz, %.0f deg: %s' % (
            what, ch, ph, ((r.stdout + r.stderr).strip().splitlines() or ['no output'])[-1]))
        return None
    names = {k[len('assert_'):]: int(v) for k, v in fig.items() if k.startswith('assert_') and k != 'assert_fires'}
    if sum(names.values()) != int(fig['assert_fires']):
        fail('%s: assert_fires %d against %d by name' % (what, fig['assert_fires'], sum(names.values())))
        return None
    for k, n in names.items():
        ASSERTS[k] = ASSERTS.get(k, 0) + n
        # every run the bench makes is a normal channel with no fault input: clean but for the
        # acquisition's swing out of the fitted vctrl range (ACQ_ASSERTS, counted and printed)
        if k not in ACQ_ASSERTS:
            fail('%s %.3f MHz %.0f deg: model assertion %s fired %d times in a run that should be clean' % (
                what, ch, ph, k, n))
    return fig


def lock_channels(blocks, params):
    """The between-bands channels: LOCK_GAPS between the bands of LOCK_PAIRS pairs at 0.9 V,
    placed as bench/logic.py's channel_of places a band_pair case (gap_frac or near)."""
    import logic                                    # bench/logic.py (the script's own folder)

    def case(b, g):
        if isinstance(g, str):
            return {'band_pair': b, 'near': b + (1 if g.endswith('+1') else 0)}
        return {'band_pair': b, 'gap_frac': g}
    used = loop.usable_bands(blocks)
    pairs = [b for b in used if b + 1 in used and all(
        F_CH_MHZ[0] <= logic.channel_of(case(b, g), params) <= F_CH_MHZ[1] for g in LOCK_GAPS)]
    if len(pairs) < LOCK_PAIRS:
        fail('lock: %d band pairs with their gap channels in the range, %d wanted' % (len(pairs), LOCK_PAIRS))
        return []
    pick = sorted({pairs[0], pairs[len(pairs) // 2], pairs[-1]})
    return [(b, g, logic.channel_of(case(b, g), params)) for b in pick for g in LOCK_GAPS]


def lock_time(blocks, params, wd=None):
    """Worst lock_us and learnt_us over the between-bands channels and the start phases (model
    estimates, see the header); (lock_s, learnt_s, lower_bound) or None."""
    chans = lock_channels(blocks, params)
    if not chans:
        return None
    worst, worst_l, bound, steps = 0.0, 0.0, False, 0
    for b, g, ch in chans:
        for ph in LOCK_PHASES:
            r = logic_run(params, ch, ph, LOGIC_CYCLES, 'lock', wd)
            if r is None:
                return None
            if r['locked'] == 1 and 'lock_us' in r:
                t = r['lock_us'] * 1e-6
            else:
                # no lock (or not within 10 ppm) in the bounded run: its length counts, a lower bound
                t, bound = LOGIC_CYCLES / 120e6, True
                log('model: lock %.3f MHz %.0f deg: locked %d, 10 ppm %s within %d cycles: its length counts, '
                    'a lower bound' % (ch, ph, r['locked'], 'not shown' if r['freq10_us'] < 0 else 'shown',
                                      LOGIC_CYCLES))
            tl = r['learnt_us'] * 1e-6 if r['learnt'] == 1 and r['learnt_us'] >= 0 else LOGIC_CYCLES / 120e6
            if tl == LOGIC_CYCLES / 120e6:
                bound = True
            steps += r['pair_steps'] > 0
            log('model: lock pair %d gap %s (%.3f MHz) %3.0f deg: lock %.2f us, learnt %s, pair steps %d, band %d' % (
                b, g, ch, ph, t * 1e6, ('%.2f us' % (tl * 1e6)) if r['learnt'] == 1 else 'never', r['pair_steps'],
                r['band']))
            worst, worst_l = max(worst, t), max(worst_l, tl)
    log('model: lock: %d of %d runs took a pair step' % (steps, len(chans) * len(LOCK_PHASES)))
    return worst, worst_l, bound


def with_start(dtc):
    """A DTC sweep with the start-up figures of this run's DTC deck (ready_s, bypass_s) taken in."""
    keep = {k: BLOCKS['dtc'][k] for k in ('ready_s', 'bypass_s', 'ready_lower_bound') if k in BLOCKS['dtc']}
    return dict(dtc, **keep)


def fit_params(params, dtc=None, blocks_name='blocks.json'):
    """blocks.json (with the DTC's sweep `dtc` taken in, when given) and the parameter file. With
    another blocks_name the blocks file and parameters are written for that sweep alone and this
    run's blocks (BLOCKS, blocks.json) stay as they are."""
    blocks = BLOCKS
    if dtc is not None:
        if blocks_name == 'blocks.json':
            BLOCKS['dtc'] = with_start(dtc)
        else:
            blocks = dict(BLOCKS, dtc=with_start(dtc))
    with open(os.path.join(WORK, blocks_name), 'w') as fh:
        json.dump(blocks, fh, indent=1)
    r = subprocess.run([sys.executable, os.path.join(ROOT, 'model', 'fit.py'),
                        os.path.join(WORK, blocks_name), '-o', params], capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(params):
        fail('model/fit.py: %s' % (r.stdout + r.stderr).strip())
        return False
    return True


def main():
    if not (HDR and NET and WORK):
        log('model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run through signoff sim)')
        return 1
    os.makedirs(WORK, exist_ok=True)
    for src, dst in ((HDR, 'header.spice'), (NET, 'cells.spice')):
        dst = os.path.join(WORK, dst)
        if not (os.path.exists(dst) and os.path.samefile(src, dst)):
            shutil.copy(src, dst)
    blocks = BLOCKS
    blocks.update(corner=CORNER, vdd=VDD, temp=TEMP, source='the model bench (bench/model.py) at corner %s' % CORNER)

    with cf.ThreadPoolExecutor(JOBS) as ex:           # the longest first
        fd = ex.submit(dtc_run)
        fv = [ex.submit(vco_ramp, b) for b in RAMPED]
        fb = ex.submit(vco_bands)
        fpd = ex.submit(run, 'model_pd.sp', 'pd', (), 'PD_DONE')
        fdv = ex.submit(div_run)
        fs = ex.submit(saff_run)
        fst = ex.submit(start_run)
        ftl = ex.submit(tail_run)
        fp = ex.submit(run, 'model_cp.sp', 'cp')
        fl = ex.submit(run, 'model_lpf.sp', 'lpf')
        dtc, ramps, f09 = fd.result(), [x.result() for x in fv], fb.result()
        out_pd, dv, sf, st, out_p, out_l, tl = (fpd.result(), fdv.result(), fs.result(), fst.result(),
                                                fp.result(), fl.result(), ftl.result())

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
    if dtc is None or st is None or dv is None or sf is None or tl is None:
        fail('a block deck gave no result (dtc %s, start %s, div %s, saff %s, tail %s)' % tuple(
            'ok' if x is not None else 'missing' for x in (dtc, st, dv, sf, tl)))
        return 1
    blocks['bias'], dtc_settle, start_bound, _ = st
    tail_byp, tail_settle, dtc_byp = tl
    sb = blocks['bias']['start_s']
    # ready = bias start + max(DTC ready, tail ready), as model/rn/bias_rn.sv counts them: each
    # the later of its start-up timer (the bypass opening, what pll_top's ready ANDs) and its
    # current settled
    dtc['ready_s'] = max(dtc_settle, dtc_byp) - sb
    dtc['bypass_s'] = dtc_byp
    blocks['vco'].update(tail_ready_s=max(tail_byp, tail_settle) - sb, tail_bypass_s=tail_byp,
                         tail_settle_s=tail_settle)
    if min(dtc['ready_s'], blocks['vco']['tail_ready_s']) <= 0:
        fail('start: a start-up timer opens before the bias has started (DTC %.2f us, tail %.2f us after it)' % (
            dtc['ready_s'] * 1e6, blocks['vco']['tail_ready_s'] * 1e6))
        return 1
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
        'div delay %.0f ps, high %.2f ns; saff offset %.2f ps, trim step %.2f ps, clock-to-sign %.0f ps' % (
            dtc['rtrim'], dtc['lsb_s'] * 1e12, dtc['fullscale_s'] * 1e12, dtc['offset_s'] * 1e12,
            (max(dtc['inl_s']) - min(dtc['inl_s'])) * 1e12, dtc['fit_rms_s'] * 1e12,
            dv['delay_s'] * 1e12, dv['high_s'] * 1e9,
            sf['offset_s'] * 1e12, sf['trim_step_s'] * 1e12, sf['clk_to_sign_s'] * 1e12))
    log('model: start-up from enable: bias %.2f us; DTC ramp current within 1 %% %.2f us, its bypass open %.2f us; '
        'tail bypass open %.2f us, tail within 0.1 %% %.2f us; ready (bias + max of DTC %.2f and tail %.2f us) '
        'at %.2f us' % (sb * 1e6, dtc_settle * 1e6, dtc_byp * 1e6, tail_byp * 1e6, tail_settle * 1e6,
                        dtc['ready_s'] * 1e6, blocks['vco']['tail_ready_s'] * 1e6,
                        (sb + max(dtc['ready_s'], blocks['vco']['tail_ready_s'])) * 1e6))

    # the real-number models' parameters at this corner, from this run
    params = os.path.join(WORK, 'tt_params_%s.sv' % CORNER)
    if not fit_params(params):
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

    # fractional spur on the word and range trim the logic leaves, from reset
    worst, spur_ok = None, True
    lk_params, lk_wd = params, None
    rt0 = blocks['dtc']['rtrim']
    sweeps = {rt0: blocks['dtc']}       # the DTC swept at each range trim a run ends on (this run's own first)
    fitted = {rt0: (params, os.path.join(WORK, 'logic'))}   # a parameter file fitted at that trim, its build folder
    runs = {ch: (rt0, logic_run(params, ch, 0.0, SPUR_CYCLES, 'spur')) for ch in SPUR_CHANNELS}
    tried = {ch: {rt0} for ch in SPUR_CHANNELS}      # the trims each channel's runs were fitted at
    for rnd in range(SPUR_ROUNDS):
        # the logic predicts the other trims' words by its law (41 - 4 r), not the measured table, and
        # may end on another trim than the rule's, channel by channel: the DTC swept again at each
        # trim a run ends on, parameters fitted at it (its INL and least-squares LSB) and the runs
        # that ended there made again on them. A run ending on a trim its channel was already run
        # at goes round a cycle (the runs are deterministic): its last run stands
        again = {ch: int(r['rtrim']) for ch, (k, r) in runs.items()
                 if r is not None and int(r['rtrim']) != k and int(r['rtrim']) not in tried[ch]}
        cyc = sorted(ch for ch, (k, r) in runs.items() if r is not None and int(r['rtrim']) != k and ch not in again)
        if cyc:
            log('model: spur runs at %s MHz end on a trim their channel was already run at: the last run stands' % (
                ', '.join('%.1f' % ch for ch in cyc)))
        if not again:
            break
        new = sorted(set(again.values()) - set(sweeps))
        log('model: the logic ends on range trim %s (%s), the runs were made on parameters fitted at %s; '
            'the DTC swept at %s, the parameters fitted there, those runs made again' % (
                ', '.join(map(str, sorted(set(again.values())))), ', '.join(
                    '%.1f MHz at %d' % (ch, t) for ch, t in sorted(again.items())),
                ', '.join(map(str, sorted({runs[ch][0] for ch in again}))), ', '.join(map(str, new)) or 'no new trim'))
        with cf.ThreadPoolExecutor(JOBS) as ex:
            got = dict(zip(new, ex.map(lambda k: dtc_run(force=k), new)))
        for k in new:
            if got[k] is None:
                return 1
            sweeps[k] = got[k]
            pk = os.path.join(WORK, 'tt_params_%s_rt%d.sv' % (CORNER, k))
            if not fit_params(pk, got[k], 'blocks_rt%d.json' % k):
                return 1
            fitted[k] = (pk, os.path.join(WORK, 'logic_rt%d' % k))
            log('model: DTC at rtrim %d: LSB %.3f ps, full scale %.1f ps, INL %.2f ps p-p' % (
                k, got[k]['lsb_s'] * 1e12, got[k]['fullscale_s'] * 1e12,
                (max(got[k]['inl_s']) - min(got[k]['inl_s'])) * 1e12))
        for ch, t in sorted(again.items()):
            tried[ch].add(t)
            runs[ch] = (t, logic_run(fitted[t][0], ch, 0.0, SPUR_CYCLES, 'spur', fitted[t][1]))
    # a run still ending on a trim other than its parameters' after the bounded rounds: its spur
    # from the DTC swept at the trim it ends on all the same (swept here if not yet; at most the 8)
    late = sorted({int(r['rtrim']) for k, r in runs.values() if r is not None} - set(sweeps))
    if late:
        with cf.ThreadPoolExecutor(JOBS) as ex:
            got = dict(zip(late, ex.map(lambda k: dtc_run(force=k), late)))
        for k in late:
            if got[k] is None:
                return 1
            sweeps[k] = got[k]
    # the trim most runs end on (the rule's, on a tie with it; else the lowest) carries the rest of
    # this run: its sweep in blocks.json and the noise budget, its parameter file in the lock runs
    ends = [int(r['rtrim']) for k, r in runs.values() if r is not None]
    if ends:
        top = max(ends.count(t) for t in set(ends))
        main_t = rt0 if ends.count(rt0) == top else min(t for t in set(ends) if ends.count(t) == top)
        if main_t != rt0:
            BLOCKS['dtc'] = with_start(sweeps[main_t])
            with open(os.path.join(WORK, 'blocks.json'), 'w') as fh:
                json.dump(BLOCKS, fh, indent=1)
            if main_t in fitted:
                lk_params, lk_wd = fitted[main_t]
            else:
                lk_params = os.path.join(WORK, 'tt_params_%s_rt%d.sv' % (CORNER, main_t))
                if not fit_params(lk_params, sweeps[main_t], 'blocks_rt%d.json' % main_t):
                    return 1
                lk_wd = os.path.join(WORK, 'logic_rt%d' % main_t)
            log('model: the DTC at range trim %d (where %d of %d spur runs end) in this run\'s blocks from here on; '
                'the lock runs on parameters fitted there' % (main_t, top, len(ends)))
    log('model: spur runs end on range trims %s' % ', '.join(
        '%d (%d)' % (t, ends.count(t)) for t in sorted(set(ends))))
    unlearnt = 0
    for ch in SPUR_CHANNELS:
        k, r = runs[ch]
        if r is None:
            spur_ok = False
            continue
        g, rt = int(r['gain_word']), int(r['rtrim'])
        if r['learnt'] != 1:
            # the word the IP runs with is still the one it leaves: its spur is made, counted with
            # the figure, and the run is counted apart (spur_runs_unlearnt); the bench goes on
            unlearnt += 1
            log('model: spur at %.1f MHz: the logic ends with learnt 0 after %d cycles (word %d, rtrim %d): '
                'the spur of the word it leaves, counted in spur_runs_unlearnt' % (ch, SPUR_CYCLES, g, rt))
        if rt != k:
            log('model: spur at %.1f MHz: the run ends at range trim %d on parameters fitted at %d (runs at %s); '
                'its spur from the DTC swept at %d' % (ch, rt, k, ', '.join(map(str, sorted(tried[ch]))), rt))
        try:
            lvl, fo, gw = spur.spur(dict(blocks, dtc=sweeps[rt]), ch * 1e6, word=g)
        except ValueError as e:
            fail('spur at %.1f MHz: %s' % (ch, e))
            spur_ok = False
            continue
        log('model: spur %.1f MHz: %.1f dBc at %.1f kHz offset (the logic\'s word %d, rtrim %d, learnt %s; '
            'least-squares word %.1f; worst at word %s)' % (
                ch, lvl, fo / 1e3, g, rt, ('at %.2f us' % r['learnt_us']) if r['learnt'] == 1 else 'never',
                spur.ls_gain(sweeps[rt], 1e-6 / ch), gw))
        worst = lvl if worst is None else max(worst, lvl)
    if worst is None:
        fail('frac_spur_dbc: no channel gave a figure')
    elif spur_ok:
        print('frac_spur_dbc = %.2f' % worst)
        print('spur_runs_unlearnt = %d' % unlearnt)
    else:
        log('model: frac_spur_dbc not printed: a channel failed above')

    # lock time and the learnt bit from reset
    lk = lock_time(blocks, lk_params, lk_wd)
    if lk is not None:
        if lk[2]:
            log('model: lock_us or learnt_us below is a lower bound: a logic run did not lock (or learn) '
                'within its %d cycles' % LOGIC_CYCLES)
        print('lock_us = %.3f' % (lk[0] * 1e6))
        print('learnt_us = %.3f' % (lk[1] * 1e6))
    log('model: model assertions over the logic runs: %s' % (
        ', '.join('%s %d' % kv for kv in sorted(ASSERTS.items())) or 'none'))
    print('assert_fires = %d' % sum(ASSERTS.values()))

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
