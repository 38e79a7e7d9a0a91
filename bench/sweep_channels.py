#!/usr/bin/env python3
"""sweep-channels: the model's rows on every channel of a raster at one corner (not in CI).

    python3 bench/sweep_channels.py --corner C [--jobs J] [--phases 0,90,180,270] [--out DIR]
                                    [--csv FILE]          (make sweep-channels CORNERS="tt ss ff")

1. The blocks, once a corner, as the model bench measures them: the model bench itself, run by
   signoff's simulation of one bench (`signoff sim signoff/tanktune.toml model --corner C -j 1
   --out DIR/C/model`). Its run folder holds what this sweep reads: blocks.json (after the DTC's
   second sweep at the logic's range trim, when the bench made one), the parameter file it fitted
   (tt_params_C.sv) and noise.json (its noise decks' measurements). Its own rows are printed too.
2. Every channel of the raster below, in J worker processes, each with its own run folder (its
   own Verilator build of the logic bench): for each start phase, the model bench's own
   logic_run (bench/model.py: bench/logic.py --lock-time from the IP's reset values with only the
   channel written) for SPUR_CYCLES reference cycles, from which
     lock_us     the later of the 10 ppm settling and the lock flag, as model.lock_time takes it
                 (a run that does not lock, or does not show 10 ppm, counts its length: a lower
                 bound, flagged); the channel's figure is the worst phase
     learnt_us   reset to the learnt bit (never: the run's length, a lower bound)
     frac_spur   model/spur.py on the word and range trim each run leaves (as the model bench's
                 spur runs: learnt 0 at the end is a miss, its word's spur still made), the worst
                 over the phases' words; the DTC's INL and LSB at the trim the run ends on: where
                 that is not the trim the model bench measured, the model bench's own DTC sweep
                 (model.dtc_run(force=trim), bench/model_dtc.sp) is run once a trim in the sweep's
                 folder, as the model bench does for the one trim its spur runs end on; an integer
                 channel (frac 0) has no fractional spur
     bw, pm      model/loop.py at the band each run ends on, its lock point and the pump code the
                 sequencer sets (loop.icp_code_for), as the model bench's bw and pm rows take them
     jitter      model/noise.py's budget on this channel alone (noise.shaped) from the model
                 bench's noise measurements: the band nearest 0.9 V, as the model bench's
                 jitter_ps takes its channels
     asserts     the model assertions' firings: the acquisition's (model.ACQ_ASSERTS) counted;
                 any other is a miss, as it fails the model bench
   Each figure is judged against its row's limit in signoff/tanktune.limits.toml (lock_time,
   frac_spur, bw_low, bw_high, phase_margin, jitter); each miss is listed with its channel.

The raster (the frequency word is 16 bits, 120 MHz / 65536 = 1.83 kHz a step, 49 152 words in
1750-1840 MHz; RASTER below), every channel named by the word it sets, duplicates dropped:
  - every 1 MHz, 1750-1840 (91): the whole range at a step of about a tenth of a band's
    spacing at the LO, so every band and every place in a band's reach is met;
  - the near-integer zone, N within 0.05 of 15 (1794-1806 MHz, where the gain tap is frozen and
    the residue's first tone, frac x 120 MHz, falls inside the loop's bandwidth), every 0.25 MHz;
    the words on either side of the freeze boundary (frac 3276 / 3277 and 62259 / 62260); and the
    words 1, 2, 16, 128, 655 (0.01) and 1638 (0.025) of the integer on both sides (tones at
    1.8 kHz to 3 MHz: below, at and above the loop's bandwidth);
  - the low-order fractions (q <= 6: 1752, 1760, 1770, 1776, 1780, 1820, 1824, 1830, 1840 MHz,
    all on the 1 MHz grid) and 0.1 and 0.5 MHz either side of each, where the q-th harmonic of
    the DTC's INL moves into the loop's bandwidth;
  - the between-bands channels of every usable band pair (not only the model bench's three):
    model.LOCK_GAPS of the way between the bands at 0.9 V, placed by bench/logic.py's
    channel_of from this corner's fitted parameter file, where the band search steps its pair;
  - the model bench's own spur channels and the noise budget's channels.
Bounded by count: the raster's channels times the start phases, each run SPUR_CYCLES cycles.
Writes DIR/C/channels.json and, with --csv, one row a channel (generated; the header says by
what); prints the summary: the model bench's rows, each figure's worst and spread, every miss,
and CPU time (user + system: the model bench's run, and the channel runs with their children).
Exits 1 when a run or a figure failed (listed), 0 otherwise; misses are results, not failures.
"""
import argparse
import csv
import json
import math
import multiprocessing as mp
import os
import re
import resource
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.chdir(ROOT)                       # model.py takes the project's root from the working folder
sys.path.insert(0, os.path.join(ROOT, 'bench'))
import model as mb                   # noqa: E402  bench/model.py (it puts model/ on sys.path)
import logic                         # noqa: E402  bench/logic.py
import loop                          # noqa: E402  model/loop.py
import noise                         # noqa: E402  model/noise.py
import spur                          # noqa: E402  model/spur.py

