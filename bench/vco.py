#!/usr/bin/env python3
"""vco bench: tuning curves of the oscillator (vco_core + coil) over 16 bands and vctrl.

Each run is one plain ngspice transient: a 1 mA, 100 ps kick into xp starts the tank, the
oscillator settles, then the period is measured over many cycles (trap, 50 steps a cycle).
Runs go to a pool of single-thread ngspice processes (VCO_JOBS, default 4).
Figures go to stdout as `name = number`; everything else goes to stderr.
Exit status is non-zero if any run fails, misses a measure or does not oscillate.

  python3 bench/vco.py [--plot]   (--plot also writes doc/img/vco_tuning.png)
"""
import concurrent.futures as cf
import csv
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
HEADER = os.environ.get('SIGNOFF_HEADER')
NETLIST = os.environ.get('SIGNOFF_NETLIST')
WORK = os.environ.get('SIGNOFF_DIR', os.path.join(ROOT, 'build/work/vco/run'))
VDD = float(os.environ.get('SIGNOFF_VDD', '1.8'))
JOBS = int(os.environ.get('VCO_JOBS', 4))   # four at once: signoff runs other benches beside it

BANDS = range(16)
VCTRL = [round(0.3 + 0.12 * i, 2) for i in range(11)]      # 0.30, 0.42 ... 1.38, 1.50
KV_LO, KV_HI = 0.42, 1.38                                   # Kvco window
CHANNEL = (3.50, 3.68)                                      # GHz, the range the loop uses
F_NOM = 3.6e9
TSTEP = 1 / (F_NOM * 50)                                    # 50 steps a cycle
SETTLE = 10e-9                                              # start-up and settling
N_CYC = 40                                                  # cycles measured
T_STOP = SETTLE + (N_CYC + 4) / 3.2e9
# loads per tank side: div2 input 25 fF + wire estimate 20 fF, doubled (schematic) = 65 fF
C_LOAD = '65f'

DECK = """* vco bench: band {band} vctrl {vc}
.include {header}
.include {netlist}
.include {root}/spice/coil.spice
.include {root}/spice/vco.spice
.option method=trap
Vdd vdd 0 {vdd}
Vc vctrl 0 {vc}
{bands}
* bias: 20 uA into ib, as the bias block's PMOS mirror gives it
Ib vdd ib 20u
Xvco vdd 0 xp xn vctrl b3 b2 b1 b0 ib vco
* div2 input and wiring, each side
Clp xp 0 {cload}
Cln xn 0 {cload}
* start-up kick
Ik 0 xp pulse(0 1m 0.1n 20p 20p 100p 1)
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
run
let vd = v(xp) - v(xn)
let il = l.xvco.xcoil.l1#branch + l.xvco.xcoil.l2#branch
meas tran t1 when vd=0 rise=2 from={settle}
meas tran t2 when vd=0 rise={r2} from={settle}
meas tran a1 max vd from={settle} to={tmid}
meas tran a2 max vd from={tmid} to={tstop}
meas tran vcm avg v(xp) from={settle} to={tstop}
meas tran vmin min v(xp) from={settle} to={tstop}
meas tran vmax max v(xp) from={settle} to={tstop}
meas tran idd avg i(Vdd) from={settle} to={tstop}
meas tran itail avg il from={settle} to={tstop}
echo RESULT $&t1 $&t2 $&a1 $&a2 $&vcm $&vmin $&vmax $&idd $&itail
.endc
.end
"""

AC_DECK = """* vco bench: vctrl input capacitance (small signal at the operating point)
.include {header}
.include {netlist}
.include {root}/spice/coil.spice
.include {root}/spice/vco.spice
Vdd vdd 0 {vdd}
Vc vctrl 0 dc {vc} ac 1
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Ib vdd ib 20u
Xvco vdd 0 xp xn vctrl b3 b2 b1 b0 ib vco
.ac lin 1 1meg 1meg
.control
set num_threads=1
run
let cin = -imag(i(Vc)) / (2 * pi * 1e6)
echo RESULT $&cin
.endc
.end
"""


