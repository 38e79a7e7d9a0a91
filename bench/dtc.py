#!/usr/bin/env python3
"""dtc bench: constant-slope digital-to-time converter (cell dtc).

Command bench (signoff: command = "python3 bench/dtc.py", cell = ["dtc"]).
Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, takes the
supply from $SIGNOFF_VDD. Prints figures as `name = number` on stdout and
nothing else of that form; chatter goes to stderr. Exits non-zero when a
simulation fails or a measure it uses is missing.

The deck is a plain ngspice file, bench/dtc.sp, that runs as it stands from the
run folder; this script only writes its includes (dtc_models.spice,
dtc_cells.spice, dtc_run.spice: range trim and cycle count) and its code list
(dtc_codes.txt), runs it, and reads the table it prints. Runs, one ngspice at a
time, single thread, bounded by count (about 320 conversions a corner):
  0. start  : bench/dtc_start.sp, the bias filter's start-up from the arrival of
              the 20 uA (ready_ns: ibf within 0.2 mV, 0.1 % of the gain, for
              good; bypass_off_ns: the start-up bypass opening; port_ready_ns: the
              leaf's ready port rising, the DTC's share of the IP's ready); 8 us,
              no clock.
  1. trim   : codes 0, 255, 0, 255 after one warm-up conversion, at rtrim 4; the
              full scale there sets the rtrim that brings it nearest 600 ps (full
              scale goes as 1/I, I as the mirror units on, 126 - 8*rtrim); the
              same four conversions at that rtrim, and one more step of rtrim if
              its full scale is outside 572-700 ps (at most three trim runs).
  2. sweep  : all 256 codes ascending, one a reference cycle (120 MHz), at the
              chosen rtrim, between settled references of codes 255 and 0 at
              its start and end: out edge minus in edge at vdd/2, each brought
              to the mid-sweep time by the linear drift those references show
              (the bias filter relaxing from the operating point; the figure
              drift_fs_ps_per_us is the full scale's drift). Gives fullscale,
              lsb, offset, INL, the residue-sweep Fourier component of the INL
              [DR-6], power, and dtc_delay.csv.
  3. jump   : N_RAND random codes (fixed seed; 0 -> 255 and 255 -> 0 among
              them); each conversion's delay against the sweep's delay of the
              same code: dr3_shift_ps, the worst error left by a code jump
              [DR-3, DR-16].
Timing as in the loop [DR-16]: the deck's fb-domain register takes each code on
the DTC's own out edge and drives it T_LOGIC = 0.3 ns later; in is high for all
of the reference cycle but the shortest divider low time (IN_LOW, 8 LO periods at
1.75 GHz on /14 with the counter as it stands: 4.571 ns). The deck measures every
code change against the out edge it follows; the bench fails if one falls less
than 0.1 ns after that edge, or if an out edge does not fall inside in's high time.
Figures: inl_pp_ps is the INL peak-to-peak against a least-squares line
over all codes; inl_fourier_ps is the largest harmonic (1 .. 2047) of the
delay error over a residue sweep of 4096 points, codes round(r * T_LO / gain)
(rtl/accum.sv: x = r gain / 16, centre gain / 32) at T_LO = 571.4 ps and 543.5 ps, with gain and offset fitted
over the visited codes (the LMS trims them); every harmonic is counted as
in band (a near-integer channel puts them all inside the loop bandwidth);
inl_fourier_h1_ps is the first harmonic alone. power_mw is the vdd pin over
the sweep (the 20 uA into ib is the bias block's).
Stimulus: in an ideal CMOS pulse at 120 MHz (50 ps edges), codes and rtrim
ideal CMOS levels (30 ps edges), ib an ideal 20 uA into the pin, out loaded by
50 fF (pfd fb, saff ck and the fb-domain clock buffer).
"""
import os
import re
import subprocess
import sys
import time

import numpy as np

from runfolder import write_includes  # bench/, the script's own folder