CONFIG = 'signoff/tanktune.toml'
LIMITS = 'signoff/tanktune.limits.toml'
ROWS = {'lock_time': 'lock_us', 'frac_spur': 'spur_dbc', 'bw_low': 'bw_min_mhz', 'bw_high': 'bw_max_mhz',
        'phase_margin': 'pm_min_deg', 'jitter': 'jitter_ps'}
FREF_MHZ = 120.0
FREEZE = 0.05 * 65536                # rtl/lms.sv: the tap frozen within 0.05 of an integer
NEAR_WORDS = (1, 2, 16, 128, 655, 1638)
LOW_FRACTIONS = (1752.0, 1760.0, 1770.0, 1776.0, 1780.0, 1820.0, 1824.0, 1830.0, 1840.0)
LOW_OFFSETS = (-0.5, -0.1, 0.1, 0.5)
CYCLES = mb.SPUR_CYCLES              # each run long enough for the learnt bit (the spur's word)


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def word(f_mhz):
    return logic.channel(f_mhz)


def of_word(nint, frac):
    return (nint + frac / 65536.0) * FREF_MHZ


def raster(blocks, params):
    """[(channel MHz, kinds)] in frequency order, one entry a frequency word."""
    lo, hi = mb.F_CH_MHZ
    out = {}

    def add(f, kind):
        if lo - 1e-9 <= f <= hi + 1e-9:
            w = word(f)
            ent = out.setdefault(w, [of_word(*w), set()])
            ent[1].add(kind)
    for k in range(91):
        add(1750.0 + k, 'grid')
    for k in range(49):
        add(1794.0 + 0.25 * k, 'near-integer')
    for fr in (3276, 3277):
        add(of_word(15, fr), 'freeze-edge')
    for fr in (65536 - 3276, 65536 - 3277):
        add(of_word(14, fr), 'freeze-edge')
    for fr in NEAR_WORDS:
        add(of_word(15, fr), 'near-integer-word')
        add(of_word(14, 65536 - fr), 'near-integer-word')
    for f in LOW_FRACTIONS:
        add(f, 'low-fraction')
        for d in LOW_OFFSETS:
            add(f + d, 'low-fraction-offset')
    used = loop.usable_bands(blocks)
    for b in used:
        if b + 1 not in used:
            continue
        for g in mb.LOCK_GAPS:
            case = ({'band_pair': b, 'near': b + (1 if g.endswith('+1') else 0)} if isinstance(g, str)
                    else {'band_pair': b, 'gap_frac': g})
            add(logic.channel_of(case, params), 'between-bands %d/%d %s' % (b, b + 1, g))
    for f in mb.SPUR_CHANNELS:
        add(f, 'model-spur')
    for f in noise.CHANNELS_HZ:
        add(f / 1e6, 'model-noise')
    return sorted((v[0], sorted(v[1])) for v in out.values())


# ---- one worker a run folder ---------------------------------------------------------------------

_W = {}


def init(q, blocks, params, meas):
    folder = q.get()
    os.makedirs(folder, exist_ok=True)
    mb.WORK = folder                 # model.logic_run builds and runs the logic in WORK/logic
    mb.BLOCKS.update(blocks)
    _W.update(folder=folder, blocks=blocks, params=params, meas=meas)


