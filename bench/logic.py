#!/usr/bin/env python3
"""logic bench: tanktune's logic (rtl/) closed around the real-number analog model.

Verilator (--binary --timing, -j1) builds bench/logic/tb_logic.sv with rtl/*.sv,
model/rn/*.sv and one parameter file; the bench builds it once for each corner's parameter file
(model/params/tt_params_tt.sv, _ss.sv, _ff.sv) and runs every case in tests/cases/logic/*.case
with each, one run of the binary a case, bounded by simulated reference cycles.  Icarus runs
bench/logic/tb_units.sv (the dividers gain_scale and pump_trim against their equations, its
mismatches counted in failures) and bench/logic/tb_reset.sv, the reset test of the whole logic.
Prints, for signoff (rows logic_bench and logic_reset):
    failures_tt, failures_ss, failures_ff = n   failed checks with each parameter file
    failures = N          failed checks over all three and the unit test (each missed case is
                          named above it with its parameter file and reason)
    unknown_outputs = N   X or Z bits on tt_logic's outputs after reset (Icarus)
Exits non-zero when a build or a run fails or a figure is missing.  --params FILE runs the cases
with that one file only (for design work; the sign-off run takes all three).

From reset: every run starts from the IP's reset values; the bench writes the channel
(registers 0, 1) after the reset's release (and after a case's reset pulse), and nothing else
unless the case asks for a host write: gain_preset_pct (the word and range trim below),
cal_at, w1c_calfail_at, write_at.  Between writes it reads register 8 (status) every cycle.

Model assertions: each model prints "ASSERT <block>.<check>: <message>" once an episode; the
bench counts the lines of each run by name.  A case lists the names it expects in expect_assert
(a comma list); a firing it does not list is a failure, and so is a listed name that never fires.

Lock-time mode (tanktune interfaces: the logic bench's run mode, for the model bench):
    python3 bench/logic.py --lock-time --params FILE --channel-mhz F --phase-deg P --workdir DIR
                           [--cycles N]
runs N reference cycles (8000 by default) from the reset values with only the channel written,
exits 0 when the run completed and its RESULT line was read (locked or not), and prints
    locked       1: lock raised and held to the run's end
    lock_us      (only when locked and within 10 ppm) the later of freq10_us and flag_us
    freq10_us    from reset release (the bench's 4th reference edge) to the last divider edge
                 at which the LO's mean phase against the channel's ideal over the last 128
                 edges differs from its mean over the 128 before by more than 10 ppm of 128
                 reference periods (10.7 ps), over every alignment of the windows: the time from
                 which the LO stays within 10 ppm of the channel (the specification's row
                 lock_time). The phase is the oscillator model's own (its LO cycles at each
                 divider edge against the channel's frequency, tb_logic), not fb's: in lock fb
                 follows ref while the DTC's mean delay moves, and the LO takes up the move.
                 -1 when that edge lies in the run's last 1000 cycles (not shown settled)
    flag_us      from reset release to the lock flag's first rise; -1: never
    gain_word, rtrim, trim   the word and trims tt_fb runs with at the run's end
    learnt       register 8 bit 11 at the end; learnt_us, its rise from reset release (-1: never)
    retries      register 8 bits 14:12 at the end (the never-locked watchdog's count)
    pair_steps   the band search's pair steps in its last search; band, the band at the end
    assert_fires the model assertions' lines, and assert_<block>.<check> = n for each name fired
so lock_us includes the bias and DTC start-up (the models' times), the band search with the
band's gain, the pump trim and the loop's settling.  The start phase P delays the analog IP's
enable by P/360 of a reference period, so the oscillator and divider start at that phase of the
reference.  The binary is built in DIR and built again only when its sources, the parameter
file or the build command change (a stamp beside it); a run writes nothing else there.

Case file: lines "key = value"; keys: channel_mhz (or band_pair = b with gap_frac = g: the LO
channel whose oscillator target lies the fraction g of the way from band b's frequency at 0.9 V
to band b + 1's, from the parameter file's curves; or band_pair with near = b or b + 1: the target
placed near that band so that the nearer band is decidable, see channel_of), phase_deg, cycles;
host writes: gain_preset_pct (registers 5 and 6 after the channel: the word at the logic's
calibration channel, 1770 MHz, 16 T_LO(1770 MHz) / LSB from the fitted LSB, times (1 +
gain_preset_pct / 100), with the range trim that LSB belongs to, DTC_RTRIM_FIT), cal_at (a
calibration request at that cycle), w1c_calfail_at (register 8 written with bit 1 set), write_at
with write_mhz (a channel write); fault inputs vco_shift_ppm, vco_kscale_pct, hold, hold_mv,
dtc_scale_pct, slip_at, slip_ppm, slip_len, reset_at, drift_at, drift_ppm, drift_len (the
oscillator drifting by drift_ppm over drift_len cycles, then staying), start_late_ns (no fb edge
and no ready reach the logic until that long after the analog IP's enable), ready_tied (1: the
logic's ready input tied high), shift_search_ppm (the oscillator shifted until the loop first
closes, then restored).  Checks:
expect_lock (1: locked at the end, 0: lock never raised), expect_cal_fail (0/1, register 8
bit 1 at the end), expect_learnt (0/1, register 8 bit 11 at the end), expect_retries_min (register
8 bits 14:12 at the end, at least), expect_search_after_ready (1: the first band search opens
after ready reached the logic), expect_assert (see above),
expect_gain_learnt (1: the word ends within half the error of the word the channel started with,
of the least-squares gain at the channel), expect_gain_held (1: the word at the end equals the
word at the first lock), expect_gain_near = n (the word at the end within n LSB of the fitted
gain at the channel), expect_gain_near_pct = p (the word at the end within p % of the
least-squares word at the channel it ends on and at the range trim it ends with, see gain_ls),
expect_band (a list of allowed codes), expect_nearer (1: the band is the nearer of b and b + 1
at 0.9 V; the case must be decidable, the two distances 2 counts of 512 cycles apart or more),
expect_lock_us_max (the lock-time mode's lock_us, LO within 10 ppm and the flag, at most this
from reset release), expect_tie_rule (1: the band is the one of the pair measured last, c and c + 1, with the
smaller |dev|, c + 1 on equal |dev|, and one of b, b + 1), expect_icp (1: the pump code is round(DN / gdev) - 8 of the logic's own
band-gain count, which lies within 1 count of the curves' 512 (F(1.38 V) - F(0.42 V)) / (2 N
f_ref)), icp_min, expect_relock (1: lock lost after the event and raised again), expect_lost_by,
vctrl_mv_min, vctrl_mv_max.
"""
import argparse, glob, hashlib, os, re, resource, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREF = 120e6
F_CAL_MHZ = 1770.0       # the logic's calibration channel, N = 14.75 (rtl/tt_logic.sv N_CAL)
DN = 142                 # pump-trim target at reset (rtl/regs.sv; model/loop.py reads it there)
# Firings counted and printed but not failed (pending model-acquisition-vctrl-range and
# preset-dtc-code-step): vco.vctrl_range while the loop pulls in after closing, lock still 0 (the
# pump at its rail drives vctrl 0-0.3 V below the oscillator's fitted 0.30 V for 0.1-0.6 us: note
# "Model: the acquisition from preset leaves the oscillator's fitted vctrl range"), and
# dtc.code_stable in PRESET or under the IP's reset (tt_fb's reset sets the code to 128 while the
# DTC may be ramping, with the loop open and no count running). The same firing in lock, or
# elsewhere, is a failure; every other assertion is judged by the case's expect_assert.
TRANSIENT_FIRINGS = ('acquisition.vco.vctrl_range', 'preset.dtc.code_stable')
NEAR_MARGIN = 2.5        # counts of 512 between the two bands' distances in a 'near' case
CORNERS = ('tt', 'ss', 'ff')
RESET_CYCLES = 4         # reset is released at the bench's 4th reference edge