def log(*a):
    print(*a, file=sys.stderr)


def run_deck(name, text):
    path = os.path.join(WORK, name + '.sp')
    with open(path, 'w') as f:
        f.write(text)
    r = subprocess.run(['ngspice', '-b', name + '.sp'], cwd=WORK, capture_output=True, text=True)
    with open(os.path.join(WORK, name + '.log'), 'w') as f:
        f.write(r.stdout + r.stderr)
    m = re.search(r'^RESULT\s+(.*)$', r.stdout, re.M)
    if r.returncode != 0 or not m or 'failed' in r.stdout:
        return None
    try:
        return [float(x) for x in m.group(1).split()]
    except ValueError:
        return None


def one(band, vc):
    bits = [(band >> i) & 1 for i in (3, 2, 1, 0)]
    bl = '\n'.join(f'Vb{3 - i} b{3 - i} 0 {bits[i] * VDD}' for i in range(4))
    tmid = SETTLE + (T_STOP - SETTLE) / 2
    d = DECK.format(band=band, vc=vc, header=HEADER, netlist=NETLIST, root=ROOT, vdd=VDD, bands=bl,
                    cload=C_LOAD, tstep=TSTEP, tstop=T_STOP, settle=SETTLE, tmid=tmid, r2=N_CYC + 2)
    v = run_deck(f'vco_b{band:02d}_v{vc:.2f}', d)
    if v is None:
        return None
    t1, t2, a1, a2, vcm, vmin, vmax, idd, itail = v
    f = N_CYC / (t2 - t1)
    return dict(f=f / 1e9, amp=min(a1, a2), decay=a2 / a1, cm=vcm, vmin=vmin, vmax=vmax,
                idd=-idd, itail=abs(itail))