def channel(job):
    ch, kinds, phases = job
    blocks, params = _W['blocks'], _W['params']
    nint, frac = word(ch)
    res = dict(channel_mhz=ch, nint=nint, frac=frac, frozen=int(min(frac, 65536 - frac) < FREEZE),
               kinds=' '.join(k.replace(' ', '_') for k in kinds), fails=[], misses=[])
    runs = []
    for ph in phases:
        r = mb.logic_run(params, ch, ph, CYCLES, 'sweep')
        if r is None:
            res['fails'].append('logic run at %.0f deg failed' % ph)
            continue
        runs.append((ph, r))
    if not runs:
        return res
    lock, learnt, bound = [], [], False
    for ph, r in runs:
        if r['locked'] == 1 and 'lock_us' in r:
            lock.append((r['lock_us'], ph))
        else:
            lock.append((CYCLES / 120.0, ph))
            bound = True
        learnt.append(r['learnt_us'] if r['learnt'] == 1 and r['learnt_us'] >= 0 else CYCLES / 120.0)
    res['lock_us'], res['lock_phase'] = max(lock)
    res['lock_bound'] = int(bound)
    res['learnt_us'] = max(learnt)
    res['learnt_runs'] = sum(int(r['learnt'] == 1) for _, r in runs)
    res['pair_steps'] = max(int(r['pair_steps']) for _, r in runs)
    res['bands'] = ' '.join(str(b) for b in sorted({int(r['band']) for _, r in runs}))
    res['words'] = ' '.join(str(w) for w in sorted({int(r['gain_word']) for _, r in runs}))
    res['rtrims'] = ' '.join(str(t) for t in sorted({int(r['rtrim']) for _, r in runs}))
    acq = other = 0
    for ph, r in runs:
        for k, v in r.items():
            if k.startswith('assert_') and k != 'assert_fires':
                name = k[len('assert_'):]
                if name in mb.ACQ_ASSERTS:
                    acq += int(v)
                else:
                    other += int(v)
                    res['misses'].append('assertion %s fired %d times at %.0f deg' % (name, v, ph))
        if r['learnt'] != 1:
            res['misses'].append('learnt 0 after %d cycles at %.0f deg (word %d, rtrim %d)' % (
                CYCLES, ph, r['gain_word'], r['rtrim']))
    res['acq_fires'], res['other_fires'] = acq, other
    # the word and range trim each run leaves; their spurs are made by the parent (spurs()),
    # which has the DTC measured at every range trim the runs end on
    res['ends'] = sorted({(int(r['gain_word']), int(r['rtrim'])) for _, r in runs})
    res['per_run'] = [dict(phase=ph, lock_us=r.get('lock_us', -1.0), locked=int(r['locked']),
                           learnt=int(r['learnt']), learnt_us=r['learnt_us'], word=int(r['gain_word']),
                           rtrim=int(r['rtrim']), band=int(r['band']), pair_steps=int(r['pair_steps']))
                      for ph, r in runs]
    # bandwidth and margin at the bands the runs end on
    bws, pms = [], []
    for b in sorted({int(r['band']) for _, r in runs}):
        vl = loop.lock_point(blocks, b, ch * 1e6)
        if vl is None:
            res['misses'].append('band %d cannot reach the channel (no lock point)' % b)
            continue
        lp = loop.loop_from_blocks(blocks, b, ch * 1e6, loop.icp_code_for(blocks, b, ch * 1e6))
        fc, pm = loop.crossover(lp)
        bws.append(fc / 1e6)
        pms.append(pm)
        if not loop.VCTRL_WINDOW[0] <= vl <= loop.VCTRL_WINDOW[1]:
            res['misses'].append('band %d locks at vctrl %.3f V, outside 0.42-1.38 V' % (b, vl))
    if bws:
        res['bw_min_mhz'], res['bw_max_mhz'], res['pm_min_deg'] = min(bws), max(bws), min(pms)
    # jitter (model/noise.py's budget on this one channel)
    if _W['meas'] is not None:
        try:
            c = noise.shaped(blocks, _W['meas'], [ch * 1e6])['channels'][0]
            res['jitter_ps'] = c['jitter_s'] * 1e12
            res['jitter_band'] = c['band']
        except ValueError as e:
            res['fails'].append('jitter: %s' % e)
    return res