def sh(cmd, cwd=None):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def build(params, workdir):
    """Verilator build of tb_logic with one parameter file, in workdir/vl.  Built again only when
    a source, the parameter file or the command changes (the stamp beside the binary)."""
    os.makedirs(workdir, exist_ok=True)
    srcs = [params] + sorted(glob.glob(os.path.join(ROOT, 'model/rn/*.sv'))) + \
        sorted(glob.glob(os.path.join(ROOT, 'rtl/*.sv'))) + [os.path.join(ROOT, 'bench/logic/tb_logic.sv')]
    cmd = ['verilator', '--binary', '--timing', '-j', '1', '-Wno-fatal', '-Wno-lint', '-Wno-style',
           '--top-module', 'tb_logic', '-Mdir', os.path.join(workdir, 'vl'), '-o', 'tb_logic'] + srcs
    h = hashlib.sha256(' '.join(cmd).encode())
    for f in srcs:
        h.update(open(f, 'rb').read())
    exe, stamp = os.path.join(workdir, 'vl', 'tb_logic'), os.path.join(workdir, 'vl', 'tb_logic.stamp')
    if os.path.exists(exe) and os.path.exists(stamp) and open(stamp).read() == h.hexdigest():
        return exe
    if os.path.exists(stamp):
        os.remove(stamp)
    rc, out = sh(cmd)
    if rc != 0 or not os.path.exists(exe):
        sys.stderr.write(out[-3000:])
        sys.exit(f'logic: Verilator build failed ({os.path.basename(params)})')
    open(stamp, 'w').write(h.hexdigest())
    return exe


