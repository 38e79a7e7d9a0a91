#!/usr/bin/env python3
"""saff bench: sign resolution, offset, trim law and power of the sense-amplifier flop.

dt = t(ck rising) - t(d rising), at the 50 % points of two equal 40 ps edges.  sign must be 1
for dt > 0 (d came first, fb late) and 0 for dt < 0.

Each run is one deck holding several saff instances, each with its own ck delay:
  - "one":  trim 8 (centre).  Bisects a = smallest dt that gives a valid 1.
  - "zero": trim 8.  Bisects b = largest dt that gives a valid 0.
  - "tN":   trim N = 0..15, bisects the flip point a(N) as "one" does.
Every instance gets two ck cycles: the first (dt = -/+100 ps) sets the latch to the opposite of
what the second must give, so a decision has to be made, not held.  The second cycle is the test;
sign is read 2 ns after its ck edge and counts only at a full level (< 0.2 vdd or > 0.8 vdd).
BISECT fixed steps over [-DT0, +DT0]; the brackets' outer ends are reported (conservative).

Figures (stdout, "name = number"):
  resolve_ps      max(a, -b) at trim 8: the smallest |dt| with the right sign for both signs
  offset_ps       (a + b) / 2 at trim 8: the dt at which the sign flips
  trim_step_ps    (a(15) - a(0)) / 15
  trim_range_ps   a(15) - a(0)   (trim_lo_ps = a(0) - a(8), trim_hi_ps = a(15) - a(8))
  trim_mono       1 when a(N) rises with N at every step
  power_uw        supply power of one saff at 120 MHz over one period in which sign flips
  ck_to_sign_ps   ck rising (50 %) to sign (50 %), the slower of the two sign edges
Exit status non-zero when any run fails or any measure is missing.
"""
import os
import re
import subprocess
import sys

HEADER = os.environ['SIGNOFF_HEADER']
NETLIST = os.environ['SIGNOFF_NETLIST']
RUNDIR = os.environ['SIGNOFF_DIR']
VDD = float(os.environ['SIGNOFF_VDD'])

T_REF = 1 / 120e6      # reference period
T_CYC = 4e-9           # bench cycle of the bisection runs: ck high 2 ns as fb (1.7-2.5 ns), then
                       # 2 ns low in reset; the flop keeps no state across a reset, so a cycle
                       # shorter than the reference's costs no accuracy (bounded by count [DR-18])
T1 = 1.0e-9            # first (set-up) ck edge
T2 = T1 + T_CYC        # test ck edge
TR = 40e-12            # 0-100 % edge time of d and ck
TSAMPLE = T2 + 1.9e-9  # sign read here, before ck falls
TSTOP = TSAMPLE + 0.1e-9
TMAX = 1e-12           # largest time step (trap)
DT0 = 20e-12           # bisection interval [-DT0, +DT0]
BISECT = 9             # steps: 40 ps / 512 = 0.08 ps bracket, against the 2.3 ps row
DT_SMALL = 0.5e-12     # clock-to-sign is measured this far from the flip point [DR-15]
CENTRE = 8


def log(*a):
    print(*a, file=sys.stderr)


def edge_pwl(t_rise, period=T_CYC):
    """PWL text for a clock with rising edges t_rise (list) and a falling edge half a period later."""
    pts = [(0.0, 0.0)]
    for t in t_rise:
        pts += [(t, 0.0), (t + TR, VDD), (t + period / 2, VDD), (t + period / 2 + TR, 0.0)]
    return ' '.join('%.6e %.6g' % p for p in pts)


def bits(code):
    return ['vdd' if (code >> k) & 1 else '0' for k in (3, 2, 1, 0)]


