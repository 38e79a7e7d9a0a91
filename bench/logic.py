#!/usr/bin/env python3
"""logic bench: tanktune's logic (rtl/) closed around the real-number analog model.

Verilator (--binary --timing, -j1) builds bench/logic/tb_logic.sv with rtl/*.sv,
model/rn/*.sv and one parameter file; each case in tests/cases/logic/*.case is one run of
that binary, bounded by simulated reference cycles.  Icarus runs bench/logic/tb_reset.sv,
the reset test of the whole logic.  Prints, for signoff (row logic_bench and logic_reset):
    failures = N          failed checks over all cases (a missed case is named above it)
    unknown_outputs = N   X or Z bits on tt_logic's outputs after reset (Icarus)
Exits non-zero when a build or a run fails or a figure is missing.

Lock-time mode (tanktune interfaces between the helper tracks, section 5):
    python3 bench/logic.py --lock-time --params FILE --channel-mhz F --phase-deg P --workdir DIR
prints lock_us = <float>, the time from reset release to lock, or exits non-zero.

Case file: lines "key = value"; keys: channel_mhz, phase_deg, cycles, and the fault inputs
vco_shift_ppm, hold, hold_mv, dtc_scale_pct, write_at, write_mhz, slip_at, slip_ppm,
slip_len, reset_at; the checks: expect_lock (1: locked at the end, 0: lock never raised),
expect_cal_fail (0/1), expect_gain_learnt (1: the gain word, preset gain_preset_pct off the
fitted DTC gain, ends within half that error of it), expect_band (a list of allowed codes), expect_relock (1: lock lost
after the event and raised again), expect_gain_held (1: gain word equal to its preset),
vctrl_mv_min, vctrl_mv_max.
"""
import argparse, glob, os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 120e6
LSB_DEFAULT = None


def sh(cmd, cwd=None):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def build(params, workdir):
    os.makedirs(workdir, exist_ok=True)
    srcs = [params] + sorted(glob.glob(os.path.join(ROOT, 'model/rn/*.sv'))) + \
        sorted(glob.glob(os.path.join(ROOT, 'rtl/*.sv'))) + [os.path.join(ROOT, 'bench/logic/tb_logic.sv')]
    rc, out = sh(['verilator', '--binary', '--timing', '-j', '1', '-Wno-fatal', '-Wno-lint', '-Wno-style',
                  '--top-module', 'tb_logic', '-Mdir', os.path.join(workdir, 'vl'), '-o', 'tb_logic'] + srcs)
    exe = os.path.join(workdir, 'vl', 'tb_logic')
    if rc != 0 or not os.path.exists(exe):
        sys.stderr.write(out[-3000:])
        sys.exit('logic: Verilator build failed')
    return exe


def param(params, name):
    m = re.search(r'\b%s\s*=\s*([-+0-9.eE]+)' % name, open(params).read())
    if not m:
        sys.exit(f'logic: {name} not in {params}')
    return float(m.group(1))


def channel(f_mhz):
    n = f_mhz * 1e6 / FREF
    nint = int(n)
    frac = int(round((n - nint) * 65536))
    if frac == 65536:
        nint, frac = nint + 1, 0
    return nint, frac


def gain_preset(params, f_mhz):
    """Gain word, 1/16 code per LO period, from the fitted DTC LSB at rtrim 4."""
    lsb = param(params, 'DTC_LSB_S')
    return min(4095, int(round(16 / (f_mhz * 1e6) / lsb)))


def run(exe, case, params, workdir):
    f = float(case['channel_mhz'])
    nint, frac = channel(f)
    g_ideal = gain_preset(params, f)
    g0 = min(4095, int(round(g_ideal * (1 + float(case.get('gain_preset_pct', 0)) / 100))))
    args = [exe, f'+nint={nint}', f'+frac={frac}', f'+gain={g0}', '+rtrim=4',
            f'+cycles={int(case.get("cycles", 16000))}',
            f'+phase_ps={int(round(float(case.get("phase_deg", 0)) / 360 / FREF * 1e12))}']
    for k in ('vco_shift_ppm', 'hold', 'hold_mv', 'dtc_scale_pct', 'write_at', 'slip_at', 'slip_ppm',
              'slip_len', 'reset_at'):
        if k in case:
            args.append(f'+{k}={int(float(case[k]))}')
    if 'write_mhz' in case:
        n2, f2 = channel(float(case['write_mhz']))
        args += [f'+nint2={n2}', f'+frac2={f2}']
    rc, out = sh(args, cwd=workdir)
    m = re.search(r'^RESULT (.*)$', out, re.M)
    if rc != 0 or not m:
        sys.stderr.write(out[-2000:])
        return None
    return {k: int(v) for k, v in re.findall(r'(\w+)=(-?\d+)', m.group(1))}, g0, g_ideal