def param(params, name, default=None):
    m = re.search(r'\b%s\s*=\s*([-+0-9.eE]+)' % name, open(params).read())
    if not m:
        if default is not None:
            return default
        sys.exit(f'logic: {name} not in {params}')
    return float(m.group(1))


def channel(f_mhz):
    n = f_mhz * 1e6 / FREF
    nint = int(n)
    frac = int(round((n - nint) * 65536))
    if frac == 65536:
        nint, frac = nint + 1, 0
    return nint, frac


def gain_ideal(params, f_mhz):
    """Gain word, 1/16 code per LO period, from the fitted DTC LSB (at the range trim DTC_RTRIM_FIT,
    the host preset's; real)."""
    return 16 / (f_mhz * 1e6) / param(params, 'DTC_LSB_S')


def lsb_at(params, rtrim, scale=1.0):
    """The model's DTC LSB at a range trim: the parameter file's per-trim table DTC_LSB_RTRIM_S
    where it has one, else dtc_rn's equation LSB (1 + DTC_RTRIM_UNIT (rtrim - DTC_RTRIM_FIT)),
    times the case's dtc_scale."""
    s = open(params).read()
    m = re.search(r"DTC_LSB_RTRIM_S\s*\[8\]\s*=\s*'\{([^}]*)\}", s)
    if m:
        t = [float(x) for x in m.group(1).split(',')]
        if len(t) != 8:
            sys.exit(f'logic: DTC_LSB_RTRIM_S not read from {params}')
        return t[rtrim] * scale
    return param(params, 'DTC_LSB_S') * (1 + param(params, 'DTC_RTRIM_UNIT') *
                                         (rtrim - param(params, 'DTC_RTRIM_FIT'))) * scale


