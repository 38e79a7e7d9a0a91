#!/usr/bin/env python3
"""sweep-mismatch: the mismatch runs with more seeds than CI's five (not a sign-off bench, not in CI).

    python3 bench/sweep_mismatch.py --seeds N [--jobs J] [--out DIR] [--csv FILE]
    (make sweep-mismatch SEEDS=20 JOBS=1)

Each bench below is the project's own, run unchanged by signoff's simulation of one bench at tt
with N mismatch samples (`signoff sim signoff/tanktune.toml BENCH --corner tt --samples N -j J
--out DIR/BENCH`): signoff runs the nominal deck and samples 1..N, each with the kit's mismatch
on (MC_MM_SWITCH=1) and `.option seed=k` in its header, so seeds 1-5 are the CI's five samples
of the rows with samples = 5. This script only starts those runs, one bench after the other, and
reads each sample's figures from its own command log; it checks that each sample's header
carries its seed and the mismatch switch.
    div    iq_error_deg (row iq_error_mismatch, at most 3.0 deg), div2_iq_error_deg, duty_error_pct
    saff   offset_ps (the flop's flip point at trim 8), trim_lo_ps, trim_hi_ps (its trim's reach
           from trim 8 to 0 and 15), resolve_ps (judged without mismatch by row sign_resolution;
           listed here, not judged)
    pfdcp  pd_offset_ps (detector and pump into the drawn filter at 0.9 V, open loop: fb's delay
           at zero charge), static_offset_ps (the same closed around a behavioural oscillator),
           ref_spur_dbc (row ref_spur_mismatch, at most -45 dBc)
The sign flop / pump offset (doc/notes/offset-mismatch.md): fb late is positive in both benches
(saff.sp: dt = t(ck) - t(d), ck is fb; pfdcp_pd.sp: fb's delay), so the loop sits at
pd_offset_ps and the flop must flip there: the trim must move the flip point by
need = pd_offset_ps - offset_ps, which its reach covers when trim_lo_ps <= need <= trim_hi_ps.
Seed k of the saff run and seed k of the pfdcp run are different decks, so their draws are
independent; pairing them by k is one draw of the pair.
A sample whose figure is missing is a failure of the sweep (listed), never a pass. Where the saff
bench fails a sample after its bisections (its power run at dt = -/+10 ps cannot cross a flip
point beyond 10 ps), the sample stays a listed failure and its flip points are read from the
deck's own RES BR lines (column saff.from says so).
--read-only reads the runs already in DIR again and simulates nothing.
Writes DIR/mismatch.json and, with --csv, one row a seed; prints the summary and CPU time (user +
system of the signoff runs and their children).
"""
import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = 'signoff/tanktune.toml'
CORNER = 'tt'
FIGS = {'div': ('iq_error_deg', 'div2_iq_error_deg', 'duty_error_pct'),
        'saff': ('offset_ps', 'trim_lo_ps', 'trim_hi_ps', 'resolve_ps'),
        'pfdcp': ('pd_offset_ps', 'static_offset_ps', 'ref_spur_dbc')}