ROOT = os.getcwd()
DECK = os.path.join(ROOT, "bench", "dtc.sp")
F_REF = 120e6
T_REF = 1.0 / F_REF
T0 = 1e-9               # first in edge
TMAX = 100e-12          # time-step limit; trap's truncation control refines the edges
T_LO = (1 / 1.75e9, 1 / 1.84e9)   # LO periods at the channel ends (571.4, 543.5 ps)
TARGET_FS = 600e-12
FS_RANGE = (572e-12, 700e-12)
# the loop's timing [DR-16]: pscnt holds div high 6 LO periods and low 8-10; the shortest low time
# is 8 LO periods at 1.75 GHz on /14 (4.571 ns), so in is high for the rest of the reference cycle
IN_LOW = 8 / 1.75e9
T_LOGIC = 0.3e-9        # fb-domain clock to code: the code changes this long after out's edge [DR-3]
T_MIN_AFTER = 0.1e-9    # a code change closer than this to the out edge it follows fails the bench
SEED = 6                # random code jumps, fixed seed
N_RAND = 40             # random jumps in the jump run


def log(*a):
    print(*a, file=sys.stderr, flush=True)


def env(name):
    v = os.environ.get(name)
    if not v:
        log(f"dtc bench: ${name} is not set")
        sys.exit(2)
    return v


HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
WORK = env("SIGNOFF_DIR")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
SIM_NS = [0.0]


def units(rtrim):
    return 126 - 8 * rtrim    # mirror units in xschem/dtc.sch: 70 fixed + 32, 16, 8 on when the bit is 0


def run(name, codes, rtrim, nwarm):
    """One run of bench/dtc.sp. codes[k] is the code of conversion k; codes[0] must be 0 (the
    register's reset state). Returns the delays of every conversion, and iavg, vib."""
    assert codes[0] == 0
    n = len(codes)
    with open(os.path.join(WORK, "dtc_run.spice"), "w") as f:
        f.write(f"* dtc bench run '{name}' (written by bench/dtc.py)\n"
                f".param t0={T0:.6e} tref={T_REF:.9e} inhigh={T_REF - IN_LOW:.9e} "
                f"tlogic={T_LOGIC:.4e}\n"
                f".param ncyc={n} nwarm={nwarm} rt2={(rtrim >> 2) & 1} rt1={(rtrim >> 1) & 1} "
                f"rt0={rtrim & 1} tmax={TMAX:.3e}\n")
    with open(os.path.join(WORK, "dtc_codes.txt"), "w") as f:
        f.write(f"* dtc bench run '{name}': time, code7..code0 of the next conversion, strobe\n")
        for k in range(n - 1):
            t = 0.0 if k == 0 else T0 + k * T_REF
            c = codes[k + 1]
            f.write(f"{t:.9e} " + " ".join(f"{(c >> b) & 1}s" for b in range(7, -1, -1)) + " 1s\n")
    r = subprocess.run(["ngspice", "-b", DECK], cwd=WORK, capture_output=True, text=True)
    out = r.stdout + "\n" + r.stderr
    with open(os.path.join(WORK, f"dtc_{name}.log"), "w") as f:
        f.write(out)
    if r.returncode != 0 or re.search(r"^\s*(Error|error):(?!.*measure)", out, re.M) \
            or "simulation(s) aborted" in out:
        log(f"dtc bench: ngspice failed on run {name} (rc {r.returncode}), see dtc_{name}.log")
        log(out[-2000:])
        sys.exit(1)
    rows = {}
    for k, d, tc in re.findall(r"^(\d+)\t([-+0-9.eE]+)\t([-+0-9.eE]+)\s*$", r.stdout, re.M):
        rows[int(k)] = (float(d), float(tc))
    res = dict(re.findall(r"^RESULT (\w+) ([-+0-9.eE]+)\s*$", r.stdout, re.M))
    miss = [k for k in range(n) if k not in rows] + [k for k in ("iavg", "vib") if k not in res]
    if miss:
        log(f"dtc bench: run {name}: rows or figures missing: {miss[:8]}")
        sys.exit(1)
    d = np.array([rows[k][0] for k in range(n)])
    tc = np.array([rows[k][1] for k in range(n)])
    # every out edge pairs with its own in edge, inside in's high time
    bad = np.nonzero((d <= 0) | (d >= T_REF - IN_LOW))[0]
    if len(bad):
        log(f"dtc bench: run {name}: out edge missing or outside in's high time at conversions "
            f"{bad[:8].tolist()}: {d[bad[:8]]}")
        sys.exit(1)
    # the code follows the DTC's own out edge [DR-3]: measured, every conversion
    bad = np.nonzero(tc < T_MIN_AFTER)[0]
    if len(bad):
        k = int(bad[0])
        log(f"dtc bench: run {name}: code change {tc[k] * 1e12:.0f} ps after out edge {k} "
            f"(at least {T_MIN_AFTER * 1e12:.0f} ps)")
        sys.exit(1)
    SIM_NS[0] += (T0 + n * T_REF) * 1e9
    log(f"dtc bench: run {name}: {n} conversions at rtrim {rtrim}, code change "
        f"{tc.min() * 1e12:.0f}-{tc.max() * 1e12:.0f} ps after out")
    return d, float(res["iavg"]), float(res["vib"])