def gain_ls(params, f_mhz, rtrim=None, scale=1.0, cycles=4000):
    """The word the gain tap should reach on channel f at a range trim (the fit's by default): 16
    T_LO over the DTC's effective LSB, the least-squares slope of the model's delay (LSB at that
    trim and the INL table) over the codes the channel's residues visit (the accumulator run for
    `cycles` edges at the nominal word)."""
    s = open(params).read()
    if rtrim is None:
        rtrim = int(param(params, 'DTC_RTRIM_FIT'))
    lsb = lsb_at(params, rtrim, scale)
    m = re.search(r"DTC_INL_S \[256\] = '\{([^}]*)\}", s)
    inl = [float(x) for x in m.group(1).split(',')] if m else [0.0] * 256
    if len(inl) != 256:
        sys.exit(f'logic: DTC_INL_S not read from {params}')
    _, frac = channel(f_mhz)
    g = 16 / (f_mhz * 1e6) / lsb
    acc, codes = 32768, []
    for _ in range(cycles):
        acc = (acc + frac) % 65536
        codes.append(min(255, max(0, int(acc / 65536 * g / 16))))   # rtl/accum.sv: x = r gain / 16
    n = len(codes)
    mx = sum(codes) / n
    sxx = sum((k - mx) ** 2 for k in codes)
    if sxx == 0:
        return g
    my = sum(k * lsb + inl[k] for k in codes) / n
    slope = sum((k - mx) * (k * lsb + inl[k] - my) for k in codes) / sxx
    return 16 / (f_mhz * 1e6) / slope


def curves(params):
    s = open(params).read()
    v = [float(x) for x in re.search(r"VCO_VCTRL_V \[NV\] = '\{([^}]*)\}", s).group(1).split(',')]
    body = s.split('VCO_F_HZ')[1].split('};')[0]
    rows = [[float(x) for x in r.split(',')] for r in re.findall(r"'\{([0-9eE+.,\s-]+)\}", body)]
    if len(rows) != 16 or any(len(r) != len(v) for r in rows):
        sys.exit(f'logic: oscillator curves not read from {params}')
    return v, rows


def f_at(v, row, x):
    for i in range(len(v) - 1):
        if v[i] <= x <= v[i + 1]:
            return row[i] + (row[i + 1] - row[i]) * (x - v[i]) / (v[i + 1] - v[i])
    sys.exit(f'logic: {x} V outside the curves')


def channel_of(case, params):
    """The case's LO channel in MHz.  band_pair = b with gap_frac = g: the oscillator target the
    fraction g of the way from band b's frequency at 0.9 V to band b + 1's; with near = b (or
    b + 1) in place of gap_frac: the target as near that band as makes the nearer band
    decidable by the 512-cycle counts (the two distances NEAR_MARGIN counts apart; at the band
    itself when the bands are closer than that)."""
    if 'band_pair' in case:
        v, rows = curves(params)
        b = int(case['band_pair'])
        fb0, fb1 = f_at(v, rows[b], 0.9), f_at(v, rows[b + 1], 0.9)
        if 'near' in case:
            gap = 512 * (fb0 - fb1) / ((fb0 + fb1) / 2)        # the bands' distance in counts
            g = max(0.0, (1 - NEAR_MARGIN / gap) / 2)
            if int(case['near']) == b + 1:
                g = 1 - g
        else:
            g = float(case['gap_frac'])
        return ((1 - g) * fb0 + g * fb1) / 2e6
    return float(case['channel_mhz'])