def dtc_at(trims, blocks, run, out):
    """The DTC's sweep at each range trim in trims other than the blocks' own, by the model bench's
    own dtc_run(force=k) (bench/model_dtc.sp) in a run folder of the sweep's beside the model
    bench's header.spice and cells.spice; {trim: blocks with that trim's DTC}, and the CPU s."""
    have = {blocks['dtc']['rtrim']: blocks}
    need = sorted(set(trims) - set(have))
    if not need:
        return have, 0.0
    work = os.path.join(out, 'dtc_trims')
    os.makedirs(work, exist_ok=True)
    for f in ('header.spice', 'cells.spice'):
        if not os.path.exists(os.path.join(work, f)):
            os.symlink(os.path.join(run, f), os.path.join(work, f))
    mb.WORK = work
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    for k in need:
        d = mb.dtc_run(force=k)
        if d is None:
            log('sweep-channels: the DTC deck at range trim %d failed (%s/dtc_rt%d)' % (k, work, k))
            continue
        keep = {x: blocks['dtc'][x] for x in ('ready_s', 'bypass_s') if x in blocks['dtc']}
        have[k] = dict(blocks, dtc=dict(d, **keep))
        log('sweep-channels: DTC at range trim %d: LSB %.3f ps, full scale %.1f ps, INL %.2f ps p-p' % (
            k, d['lsb_s'] * 1e12, d['fullscale_s'] * 1e12, (max(d['inl_s']) - min(d['inl_s'])) * 1e12))
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return have, (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)


def spurs(r, by_trim):
    """model/spur.py on each word and range trim the channel's runs leave, with the DTC measured at
    that trim; the worst into r. An integer channel (frac 0) has no fractional spur."""
    if r['frac'] == 0:
        r['spur_note'] = 'integer channel: no fractional spur'
        return
    worst = None
    for g, rt in r.get('ends', []):
        if rt not in by_trim:
            r['fails'].append('spur at range trim %d: the DTC was not measured there' % rt)
            continue
        try:
            lvl, fo, gw = spur.spur(by_trim[rt], r['channel_mhz'] * 1e6, word=g)
        except ValueError as e:
            r['fails'].append('spur: %s' % e)
            continue
        if worst is None or lvl > worst[0]:
            worst = (lvl, fo, gw, rt)
    if worst is not None:
        r['spur_dbc'], r['spur_offset_khz'], r['spur_word'], r['spur_rtrim'] = (
            worst[0], worst[1] / 1e3, worst[2], worst[3])


# ---- the corner ----------------------------------------------------------------------------------

def model_bench(corner, out):
    """The model bench at the corner, through signoff; (exit code, CPU s, wall s, run folder)."""
    cmd = ['signoff', 'sim', CONFIG, 'model', '--corner', corner, '-j', '1', '--out', out]
    env = dict(os.environ)
    env.pop('TANKTUNE_NOISE_PNG', None)          # no plot from the sweep's run
    t0 = time.time()
    with open(out + '.log', 'w') as fh:
        fh.write('$ ' + ' '.join(cmd) + '\n')
        fh.flush()
        p = subprocess.Popen(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT, env=env)
        _, status, ru = os.wait4(p.pid, 0)
    return (os.waitstatus_to_exitcode(status), ru.ru_utime + ru.ru_stime, time.time() - t0,
            os.path.join(out, 'spec', 'model', corner))