def start_up():
    """bench/dtc_start.sp: the bias filter's start-up from the bias current's arrival."""
    r = subprocess.run(["ngspice", "-b", os.path.join(ROOT, "bench", "dtc_start.sp")], cwd=WORK,
                       capture_output=True, text=True)
    out = r.stdout + "\n" + r.stderr
    with open(os.path.join(WORK, "dtc_start.log"), "w") as f:
        f.write(out)
    res = {k: float(v) for k, v in re.findall(r"^RESULT (\w+) ([-+0-9.eE]+)\s*$", r.stdout, re.M)}
    if r.returncode != 0 or "simulation(s) aborted" in out or \
            any(k not in res for k in ("ready_ns", "byp_off_ns", "err_end_mv", "port_ready_ns",
                                        "rdy_end_v")):
        log("dtc bench: start-up run failed or a figure is missing, see dtc_start.log")
        sys.exit(1)
    if res["ready_ns"] <= 0 or res["err_end_mv"] >= 0.1 or res["byp_off_ns"] <= 0 or \
            res["port_ready_ns"] <= 0 or res["rdy_end_v"] < 0.9 * VDD:
        log(f"dtc bench: start-up: not ready within the run ({res})")
        sys.exit(1)
    SIM_NS[0] += 8000
    log(f"dtc bench: start-up: ibf within 0.2 mV at {res['ready_ns']:.0f} ns, bypass off at "
        f"{res['byp_off_ns']:.0f} ns, ready port high at {res['port_ready_ns']:.0f} ns, "
        f"{res['err_end_mv']:.3f} mV left at 8 us")
    return res


def trim_fs(rtrim):
    d, _, _ = run(f"trim{rtrim}", [0, 0, 255, 0, 255], rtrim, 1)
    return 0.5 * ((d[2] - d[1]) + (d[4] - d[3]))


def nearest(fs, rt):
    return min(range(8), key=lambda r: abs(fs * units(rt) / units(r) - TARGET_FS))