def run(exe, case, params, workdir):
    """One run of the binary; returns (RESULT figures, assertion counts by name, channel MHz),
    or None when the run failed or printed no RESULT line."""
    f = channel_of(case, params)
    nint, frac = channel(f)
    args = [exe, f'+nint={nint}', f'+frac={frac}', f'+cycles={int(case.get("cycles", 16000))}',
            f'+phase_ps={int(round(float(case.get("phase_deg", 0)) / 360 / FREF * 1e12))}']
    if 'gain_preset_pct' in case:
        # a host preset: the word at 1770 MHz and the range trim the fitted LSB belongs to
        # (DTC_RTRIM_FIT), one preset (a word from the LSB at trim 7 with trim 4 would be 60 % off)
        g0 = min(4095, int(round(gain_ideal(params, F_CAL_MHZ) * (1 + float(case['gain_preset_pct']) / 100))))
        args += [f'+gain={g0}', f'+rtrim={int(param(params, "DTC_RTRIM_FIT"))}']
    for k in ('vco_shift_ppm', 'vco_kscale_pct', 'hold', 'hold_mv', 'dtc_scale_pct', 'write_at', 'slip_at',
              'slip_ppm', 'slip_len', 'reset_at', 'cal_at', 'drift_at', 'drift_ppm', 'drift_len',
              'w1c_calfail_at', 'start_late_ns', 'ready_tied', 'shift_search_ppm', 'trace'):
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
    r = {k: int(v) for k, v in re.findall(r'(\w+)=(-?\d+)', m.group(1))}
    asserts = {}
    lock, state, rst = 0, 0, 0
    for line in out.splitlines():
        m = re.match(r'PHASE lock=(\d+) state=(\d+) rst_n=(\d+)', line)
        if m:
            lock, state, rst = int(m.group(1)), int(m.group(2)), int(m.group(3))
            continue
        m = re.match(r'ASSERT ([\w.]+):', line)
        if not m:
            continue
        name = m.group(1)
        # two firings that come with the sequence itself, counted apart (see TRANSIENT_FIRINGS)
        if name == 'vco.vctrl_range' and not lock and state in (5, 6):
            name = 'acquisition.vco.vctrl_range'
        elif name == 'dtc.code_stable' and (state == 2 or not rst):
            name = 'preset.dtc.code_stable'
        asserts[name] = asserts.get(name, 0) + 1
    if re.search(r'^ASSERT(?! [\w.]+:)', out, re.M):
        asserts['unparsed'] = asserts.get('unparsed', 0) + 1     # an ASSERT line not in the form
    return r, asserts, f


def read_case(path):
    c = {}
    for line in open(path):
        line = line.split('#')[0].strip()
        if line:
            k, v = [s.strip() for s in line.split('=', 1)]
            c[k] = v
    return c