def limits():
    lim = {}
    for s in tomllib.load(open(os.path.join(ROOT, LIMITS), 'rb'))['spec']:
        if s['name'] in ROWS:
            lim[s['name']] = (s.get('min'), s.get('max'))
    missing = [k for k in ROWS if k not in lim]
    if missing:
        sys.exit('sweep-channels: rows %s not in %s' % (missing, LIMITS))
    return lim


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--corner', required=True, choices=('tt', 'ss', 'ff'))
    ap.add_argument('--jobs', type=int, default=3)
    ap.add_argument('--phases', default='0,90,180,270')
    ap.add_argument('--out', default=os.path.join(ROOT, 'build/sweep/channels'))
    ap.add_argument('--csv', default=None)
    ap.add_argument('--limit', type=int, default=0, help='the first N channels only (a trial)')
    ap.add_argument('--model-run', default=None,
                    help='a model bench run folder (spec/model/C) to read in place of running it (a trial)')
    a = ap.parse_args()
    corner = a.corner
    phases = [float(x) for x in a.phases.split(',')]
    out = os.path.join(os.path.abspath(a.out), corner)
    os.makedirs(out, exist_ok=True)
    lim = limits()
    commit = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no'], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    rev = commit + (' (with uncommitted changes)' if dirty else '')

    if a.model_run:
        rc, cpu_m, wall_m, run = 0, 0.0, 0.0, os.path.abspath(a.model_run)
    else:
        rc, cpu_m, wall_m, run = model_bench(corner, os.path.join(out, 'model'))
    log('sweep-channels %s: the model bench exit %d, CPU %.0f s, wall %.0f s (%s)' % (corner, rc, cpu_m, wall_m, run))
    text = open(os.path.join(run, 'command.log'), errors='replace').read() if os.path.exists(
        os.path.join(run, 'command.log')) else ''
    mrows = dict(re.findall(r'^(\w+) = ([-+0-9.eE]+)\s*$', text, re.M))
    bj, pf, nj = (os.path.join(run, x) for x in ('blocks.json', 'tt_params_%s.sv' % corner, 'noise.json'))
    if not (os.path.exists(bj) and os.path.exists(pf)):
        print('sweep-channels %s at %s: FAILED: the model bench left no blocks.json or parameter file '
              '(exit %d, %s)' % (corner, rev, rc, run))
        return 1
    blocks = json.load(open(bj))
    meas = json.load(open(nj))['meas'] if os.path.exists(nj) else None
    fails = [] if meas is not None else ['the model bench left no noise.json: no jitter']
    chans = raster(blocks, pf)
    if a.limit:
        chans = chans[:a.limit]
    log('sweep-channels %s: %d channels x %d phases, %d workers' % (corner, len(chans), len(phases), a.jobs))

    t0 = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    q = mp.Queue()
    for k in range(a.jobs):
        q.put(os.path.join(out, 'worker%d' % k))
    with mp.get_context('fork').Pool(a.jobs, init, (q, blocks, pf, meas)) as pool:
        res = []
        for k, r in enumerate(pool.imap(channel, [(c, kinds, phases) for c, kinds in chans])):
            res.append(r)
            if (k + 1) % 20 == 0:
                log('sweep-channels %s: %d of %d channels, %.0f s' % (corner, k + 1, len(chans), time.time() - t0))
        pool.close()
        pool.join()
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_c = (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)
    by_trim, cpu_d = dtc_at({rt for r in res for _, rt in r.get('ends', [])}, blocks, run, out)
    t1 = time.process_time()
    for r in res:
        spurs(r, by_trim)
    cpu_c += time.process_time() - t1 + cpu_d
    wall_c = time.time() - t0

    # judge against the rows' limits
    for r in res:
        for row, key in ROWS.items():
            if key not in r:
                if key == 'jitter_ps' and meas is None:
                    continue                    # counted once above
                if key == 'spur_dbc' and ('spur_note' in r or any(f.startswith('spur') for f in r['fails'])):
                    continue                    # an integer channel, or a failure listed already
                r['fails'].append('%s: no figure' % key)
                continue
            lo, hi = lim[row]
            v = r[key]
            if lo is not None and v < lo:
                r['misses'].append('%s %s %.3f < %s' % (row, key, v, lo))
            elif hi is not None and v > hi:
                r['misses'].append('%s %s %.3f > %s%s' % (
                    row, key, v, hi, ' (a lower bound: a run did not lock)' if key == 'lock_us' and r.get('lock_bound') else ''))
        fails += ['%.4f MHz: %s' % (r['channel_mhz'], f) for f in r['fails']]

    summary = dict(corner=corner, commit=rev, phases=phases, cycles=CYCLES, channels=len(res),
                   model_bench=dict(exit=rc, cpu_s=cpu_m, wall_s=wall_m, rows=mrows, run=run,
                                    dtc_rtrim=blocks['dtc']['rtrim']), dtc_trims=sorted(by_trim),
                   sweep=dict(cpu_s=cpu_c, wall_s=wall_c, jobs=a.jobs), limits=lim, fails=fails, results=res)
    with open(os.path.join(out, 'channels.json'), 'w') as fh:
        json.dump(summary, fh, indent=1)
    cols = ['channel_mhz', 'nint', 'frac', 'frozen', 'lock_us', 'lock_phase', 'lock_bound', 'learnt_us',
            'learnt_runs', 'pair_steps', 'bands', 'words', 'rtrims', 'spur_dbc', 'spur_offset_khz', 'spur_word', 'spur_rtrim',
            'bw_min_mhz', 'bw_max_mhz', 'pm_min_deg', 'jitter_ps', 'acq_fires', 'other_fires', 'kinds', 'misses']
    if a.csv:
        os.makedirs(os.path.dirname(os.path.abspath(a.csv)), exist_ok=True)
        with open(a.csv, 'w', newline='') as fh:
            fh.write('# generated by bench/sweep_channels.py (make sweep-channels) at %s, corner %s, phases %s, '
                     '%d cycles a run; see doc/sweeps.md\n' % (rev, corner, a.phases, CYCLES))
            w = csv.writer(fh)
            w.writerow(cols)
            for r in res:
                row = []
                for c in cols:
                    v = r.get(c, '')
                    if c == 'misses':
                        v = '; '.join(r['misses'] + ['FAIL ' + f for f in r['fails']])
                    elif c == 'channel_mhz':
                        v = '%.6f' % v
                    elif isinstance(v, float):
                        v = '%.3f' % v
                    row.append(v)
                w.writerow(row)

    print('sweep-channels %s at %s: %d channels x %d phases (%s deg), %d cycles a run; the model bench\'s DTC '
          'at range trim %d, the DTC measured at trims %s for the spurs' % (
              corner, rev, len(res), len(phases), a.phases, CYCLES, blocks['dtc']['rtrim'],
              ', '.join(str(k) for k in sorted(by_trim))))
    print('  the model bench (exit %d): %s' % (rc, ', '.join('%s %s' % kv for kv in mrows.items()
                                                            if not kv[0].startswith('jit_'))))
    for row, key in ROWS.items():
        v = [(r[key], r['channel_mhz']) for r in res if key in r]
        if not v:
            print('  %-12s %-11s no figure' % (row, key))
            continue
        worst = max(v) if lim[row][1] is not None else min(v)
        n_miss = sum(1 for r in res if any(m.startswith(row + ' ') for m in r['misses']))
        print('  %-12s %-11s worst %.3f at %.4f MHz; spread %.3f..%.3f over %d channels; %d misses (limit %s)' % (
            row, key, worst[0], worst[1], min(v)[0], max(v)[0], len(v), n_miss,
            ('min %s' % lim[row][0]) if lim[row][0] is not None else ('max %s' % lim[row][1])))
    lv = [(r['learnt_us'], r['channel_mhz']) for r in res if 'learnt_us' in r]
    if lv:
        print('  learnt_us    worst %.3f at %.4f MHz; %d channels with a run that never learnt' % (
            max(lv)[0], max(lv)[1], sum(1 for r in res if r.get('learnt_runs', 0) < len(phases))))
    print('  assertions: acquisition %d over all runs, other %d' % (
        sum(r.get('acq_fires', 0) for r in res), sum(r.get('other_fires', 0) for r in res)))
    missed = [r for r in res if r['misses']]
    print('misses: %d channels' % len(missed))
    for r in missed:
        print('  %.4f MHz (%s): %s' % (r['channel_mhz'], r['kinds'], '; '.join(r['misses'])))
    print('failures: %d' % len(fails))
    for f in fails:
        print('  ' + f)
    print('CPU: the model bench %.0f s (wall %.0f s); the channel runs, the DTC at other trims (%.0f s) and the '
          'spurs %.0f s (wall %.0f s, %d workers)' % (cpu_m, wall_m, cpu_d, cpu_c, wall_c, a.jobs))
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(main())