def main():
    t_start = time.time()
    write_includes(WORK, "dtc", HEADER, NETLIST, VDD)

    st = start_up()

    # 1. trim: full scale at rtrim 4, then at the rtrim predicted nearest 600 ps (at most 3 runs)
    fs = {4: trim_fs(4)}
    best = nearest(fs[4], 4)
    log(f"dtc bench: full scale {fs[4] * 1e12:.1f} ps at rtrim 4 -> rtrim {best}")
    for _ in range(2):
        if best not in fs:
            fs[best] = trim_fs(best)
            log(f"dtc bench: full scale {fs[best] * 1e12:.1f} ps at rtrim {best}")
        if FS_RANGE[0] <= fs[best] <= FS_RANGE[1]:
            break
        nxt = min(7, best + 1) if fs[best] < FS_RANGE[0] else max(0, best - 1)
        if nxt in fs or nxt == best:
            break
        best = nxt

    # 2. sweep all codes at the chosen rtrim, one code step a conversion, between settled 255 and 0
    #    references at its start and end (each the second of two equal codes): the bias filter
    #    relaxes from the operating point with a time constant of tens of us, so over the sweep the
    #    gain drifts linearly; each delay is brought to the mid-sweep time by the drift measured at
    #    codes 0 and 255, interpolated in code (doc/notes/dtc-bench-drift.md)
    pre, post = [0, 0, 255, 255, 0, 0], [255, 0, 0]
    d, iavg, vib = run("sweep", pre + list(range(256)) + post, best, 2)
    k0 = len(pre)
    kk = np.arange(len(d))
    t_ref = k0 + 127.5                                # mid-sweep, in reference cycles
    r255 = (d[k0 + 256] - d[3]) / (k0 + 256 - 3)      # drift of code 255's delay a cycle
    r000 = (d[k0 + 258] - d[5]) / (k0 + 258 - 5)      # and of code 0's

    def drift(code, k):
        """delay change of `code` from mid-sweep to conversion k (linear in time and code)"""
        return (k - t_ref) * (r000 + (r255 - r000) * np.asarray(code) / 255)
    delay = d[k0:k0 + 256] - drift(np.arange(256), kk[k0:k0 + 256])
    fs_sw = delay[255] - delay[0]
    log(f"dtc bench: drift over the sweep: code 0 {r000 * F_REF * 1e12 * 1e-6:+.3f} ps/us, "
        f"code 255 {r255 * F_REF * 1e12 * 1e-6:+.3f} ps/us")
    c = np.arange(256)
    lsb = fs_sw / 255
    a, b = np.polyfit(c, delay, 1)
    inl = delay - (a * c + b)
    dnl = np.diff(delay) / lsb - 1
    power = -iavg * VDD

    # DR-6: delay error of the codes visited as the residue sweeps one period
    four = []
    for tlo in T_LO:
        m = 4096
        r = (np.arange(m) + 0.5) / m
        code_r = np.clip(np.round(r * tlo / a), 0, 255).astype(int)
        vis = np.unique(code_r)
        av, bv = np.polyfit(vis, delay[vis], 1)      # gain and offset are trimmed (LMS)
        e = delay[code_r] - (av * code_r + bv)
        X = np.fft.rfft(e) / m
        amp = 2 * np.abs(X[1:m // 2])                 # harmonics 1 .. m/2-1
        four.append((amp.max(), int(np.argmax(amp)) + 1, amp[0]))
    inl_four = max(f[0] for f in four)

    with open(os.path.join(WORK, "dtc_delay.csv"), "w") as f:
        f.write(f"# dtc delay vs code, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                f"vdd {VDD} V, rtrim {best}, in edge to out edge at vdd/2, 50 fF load\n")
        f.write("code,delay_ps,inl_ps\n")
        for k in range(256):
            f.write(f"{k},{delay[k] * 1e12:.4f},{inl[k] * 1e12:.4f}\n")

    # 3. DR-3 and DR-16: random code jumps (fixed seed) at the loop's timing; each conversion's
    #    delay against the swept (one-code-step) delay of the same code
    rng = np.random.default_rng(SEED)
    rand = [int(x) for x in rng.integers(0, 256, N_RAND)]
    rand[0:4] = [0, 255, 255, 0]                      # the largest jumps are always in
    codes = [0, 128] + rand
    dj, _, _ = run("jump", codes, best, 2)
    # the jump run starts from the same operating point: compare at the same time from the start
    err = dj[2:] - (delay[np.array(rand)] + drift(rand, np.arange(2, len(codes))))
    k_worst = int(np.argmax(np.abs(err)))
    dr3 = abs(err[k_worst])
    log(f"dtc bench: {N_RAND} random code jumps: worst error {err[k_worst] * 1e12:+.3f} ps "
        f"at code {rand[k_worst]} after code {codes[2 + k_worst - 1]}")

    out = [
        ("rtrim", best),
        ("fullscale_ps", fs_sw * 1e12),
        ("lsb_ps", lsb * 1e12),
        ("offset_ps", delay[0] * 1e12),
        ("delay255_ps", delay[255] * 1e12),
        ("gain_fit_ps", a * 1e12),
        ("inl_pp_ps", (inl.max() - inl.min()) * 1e12),
        ("dnl_max_lsb", np.abs(dnl).max()),
        ("inl_fourier_ps", inl_four * 1e12),
        ("inl_fourier_h1_ps", max(f[2] for f in four) * 1e12),
        ("dr3_shift_ps", dr3 * 1e12),
        ("power_mw", power * 1e3),
        ("ib_pin_v", vib),
        ("ready_ns", st["ready_ns"]),
        ("bypass_off_ns", st["byp_off_ns"]),
        ("port_ready_ns", st["port_ready_ns"]),
        ("drift_fs_ps_per_us", (r255 - r000) * F_REF * 1e-6 * 1e12),
    ]
    for k, v in out:
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    cpu = os.times()
    log(f"dtc bench: child CPU {cpu.children_user + cpu.children_system:.1f} s for "
        f"{SIM_NS[0]:.0f} ns simulated, wall {time.time() - t_start:.0f} s")


if __name__ == "__main__":
    main()