def deck(insts, tstop, power=False, cts=False):
    """insts: list of (name, code, dt1, dt2); d edges at T1, T2 (and T3 = T2 + T_REF for power,
    where the ck edge is at T3 - dt2, so that sign falls at T2 and rises again at T3)."""
    out = ['* saff bench run', '.include %s' % HEADER, '.include %s' % NETLIST,
           '.option num_threads=1 method=trap',
           'vsup vdd 0 %g' % VDD]
    n_edges = 3 if power else 2
    per = T_REF if power else T_CYC
    t2 = T1 + per
    d_rise = [T1 + k * per for k in range(n_edges)]
    out.append('vd d 0 pwl(%s)' % edge_pwl(d_rise, per))
    for name, code, dt1, dt2 in insts:
        ck_rise = [T1 + dt1, t2 + dt2] + ([t2 + per - dt2] if power else [])
        out.append('vck_%s ck_%s 0 pwl(%s)' % (name, name, edge_pwl(ck_rise, per)))
        out.append('x_%s vdd 0 ck_%s d %s sign_%s saff' % (name, name, ' '.join(bits(code)), name))
        out.append('cl_%s sign_%s 0 5f' % (name, name))   # a logic flop's input
    out += ['.control', 'set num_threads=1', 'tran 1p %.6e 0 %.3e' % (tstop, TMAX)]
    if cts:
        for name, code, dt1, dt2 in insts:
            edge = 'rise' if dt2 > dt1 else 'fall'
            out.append('meas tran t_%s when v(sign_%s)=%g %s=1 from=%.6e' % (name, name, VDD / 2, edge, T2))
            out.append('let c_%s = t_%s - %.6e' % (name, name, T2 + dt2 + TR / 2))
            out.append('echo "RES %s $&c_%s"' % (name, name))
            out.append('meas tran v_%s find v(sign_%s) at=%.6e' % (name, name, T2 + dt2 + 1.7e-9))
            out.append('echo "RES %s_fall $&v_%s"' % (name, name))
    elif power:
        name, code, dt1, dt2 = insts[0]
        half = VDD / 2
        out.append('meas tran ipw avg i(vsup) from=%.6e to=%.6e' % (t2 - 0.5e-9, t2 - 0.5e-9 + T_REF))
        out.append('meas tran tfall when v(sign_%s)=%g fall=1 from=%.6e' % (name, half, t2))
        out.append('meas tran trise when v(sign_%s)=%g rise=1 from=%.6e' % (name, half, t2 + T_REF))
        out.append('let dfall = tfall - %.6e' % (t2 + dt2 + TR / 2))
        out.append('let drise = trise - %.6e' % (t2 + T_REF - dt2 + TR / 2))
        out.append('echo "RES power $&ipw"')
        out.append('echo "RES dfall $&dfall"')
        out.append('echo "RES drise $&drise"')
    else:
        for name, *_ in insts:
            out.append('meas tran s_%s find v(sign_%s) at=%.6e' % (name, name, TSAMPLE))
            out.append('echo "RES %s $&s_%s"' % (name, name))
    out += ['.endc', '.end']
    return '\n'.join(out) + '\n'


def run(text, tag):
    path = os.path.join(RUNDIR, 'saff_%s.sp' % tag)
    with open(path, 'w') as f:
        f.write(text)
    p = subprocess.run(['ngspice', '-b', path], cwd=RUNDIR, capture_output=True, text=True)
    with open(os.path.join(RUNDIR, 'saff_%s.log' % tag), 'w') as f:
        f.write(p.stdout + p.stderr)
    res = {m.group(1): float(m.group(2))
           for m in re.finditer(r'^RES (\S+) (\S+)\s*$', p.stdout, re.M)
           if re.match(r'^[-+0-9.eE]+$', m.group(2))}
    if p.returncode != 0 or re.search(r'^\s*(Error|Fatal)|aborted', p.stdout + p.stderr, re.M | re.I):
        log('saff: ngspice failed in run %s (see saff_%s.log)' % (tag, tag))
        sys.exit(1)
    return res


def level(v):
    if v > 0.8 * VDD:
        return 1
    if v < 0.2 * VDD:
        return 0
    return None