IQ_MAX = 3.0            # row iq_error_mismatch (signoff/tanktune.limits.toml), deg
SPUR_MAX = -45.0        # row ref_spur_mismatch, dBc


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def sim(bench, n, jobs, out):
    """signoff's simulation of one bench at tt with n samples; (exit code, CPU s, wall s)."""
    os.makedirs(out, exist_ok=True)
    cmd = ['signoff', 'sim', CONFIG, bench, '--corner', CORNER, '--samples', str(n), '-j', str(jobs),
           '--out', os.path.join(out, bench)]
    t0 = time.time()
    with open(os.path.join(out, bench + '.log'), 'w') as fh:
        fh.write('$ ' + ' '.join(cmd) + '\n')
        fh.flush()
        p = subprocess.Popen(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    return os.waitstatus_to_exitcode(status), ru.ru_utime + ru.ru_stime, time.time() - t0


def figures(folder, names):
    """The sample's figures from its command log, and what is wrong with the sample (or '')."""
    logf = os.path.join(folder, 'command.log')
    if not os.path.exists(logf):
        return {}, 'no command log in %s' % folder
    text = open(logf, errors='replace').read()
    got = {k: float(v) for k, v in re.findall(r'^([\w.]+) = ([-+0-9.eE]+|nan|inf)\s*$', text, re.M)}
    miss = [k for k in names if k not in got]
    return got, ('figures missing: %s' % ', '.join(miss)) if miss else ''


def saff_bisection(folder):
    """When the saff bench failed a sample after its bisections (its power and clock-to-sign run
    at dt = -/+10 ps does not cross a flip point beyond 10 ps), its flip points from the deck's
    own RES BR lines in saff.log, read as bench/saff.py reads them (offset: the mean of the two
    trim-8 brackets; trim_lo/hi: bracket centres at trims 0 and 15 less trim 8's); {} when the
    bisections are not all there."""
    f = os.path.join(folder, 'saff.log')
    if not os.path.exists(f):
        return {}
    br = {}
    for m in re.finditer(r'^RES BR((?:[ \t]+\S+){5})[ \t]*$', open(f, errors='replace').read(), re.M):
        try:
            v = [float(x) for x in m.group(1).split()]
        except ValueError:
            return {}
        br[int(v[0])] = v
    if sorted(br) != [j for j in range(18) if j != 10] or any(abs(v[3]) >= 40e-12 or abs(v[4]) >= 40e-12 for v in br.values()):
        return {}
    at8 = 0.5 * (br[0][3] + br[0][4])
    return {'offset_ps': 0.25 * (br[0][3] + br[0][4] + br[1][3] + br[1][4]) * 1e12,
            'trim_lo_ps': (0.5 * (br[2][3] + br[2][4]) - at8) * 1e12,
            'trim_hi_ps': (0.5 * (br[17][3] + br[17][4]) - at8) * 1e12}


def header_seed(folder):
    """(seed, mismatch switch) from the sample's header.spice, or (None, None)."""
    h = os.path.join(folder, 'header.spice')
    if not os.path.exists(h):
        return None, None
    text = open(h).read()
    s = re.search(r'^\.option seed=(\d+)', text, re.M)
    m = re.search(r'^\.param MC_MM_SWITCH=(\d+)', text, re.M)
    return (int(s.group(1)) if s else None), (int(m.group(1)) if m else None)


def last_fail(folder):
    f = os.path.join(folder, 'command.log')
    m = re.findall(r'FAIL: (.*)$', open(f, errors='replace').read(), re.M) if os.path.exists(f) else []
    return m[-1].strip() if m else ''


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--seeds', type=int, default=20)
    ap.add_argument('--jobs', type=int, default=1)
    ap.add_argument('--out', default=os.path.join(ROOT, 'build/sweep/mismatch'))
    ap.add_argument('--csv', default=None)
    ap.add_argument('--benches', default='div,saff,pfdcp')
    ap.add_argument('--read-only', action='store_true',
                    help='read the runs already in --out (their CPU from DIR/cpu.json) and simulate nothing')
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    n = a.seeds
    res = {'seeds': n, 'corner': CORNER, 'benches': {}}
    failures = []
    rows = {k: {'seed': k} for k in range(1, n + 1)}
    nominal = {}
    cpuf = os.path.join(out, 'cpu.json')
    done = json.load(open(cpuf)) if a.read_only and os.path.exists(cpuf) else {}
    for bench in a.benches.split(','):
        if a.read_only:
            rc, cpu, wall = done.get(bench, (-1, float('nan'), float('nan')))
        else:
            rc, cpu, wall = sim(bench, n, a.jobs, out)
            done[bench] = (rc, cpu, wall)
            with open(cpuf, 'w') as fh:
                json.dump(done, fh)
        log('sweep-mismatch: %s: signoff sim exit %d, CPU %.0f s, wall %.0f s' % (bench, rc, cpu, wall))
        res['benches'][bench] = dict(exit=rc, cpu_s=cpu, wall_s=wall)
        base = os.path.join(out, bench, 'spec', bench)
        got, bad = figures(os.path.join(base, CORNER), FIGS[bench])
        nominal.update({'%s.%s' % (bench, k): got.get(k) for k in FIGS[bench]})
        if bad:
            failures.append('%s nominal: %s' % (bench, bad))
        for k in range(1, n + 1):
            folder = os.path.join(base, '%s_sample_%d' % (CORNER, k))
            seed, mm = header_seed(folder)
            got, bad = figures(folder, FIGS[bench])
            if bench == 'saff' and bad:
                bis = saff_bisection(folder)
                if bis:
                    got.update(bis)
                    rows[k]['saff.from'] = 'bisection lines (bench failed)'
                    bad = 'the bench failed (%s); offset and trim reach from its bisection lines' % (
                        last_fail(folder) or bad)
            if seed != k or mm != 1:
                bad = (bad + '; ' if bad else '') + 'header seed %s, MC_MM_SWITCH %s' % (seed, mm)
            for f in FIGS[bench]:
                rows[k]['%s.%s' % (bench, f)] = got.get(f)
            if bad:
                failures.append('%s seed %d: %s' % (bench, k, bad))
                rows[k].setdefault('fail', []).append(bench)
    # judge and combine, seed by seed
    misses = []
    for k, r in rows.items():
        m = []
        iq = r.get('div.iq_error_deg')
        if iq is not None and iq > IQ_MAX:
            m.append('iq_error %.2f deg > %.1f' % (iq, IQ_MAX))
        sp = r.get('pfdcp.ref_spur_dbc')
        if sp is not None and sp > SPUR_MAX:
            m.append('ref_spur %.2f dBc > %.0f' % (sp, SPUR_MAX))
        need = None
        if all(r.get(x) is not None for x in ('pfdcp.pd_offset_ps', 'saff.offset_ps', 'saff.trim_lo_ps',
                                              'saff.trim_hi_ps')):
            need = r['pfdcp.pd_offset_ps'] - r['saff.offset_ps']
            r['need_ps'] = need
            r['in_reach'] = int(r['saff.trim_lo_ps'] <= need <= r['saff.trim_hi_ps'])
            if not r['in_reach']:
                m.append('offset need %+.2f ps outside the trim reach %+.2f..%+.2f ps' % (
                    need, r['saff.trim_lo_ps'], r['saff.trim_hi_ps']))
        r['misses'] = '; '.join(m)
        misses += ['seed %d: %s' % (k, x) for x in m]
    res.update(nominal=nominal, rows=list(rows.values()), failures=failures, misses=misses)
    with open(os.path.join(out, 'mismatch.json'), 'w') as fh:
        json.dump(res, fh, indent=1)
    cols = ['seed'] + ['%s.%s' % (b, f) for b in a.benches.split(',') for f in FIGS[b]] + \
        ['need_ps', 'in_reach', 'saff.from', 'misses']
    if a.csv:
        os.makedirs(os.path.dirname(os.path.abspath(a.csv)), exist_ok=True)
        rev = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
        with open(a.csv, 'w', newline='') as fh:
            fh.write('# generated by bench/sweep_mismatch.py (make sweep-mismatch), read at %s from the runs in %s; '
                     'seeds 1-%d at %s; see doc/sweeps.md\n' % (rev, os.path.relpath(out, ROOT), n, CORNER))
            w = csv.writer(fh)
            w.writerow(cols)
            for r in rows.values():
                w.writerow([('%.4g' % r[c]) if isinstance(r.get(c), float) else r.get(c, '') for c in cols])

    def spread(key):
        v = [r[key] for r in rows.values() if r.get(key) is not None]
        if not v:
            return 'no figure'
        import statistics
        return '%.3f..%.3f, mean %.3f, sd %.3f (%d seeds)' % (min(v), max(v), statistics.mean(v),
                                                              statistics.pstdev(v), len(v))
    print('sweep-mismatch at %s, seeds 1-%d (kit mismatch, signoff samples)' % (CORNER, n))
    for key in cols[1:-3]:
        if key in nominal or key == 'need_ps' or any(key in r for r in rows.values()):
            print('  %-24s nominal %-10s seeds %s' % (key, ('%.3f' % nominal[key]) if nominal.get(key) is not None
                                                     else '-', spread(key)))
    print('  in trim reach: %d of %d seeds' % (sum(r.get('in_reach', 0) for r in rows.values()), n))
    print('misses (%d):' % len(misses))
    for m in misses:
        print('  ' + m)
    print('failures (%d):' % len(failures))
    for f in failures:
        print('  ' + f)
    print('CPU: ' + ', '.join('%s %.0f s (wall %.0f s)' % (b, v['cpu_s'], v['wall_s'])
                              for b, v in res['benches'].items()))
    # signoff sim exits 1 when a row is unmet (the misses above); anything else is a failed run
    return 1 if failures or any(v['exit'] not in (0, 1) for v in res['benches'].values()) else 0


if __name__ == '__main__':
    sys.exit(main())