def read_case(path):
    c = {}
    for line in open(path):
        line = line.split('#')[0].strip()
        if line:
            k, v = [s.strip() for s in line.split('=', 1)]
            c[k] = v
    return c


def check(name, case, r, g0, g_ideal):
    bad = []
    if case.get('expect_gain_learnt') == '1' and not abs(r['gain'] - g_ideal) * 2 < abs(g0 - g_ideal):
        bad.append(f'gain word {r["gain"]} not within half its preset error of {g_ideal} (preset {g0})')
    if r['x_outputs']:
        bad.append(f'{r["x_outputs"]} cycles with unknown outputs')
    if 'expect_lock' in case:
        if case['expect_lock'] == '1' and not r['lock_end']:
            bad.append('not locked at the end')
        if case['expect_lock'] == '0' and r['first_lock'] >= 0:
            bad.append(f'lock raised at ref cycle {r["first_lock"]}')
    if 'expect_cal_fail' in case and int(case['expect_cal_fail']) != r['cal_fail']:
        bad.append(f'cal_fail {r["cal_fail"]}')
    if 'expect_band' in case:
        ok = [int(b) for b in case['expect_band'].split(',')]
        if r['band'] not in ok:
            bad.append(f'band {r["band"]} not in {ok}')
    if case.get('expect_relock') == '1' and (r['lost_at'] < 0 or r['relock'] < 0):
        bad.append(f'lock lost at {r["lost_at"]}, relocked at {r["relock"]}')
    if case.get('expect_gain_held') == '1' and r['gain'] != g0:
        bad.append(f'gain word {r["gain"]} moved from its preset {g0}')
    if 'vctrl_mv_min' in case and not (int(case['vctrl_mv_min']) <= r['vctrl_mv'] <= int(case['vctrl_mv_max'])):
        bad.append(f'vctrl {r["vctrl_mv"]} mV outside {case["vctrl_mv_min"]}-{case["vctrl_mv_max"]}')
    if case.get('expect_lost_by'):
        if r['lost_at'] < 0 or r['lost_at'] > int(case['expect_lost_by']):
            bad.append(f'lock lost at {r["lost_at"]}, not by {case["expect_lost_by"]}')
    print(f'case {name}: {"pass" if not bad else "MISS: " + "; ".join(bad)}  ({r})')
    return len(bad)


def reset_test(workdir):
    vvp = os.path.join(workdir, 'tb_reset.vvp')
    rc, out = sh(['iverilog', '-g2012', '-o', vvp, os.path.join(ROOT, 'bench/logic/tb_reset.sv')] +
                 sorted(glob.glob(os.path.join(ROOT, 'rtl/*.sv'))))
    if rc != 0:
        sys.stderr.write(out)
        return None
    rc, out = sh(['vvp', '-n', vvp])
    m = re.search(r'^unknown_outputs = (\d+)', out, re.M)
    return int(m.group(1)) if rc == 0 and m else None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--lock-time', action='store_true')
    ap.add_argument('--params', default=os.path.join(ROOT, 'model/params/tt_params_tt.sv'))
    ap.add_argument('--channel-mhz', type=float, default=1776.0)
    ap.add_argument('--phase-deg', type=float, default=0.0)
    ap.add_argument('--workdir', default=os.environ.get('SIGNOFF_DIR', os.path.join(ROOT, 'build/logic')))
    a = ap.parse_args()
    wd = os.path.abspath(a.workdir)
    params = os.path.abspath(a.params)
    exe = build(params, wd)
    if a.lock_time:
        res = run(exe, {'channel_mhz': a.channel_mhz, 'phase_deg': a.phase_deg, 'cycles': 8000}, params, wd)
        if res is None or res[0]['first_lock'] < 0:
            sys.exit('logic: no lock within 8000 reference cycles')
        # reset is released at the bench's 4th reference edge
        print(f'lock_us = {(res[0]["first_lock"] - 4) / FREF * 1e6:.3f}')
        return
    fails, missed = 0, []
    for path in sorted(glob.glob(os.path.join(ROOT, 'tests/cases/logic/*.case'))):
        name = os.path.basename(path)[:-5]
        case = read_case(path)
        res = run(exe, case, params, wd)
        if res is None:
            print(f'case {name}: MISS: the run failed')
            n = 1
        else:
            n = check(name, case, *res)
        fails += n
        if n:
            missed.append(name)
    print('missed cases: ' + (', '.join(missed) if missed else 'none'))
    print(f'failures = {fails}')
    u = reset_test(wd)
    if u is None:
        sys.exit('logic: the Icarus reset test failed to run')
    print(f'unknown_outputs = {u}')


if __name__ == '__main__':
    main()