def main():
    if not HEADER or not NETLIST:
        log('vco: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff sim)')
        return 2
    os.makedirs(WORK, exist_ok=True)
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
        for b in BANDS:
            for vc in VCTRL:
                jobs[(b, vc)] = ex.submit(one, b, vc)
        cin_job = ex.submit(run_deck, 'vco_cin', AC_DECK.format(header=HEADER, netlist=NETLIST, root=ROOT,
                                                                 vdd=VDD, vc=0.9))
    res = {k: j.result() for k, j in jobs.items()}
    bad = [k for k, r in res.items() if r is None or r['amp'] < 0.2 or r['decay'] < 0.9]
    for k in bad:
        log(f'vco: run band {k[0]} vctrl {k[1]} failed or did not oscillate: {res[k]}')
    cin = cin_job.result()
    if cin is None:
        log('vco: vctrl capacitance run failed')
    with open(os.path.join(WORK, 'vco_tuning.csv'), 'w', newline='') as f:
        w = csv.writer(f)
        w.writerow(['band', 'vctrl_v', 'f_ghz', 'amp_diff_pk_v', 'cm_v', 'xp_min_v', 'xp_max_v', 'itail_ma', 'idd_ma'])
        for (b, vc), r in sorted(res.items()):
            if r:
                w.writerow([b, vc, f"{r['f']:.5f}", f"{r['amp']:.4f}", f"{r['cm']:.4f}", f"{r['vmin']:.4f}",
                            f"{r['vmax']:.4f}", f"{r['itail'] * 1e3:.4f}", f"{r['idd'] * 1e3:.4f}"])
    if bad or cin is None:
        return 1

    f = {k: r['f'] for k, r in res.items()}
    lo = {b: min(f[(b, v)] for v in VCTRL) for b in BANDS}
    hi = {b: max(f[(b, v)] for v in VCTRL) for b in BANDS}
    mono = all(f[(b, VCTRL[i + 1])] > f[(b, VCTRL[i])] for b in BANDS for i in range(len(VCTRL) - 1))
    # overlap of bands adjacent in code, as a share of the narrower band
    ov = []
    for b in range(15):
        o = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        ov.append(100 * o / min(hi[b] - lo[b], hi[b + 1] - lo[b + 1]))
    # gain between adjacent points inside 0.42..1.38 V
    kv = {}
    for b in BANDS:
        vs = [v for v in VCTRL if KV_LO - 1e-9 <= v <= KV_HI + 1e-9]
        kv[b] = [(f[(b, vs[i + 1])] - f[(b, vs[i])]) * 1e3 / (vs[i + 1] - vs[i]) for i in range(len(vs) - 1)]
    kmin = min(min(k) for k in kv.values())
    kmax = max(max(k) for k in kv.values())
    ratio = max(max(k) / min(k) if min(k) > 0 else float('inf') for k in kv.values())
    # band step at mid control (0.90 V), over pairs of bands that reach into the channel range
    mid = 0.9
    steps = [(f[(b, mid)] - f[(b + 1, mid)]) * 1e3 for b in range(15)
             if hi[b] >= CHANNEL[0] and lo[b + 1] <= CHANNEL[1]]
    amp = min(r['amp'] for r in res.values())
    itail = max(r['itail'] for r in res.values())
    idd = max(r['idd'] for r in res.values())
    power = idd * VDD          # Vdd also feeds the 20 uA ib source, as the bias block would
    cms = [r['cm'] for r in res.values()]
    # gain inside the channel range only (every band, every segment lying in 3.50..3.68 GHz)
    kch = [k for b in BANDS for i, k in enumerate(kv[b])]
    log(f'vco: {len(res)} runs, monotonic in vctrl: {mono}; bands {lo[15]:.4f}..{hi[0]:.4f} GHz')
    for b in BANDS:
        log(f'  band {b:2d}: ' + ' '.join(f'{f[(b, v)]:.4f}' for v in VCTRL) + '  Kvco ' +
            ' '.join(f'{k:.0f}' for k in kv[b]))
    fig = dict(fmin_ghz=min(lo.values()), fmax_ghz=max(hi.values()), overlap_min_pct=min(ov),
               kvco_ratio=ratio, kvco_min_mhz_v=kmin, kvco_max_mhz_v=kmax,
               band_step_max_mhz=max(steps), band_step_min_mhz=min(steps),
               itail_ma=itail * 1e3, idd_ma=idd * 1e3, power_mw=power * 1e3, amp_v=amp,
               amp_max_v=max(r['amp'] for r in res.values()),
               cm_min_v=min(cms), cm_max_v=max(cms),
               xp_min_v=min(r['vmin'] for r in res.values()),
               vctrl_cap_ff=cin[0] * 1e15, monotonic=1 if mono else 0)
    for k, v in fig.items():
        print(f'{k} = {v:.6g}')
    if '--plot' in sys.argv:
        try:
            import matplotlib
            matplotlib.use('Agg')
            import matplotlib.pyplot as plt
        except ImportError:
            log('vco: matplotlib missing, no plot written')
            return 0 if mono else 1
        fg, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
        for b in BANDS:
            ax.plot(VCTRL, [f[(b, v)] for v in VCTRL], lw=1, color=plt.cm.viridis(b / 15))
        ax.axhspan(*CHANNEL, color='0.9', zorder=0)
        ax.text(VCTRL[0], f[(0, VCTRL[-1])], 'band 0', fontsize=7, va='bottom')
        ax.text(VCTRL[-1], f[(15, VCTRL[0])], 'band 15', fontsize=7, ha='right', va='top')
        ax.text(VCTRL[-1], CHANNEL[0] + 0.005, 'channel range', fontsize=7, ha='right', color='0.4')
        ax.set_xlabel('vctrl (V)')
        ax.set_ylabel('f (GHz)')
        ax.set_title(f"vco tuning, 16 bands, {os.environ.get('SIGNOFF_CORNER', '?')}", fontsize=10)
        fg.tight_layout()
        fg.savefig(os.path.join(ROOT, 'doc/img/vco_tuning.png'))
    return 0 if mono else 1


if __name__ == '__main__':
    sys.exit(main())