def main():
    with open(os.path.join(RUNDIR, '.spiceinit'), 'w') as f:
        f.write('set ngbehavior=hsa\nset num_threads=1\n')
    # instance: name -> (code, want, preset dt of the first cycle)
    inst = {'one': (CENTRE, 1, -100e-12), 'zero': (CENTRE, 0, +100e-12)}
    for c in range(16):
        inst['t%d' % c] = (c, 1, -100e-12)
    # bracket [lo, hi]: for want=1, the valid-1 threshold lies in (lo, hi]; for want=0 in [lo, hi)
    br = {k: [-DT0, DT0] for k in inst}
    # step 0: check the ends of the interval hold as assumed
    for side in (0, 1):
        insts = [(k, c, p, br[k][side]) for k, (c, w, p) in inst.items()]
        res = run(deck(insts, TSTOP), 'end%d' % side)
        for k, (c, want, p) in inst.items():
            if k not in res:
                log('saff: measure missing for %s' % k)
                sys.exit(1)
            got = level(res[k])
            # at +DT0 the sign must be a valid 1, at -DT0 a valid 0, for every instance
            exp = 1 if side == 1 else 0
            if got != exp:
                log('saff: %s gives %s at dt = %+g ps, expected %d: flip point outside +/-%g ps'
                    % (k, got, br[k][side] * 1e12, exp, DT0 * 1e12))
                sys.exit(1)
    for step in range(BISECT):
        mids = {k: 0.5 * (br[k][0] + br[k][1]) for k in inst}
        insts = [(k, c, p, mids[k]) for k, (c, w, p) in inst.items()]
        res = run(deck(insts, TSTOP), 'b%02d' % step)
        for k, (c, want, p) in inst.items():
            if k not in res:
                log('saff: measure missing for %s' % k)
                sys.exit(1)
            got = level(res[k])
            if want == 1:
                # valid 1 at mid: threshold at or below mid
                if got == 1:
                    br[k][1] = mids[k]
                else:
                    br[k][0] = mids[k]
            else:
                # valid 0 at mid: threshold at or above mid
                if got == 0:
                    br[k][0] = mids[k]
                else:
                    br[k][1] = mids[k]
        log('saff: step %d one [%.3f, %.3f] zero [%.3f, %.3f] ps' % (
            step, br['one'][0] * 1e12, br['one'][1] * 1e12, br['zero'][0] * 1e12, br['zero'][1] * 1e12))
    a = br['one'][1]          # smallest dt known to give a valid 1
    b = br['zero'][0]         # largest dt known to give a valid 0
    resolve = max(a, -b)
    offset = 0.5 * (br['one'][0] + br['one'][1] + br['zero'][0] + br['zero'][1]) / 2
    at = [0.5 * (br['t%d' % c][0] + br['t%d' % c][1]) for c in range(16)]
    for c in range(16):
        log('saff: trim %2d flip at %+.3f ps' % (c, at[c] * 1e12))
    mono = int(all(at[c + 1] > at[c] for c in range(15)))
    # confirm the resolution: the sign is right at +resolve and -resolve
    r = run(deck([('cp', CENTRE, -100e-12, resolve), ('cn', CENTRE, +100e-12, -resolve)], TSTOP), 'check')
    if 'cp' not in r or 'cn' not in r:
        log('saff: measure missing in the check run')
        sys.exit(1)
    if level(r['cp']) != 1 or level(r['cn']) != 0:
        log('saff: sign wrong at +/-resolve in the check run')
        sys.exit(1)
    # power over the period that holds the T2 decision (sign 1 -> 0), and the ck-to-sign delays
    pw = run(deck([('pw', CENTRE, 10e-12, -10e-12)], T1 + 2 * T_REF + 2e-9, power=True), 'power')
    if not all(k in pw for k in ('power', 'dfall', 'drise')):
        log('saff: power or delay measure missing')
        sys.exit(1)
    # DR-15: clock-to-sign 0.5 ps either side of the flip point at trim 8, and the level at 1.7 ns
    # after ck (fb's earliest falling edge, where the fb-domain logic takes sign)
    flip = 0.5 * (br['one'][0] + br['one'][1])
    c = run(deck([('sp', CENTRE, -100e-12, flip + DT_SMALL), ('sn', CENTRE, +100e-12, flip - DT_SMALL)],
                 TSTOP, cts=True), 'cts')
    if not all(k in c for k in ('sp', 'sn', 'sp_fall', 'sn_fall')):
        log('saff: clock-to-sign measure missing (sign did not switch within the run)')
        sys.exit(1)
    late_ok = int(level(c['sp_fall']) == 1 and level(c['sn_fall']) == 0)
    print('resolve_ps = %.3f' % (resolve * 1e12))
    print('offset_ps = %.3f' % (offset * 1e12))
    print('trim_step_ps = %.3f' % ((at[15] - at[0]) / 15 * 1e12))
    print('trim_range_ps = %.3f' % ((at[15] - at[0]) * 1e12))
    print('trim_lo_ps = %.3f' % ((at[0] - at[CENTRE]) * 1e12))
    print('trim_hi_ps = %.3f' % ((at[15] - at[CENTRE]) * 1e12))
    print('trim_mono = %d' % mono)
    print('power_uw = %.3f' % (-pw['power'] * VDD * 1e6))
    print('ck_to_sign_ps = %.1f' % (max(pw['dfall'], pw['drise']) * 1e12))
    print('ck_to_sign_small_ps = %.1f' % (max(c['sp'], c['sn']) * 1e12))
    print('sign_valid_at_fb_fall = %d' % late_ok)


if __name__ == '__main__':
    main()
