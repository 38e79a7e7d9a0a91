#!/usr/bin/env python3
"""saff bench: sign resolution, offset, trim law, clock-to-sign and power of the sense-amplifier flop.

Run by signoff (`signoff sim signoff/tanktune.toml saff --corner tt`) with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. The deck is the plain ngspice file bench/saff.sp, which does
its bisections itself (bounded by count [DR-18]); this script copies it with the header and the
netlist into SIGNOFF_DIR, runs it once and reads its RES lines.

Figures (stdout, "name = number"):
  resolve_ps            max(a, -b) at trim 8: a the smallest dt known to give a valid 1, b the
                        largest known to give a valid 0 (the brackets' outer ends)
  offset_ps             the dt at which the sign flips at trim 8 (mean of both brackets)
  trim_step_ps          (a(15) - a(0)) / 15, a(N) the flip point at trim N (bracket centre)
  trim_range_ps         a(15) - a(0)   (trim_lo_ps = a(0) - a(8), trim_hi_ps = a(15) - a(8))
  trim_mono             1 when a(N) rises with N at every step
  power_uw              supply power of one saff at 120 MHz over one period in which sign flips
  ck_to_sign_ps         ck rising (50 %) to sign (50 %) at 10 ps input, the slower sign edge
  ck_to_sign_small_ps   the same at 0.5 ps either side of the flip point [DR-15]
  sign_valid_at_fb_fall 1 when sign is at a full level 1.7 ns after ck in both 0.5 ps runs
Exit status non-zero when the run fails, a measure is missing, a flip point lies outside the
bisection interval or the check at +/-resolve gives a wrong sign.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
HEADER = os.environ.get('SIGNOFF_HEADER')
NETLIST = os.environ.get('SIGNOFF_NETLIST')
RUNDIR = os.environ.get('SIGNOFF_DIR')
VDD = float(os.environ.get('SIGNOFF_VDD', '1.8'))
DT0 = 40e-12          # the deck's bisection interval [-DT0, +DT0]
CENTRE = 8


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def die(msg):
    log('saff: FAIL: ' + msg)
    sys.exit(1)


def level(v):
    if v > 0.8 * VDD:
        return 1
    if v < 0.2 * VDD:
        return 0
    return None


def main():
    if not (HEADER and NETLIST and RUNDIR):
        die('SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run through signoff sim)')
    os.makedirs(RUNDIR, exist_ok=True)
    for src, dst in ((HEADER, 'header.spice'), (NETLIST, 'cells.spice'),
                     (os.path.join(ROOT, 'bench', 'saff.sp'), 'saff.sp')):
        dst = os.path.join(RUNDIR, dst)
        if not (os.path.exists(dst) and os.path.samefile(src, dst)):
            shutil.copy(src, dst)
    t0 = os.times()
    p = subprocess.run(['ngspice', '-b', 'saff.sp'], cwd=RUNDIR, capture_output=True, text=True)
    t1 = os.times()
    out = p.stdout + p.stderr
    with open(os.path.join(RUNDIR, 'saff.log'), 'w') as f:
        f.write(out)
    log('saff: ngspice %.1f CPU s' % (t1.children_user + t1.children_system
                                      - t0.children_user - t0.children_system))
    if p.returncode != 0 or re.search(r'(?im)^\s*(error|fatal)|aborted|RES FAIL', out):
        die('ngspice failed or a measure was not read (see saff.log)')

    def rows(key, n):
        got = []
        for m in re.finditer(r'^RES %s((?:[ \t]+\S+){%d})[ \t]*$' % (key, n), out, re.M):
            try:
                got.append([float(x) for x in m.group(1).split()])
            except ValueError:
                die('RES %s line unreadable: %s' % (key, m.group(0)))
        return got

    br = {int(r[0]): r for r in rows('BR', 5)}
    jobs = [0, 1] + [c + 2 for c in range(16) if c != CENTRE]
    missing = [j for j in jobs if j not in br]
    if missing:
        die('bisection results missing for jobs %s' % missing)
    for j in jobs:
        lo, hi = br[j][3], br[j][4]
        if lo <= -DT0 * (1 - 1e-6) or hi >= DT0 * (1 - 1e-6):
            die('job %d (trim %d): flip point at or outside +/-%g ps (bracket %g..%g ps)'
                % (j, br[j][1], DT0 * 1e12, lo * 1e12, hi * 1e12))
    a = br[0][4]                    # smallest dt known to give a valid 1
    b = br[1][3]                    # largest dt known to give a valid 0
    resolve = max(a, -b)
    offset = 0.25 * (br[0][3] + br[0][4] + br[1][3] + br[1][4])
    at = []
    for c in range(16):
        j = 0 if c == CENTRE else c + 2
        at.append(0.5 * (br[j][3] + br[j][4]))
        log('saff: trim %2d flip at %+.3f ps (bracket %+.3f..%+.3f)'
            % (c, at[c] * 1e12, br[j][3] * 1e12, br[j][4] * 1e12))
    mono = int(all(at[c + 1] > at[c] for c in range(15)))

    lev = {int(r[0]): r for r in rows('LEVEL', 3)}
    cts = {int(r[0]): r[1] for r in rows('CTS', 2)}
    pw = rows('POWER', 3)
    if sorted(lev) != [0, 1, 2, 3] or sorted(cts) != [2, 3] or len(pw) != 1:
        die('check, clock-to-sign or power results missing')
    if abs(lev[0][1] - resolve) > 1e-15 or abs(lev[1][1] + resolve) > 1e-15:
        die('check run not at +/-resolve (%g, %g against %g)' % (lev[0][1], lev[1][1], resolve))
    if level(lev[0][2]) != 1 or level(lev[1][2]) != 0:
        die('sign wrong at +/-resolve in the check run (%g V, %g V)' % (lev[0][2], lev[1][2]))
    ipw, dfall, drise = pw[0]
    if not ipw < 0 or min(cts.values()) <= 0 or min(dfall, drise) <= 0:
        die('power or clock-to-sign measure not read (%g A, %s, %g, %g)' % (ipw, cts, dfall, drise))
    late_ok = int(level(lev[2][2]) == 1 and level(lev[3][2]) == 0)

    print('resolve_ps = %.3f' % (resolve * 1e12))
    print('offset_ps = %.3f' % (offset * 1e12))
    print('trim_step_ps = %.3f' % ((at[15] - at[0]) / 15 * 1e12))
    print('trim_range_ps = %.3f' % ((at[15] - at[0]) * 1e12))
    print('trim_lo_ps = %.3f' % ((at[0] - at[CENTRE]) * 1e12))
    print('trim_hi_ps = %.3f' % ((at[15] - at[CENTRE]) * 1e12))
    print('trim_mono = %d' % mono)
    print('power_uw = %.3f' % (-ipw * VDD * 1e6))
    print('ck_to_sign_ps = %.1f' % (max(dfall, drise) * 1e12))
    print('ck_to_sign_small_ps = %.1f' % (max(cts.values()) * 1e12))
    print('sign_valid_at_fb_fall = %d' % late_ok)
    return 0


if __name__ == '__main__':
    sys.exit(main())