def check(case, r, asserts, f, params):
    """The case's checks on one run; returns the list of misses."""
    bad = []
    scale = float(case.get('dtc_scale_pct', 100)) / 100
    if case.get('expect_gain_learnt') == '1':
        g_l = gain_ls(params, f, r['rtrim'], scale)
        g0 = r['gain_start']
        if not abs(r['gain'] - g_l) * 2 < abs(g0 - g_l):
            bad.append(f'gain word {r["gain"]} not within half its start error of {g_l:.1f} (start {g0})')
    f_end = float(case.get('write_mhz', f))
    if 'expect_gain_near' in case:
        # at the channel the run ends on (after a channel write, the written one): the word
        # learnt at learnt_at_mhz, at the range trim the run ends with, scaled as T_LO; or
        # without it the fitted LSB's word (the host's preset)
        if 'learnt_at_mhz' in case:
            fl = float(case['learnt_at_mhz'])
            g_end = gain_ls(params, fl, r['rtrim'], scale) * fl / f_end
        else:
            g_end = gain_ideal(params, f_end)
        if not abs(r['gain'] - g_end) <= float(case['expect_gain_near']):
            bad.append(f'gain word {r["gain"]} not within {case["expect_gain_near"]} LSB of {g_end:.1f}')
    if 'expect_gain_near_pct' in case:
        g_end = gain_ls(params, f_end, r['rtrim'], scale)
        if not abs(r['gain'] - g_end) <= float(case['expect_gain_near_pct']) / 100 * g_end:
            bad.append(f'gain word {r["gain"]} not within {case["expect_gain_near_pct"]} % of '
                       f'{g_end:.1f} (least squares at {f_end:.4f} MHz, rtrim {r["rtrim"]})')
    if r['x_outputs']:
        bad.append(f'{r["x_outputs"]} cycles with unknown outputs')
    if 'expect_lock' in case:
        if case['expect_lock'] == '1' and not r['lock_end']:
            bad.append('not locked at the end')
        if case['expect_lock'] == '0' and r['first_lock'] >= 0:
            bad.append(f'lock raised at ref cycle {r["first_lock"]}')
    if 'expect_cal_fail' in case and int(case['expect_cal_fail']) != r['cal_fail']:
        bad.append(f'cal_fail {r["cal_fail"]} (register 8 bit 1)')
    if 'expect_learnt' in case and int(case['expect_learnt']) != r['learnt']:
        bad.append(f'learnt {r["learnt"]} (register 8 bit 11)')
    if 'expect_retries_min' in case and r['retries'] < int(case['expect_retries_min']):
        bad.append(f'retries {r["retries"]} (register 8 bits 14:12) under {case["expect_retries_min"]}')
    if case.get('expect_search_after_ready') == '1' and not (0 <= r['ready_at'] < r['bs_open']):
        bad.append(f'band search opened at cycle {r["bs_open"]}, ready reached the logic at {r["ready_at"]}')
    want_a = [a.strip() for a in case.get('expect_assert', '').split(',') if a.strip()]
    for a, n in sorted(asserts.items()):
        if a not in want_a and a not in TRANSIENT_FIRINGS:
            bad.append(f'assertion {a} fired {n} times, not expected')
    for a in want_a:
        if a not in asserts:
            bad.append(f'assertion {a} expected, never fired')
    if 'expect_band' in case:
        ok = [int(b) for b in case['expect_band'].split(',')]
        if r['band'] not in ok:
            bad.append(f'band {r["band"]} not in {ok}')
    if case.get('expect_relock') == '1' and (r['lost_at'] < 0 or r['relock'] < 0):
        bad.append(f'lock lost at {r["lost_at"]}, relocked at {r["relock"]}')
    if case.get('expect_gain_held') == '1' and r['gain'] != r['gain_lock']:
        bad.append(f'gain word {r["gain"]} moved from {r["gain_lock"]} at the first lock')
    if 'band_pair' in case and (case.get('expect_nearer') == '1' or case.get('expect_tie_rule') == '1'):
        v, rows = curves(params)
        b = int(case['band_pair'])
        n = f * 1e6 / FREF
        d = [512 * (f_at(v, rows[k], 0.9) / (2 * n * FREF) - 1) for k in (b, b + 1)]
        if case.get('expect_nearer') == '1':
            if abs(abs(d[0]) - abs(d[1])) < 2:
                bad.append(f'case not decidable with these parameters (|dev| {abs(d[0]):.2f}, {abs(d[1]):.2f} counts)')
            else:
                want = b if abs(d[0]) < abs(d[1]) else b + 1
                if r['band'] != want:
                    bad.append(f'band {r["band"]}, the nearer is {want} (dev {d[0]:.2f}, {d[1]:.2f} counts at 0.9 V)')
        if case.get('expect_tie_rule') == '1':
            # the rule on the pair the search measured last (b, b + 1, or a neighbouring pair
            # when a 512-cycle count of a band within one count of the target read the other
            # way), and the band one of the two around the target
            c = r['pair_c']
            want = c if abs(r['dev_c']) < abs(r['dev_c1']) else c + 1
            if r['band'] != want:
                bad.append(f'band {r["band"]} against the tie rule on pair {c}, {c + 1}, dev {r["dev_c"]}, {r["dev_c1"]}')
            if r['band'] not in (b, b + 1):
                bad.append(f'band {r["band"]} not one of {b}, {b + 1} around the target')
    if case.get('expect_icp') == '1':
        v, rows = curves(params)
        n = f * 1e6 / FREF
        k = float(case.get('vco_kscale_pct', 100)) / 100
        gm = 512 * k * (f_at(v, rows[r['band']], 1.38) - f_at(v, rows[r['band']], 0.42)) / (2 * n * FREF)
        want = 15 if r['gdev'] <= 0 else min(15, max(0, (DN + r['gdev'] // 2) // r['gdev'] - 8))
        if abs(r['gdev'] - gm) > 1:
            bad.append(f'band gain count {r["gdev"]} not within 1 of {gm:.2f}')
        if r['icp'] != want:
            bad.append(f'pump code {r["icp"]}, not {want} from the gain count {r["gdev"]}')
    if 'icp_min' in case and r['icp'] < int(case['icp_min']):
        bad.append(f'pump code {r["icp"]} under {case["icp_min"]}')
    if 'vctrl_mv_min' in case and not (int(case['vctrl_mv_min']) <= r['vctrl_mv'] <= int(case['vctrl_mv_max'])):
        bad.append(f'vctrl {r["vctrl_mv"]} mV outside {case["vctrl_mv_min"]}-{case["vctrl_mv_max"]}')
    if 'expect_lock_us_max' in case:
        # the lock-time mode's figure (lock_figures below); a run that never shows it misses
        lim = float(case['expect_lock_us_max'])
        locked, f10, flag, lock_us = lock_figures(r, int(case.get('cycles', 16000)))
        if lock_us is None:
            bad.append(f'no lock time: flag at cycle {r["first_lock"]}, LO off 10 ppm at {r["settle10"]}')
        elif lock_us > lim:
            bad.append(f'lock time {lock_us:.2f} us over {lim:g} (LO within 10 ppm from {f10:.2f}, flag {flag:.2f})')
    if case.get('expect_lost_by'):
        if r['lost_at'] < 0 or r['lost_at'] > int(case['expect_lost_by']):
            bad.append(f'lock lost at {r["lost_at"]}, not by {case["expect_lost_by"]}')
    return bad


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


def unit_test(workdir):
    """Icarus: the dividers gain_scale and pump_trim against their equations."""
    vvp = os.path.join(workdir, 'tb_units.vvp')
    rc, out = sh(['iverilog', '-g2012', '-o', vvp, os.path.join(ROOT, 'bench/logic/tb_units.sv'),
                  os.path.join(ROOT, 'rtl/gain_scale.sv'), os.path.join(ROOT, 'rtl/pump_trim.sv')])
    if rc != 0:
        sys.stderr.write(out)
        return None
    rc, out = sh(['vvp', '-n', vvp])
    m = re.search(r'^unit_failures = (\d+)', out, re.M)
    if rc != 0 or not m:
        return None
    sys.stdout.write(''.join(l + '\n' for l in out.splitlines() if l.startswith(('gain_scale:', 'pump_trim:'))))
    return int(m.group(1))


def us(c):
    return (c - RESET_CYCLES) / FREF * 1e6


def lock_figures(r, cyc):
    """The lock-time mode's figures of one run of cyc cycles: locked (0/1), freq10_us and flag_us
    (-1: not shown), and lock_us, the later of the two, or None unless locked and settled."""
    locked = int(r['first_lock'] >= 0 and r['lock_end'] == 1)
    settled = 0 <= r['settle10'] <= cyc - 1000
    f10 = us(r['settle10']) if settled else -1.0
    flag = us(r['first_lock']) if r['first_lock'] >= 0 else -1.0
    return locked, f10, flag, (max(f10, flag) if locked and settled else None)


def lock_time(a, wd, params):
    exe = build(params, wd)
    cyc = a.cycles
    res = run(exe, {'channel_mhz': a.channel_mhz, 'phase_deg': a.phase_deg, 'cycles': cyc}, params, wd)
    if res is None:
        sys.exit('logic: the lock-time run failed or printed no RESULT line')
    r, asserts, _ = res
    locked, f10, flag, lock_us = lock_figures(r, cyc)
    print(f'locked = {locked}')
    if lock_us is not None:
        print(f'lock_us = {lock_us:.3f}')
    print(f'freq10_us = {f10:.3f}')
    print(f'flag_us = {flag:.3f}')
    print(f'gain_word = {r["gain"]}')
    print(f'rtrim = {r["rtrim"]}')
    print(f'trim = {r["trim"]}')
    print(f'learnt = {r["learnt"]}')
    print(f'learnt_us = {us(r["learnt_at"]) if r["learnt_at"] >= 0 else -1.0:.3f}')
    print(f'retries = {r["retries"]}')
    print(f'pair_steps = {r["pair_steps"]}')
    print(f'band = {r["band"]}')
    print(f'assert_fires = {sum(asserts.values())}')
    for k, n in sorted(asserts.items()):
        print(f'assert_{k} = {n}')


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--lock-time', action='store_true')
    ap.add_argument('--params', default=None,
                    help='one parameter file (lock-time mode: tt_params_tt.sv by default; the bench: all three)')
    ap.add_argument('--channel-mhz', type=float, default=1776.0)
    ap.add_argument('--phase-deg', type=float, default=0.0)
    ap.add_argument('--cycles', type=int, default=8000)
    ap.add_argument('--workdir', default=os.environ.get('SIGNOFF_DIR', os.path.join(ROOT, 'build/logic')))
    a = ap.parse_args()
    wd = os.path.abspath(a.workdir)
    if a.lock_time:
        lock_time(a, wd, os.path.abspath(a.params or os.path.join(ROOT, 'model/params/tt_params_tt.sv')))
        return
    if a.params:
        sets = [(re.sub(r'^tt_params_|\.sv$', '', os.path.basename(a.params)), os.path.abspath(a.params))]
    else:
        sets = [(c, os.path.join(ROOT, f'model/params/tt_params_{c}.sv')) for c in CORNERS]
    cases = sorted(glob.glob(os.path.join(ROOT, 'tests/cases/logic/*.case')))
    fails, missed, per = 0, [], {}
    for corner, params in sets:
        if not os.path.exists(params):
            sys.exit(f'logic: parameter file {params} missing')
        cwd = os.path.join(wd, corner)
        exe = build(params, cwd)
        per[corner] = 0
        for path in cases:
            name = os.path.basename(path)[:-5]
            case = read_case(path)
            res = run(exe, case, params, cwd)
            if res is None:
                bad = ['the run failed']
            else:
                bad = check(case, *res, params)
                r = res[0]
            line = f'case {name} [{os.path.basename(params)}]: ' + ('pass' if not bad else 'MISS: ' + '; '.join(bad))
            if res is not None:
                line += '  (' + ' '.join(f'{k}={r[k]}' for k in r) + \
                        (' asserts=' + ','.join(f'{k}:{n}' for k, n in sorted(res[1].items())) if res[1] else '') + ')'
            print(line)
            if bad:
                per[corner] += len(bad)
                missed.append(f'{name} [{corner}]')
        fails += per[corner]
    u = unit_test(wd)
    if u is None:
        print('case units: MISS: the Icarus unit test of gain_scale and pump_trim failed to run')
        u = 1
    else:
        print(f'case units: {"pass" if u == 0 else "MISS"} (gain_scale and pump_trim against their equations: {u} mismatches)')
    if u:
        missed.append('units')
    fails += u
    print('missed cases: ' + (', '.join(missed) if missed else 'none'))
    for corner in per:
        print(f'failures_{corner} = {per[corner]}')
    print(f'failures = {fails}')
    u = reset_test(wd)
    if u is None:
        sys.exit('logic: the Icarus reset test failed to run')
    print(f'unknown_outputs = {u}')
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f'logic: CPU {ru.ru_utime + ru.ru_stime:.1f} s in builds and runs ({len(sets)} parameter files, {len(cases)} cases each)')


if __name__ == '__main__':
    main()
