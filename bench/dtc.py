#!/usr/bin/env python3
"""dtc bench: constant-slope digital-to-time converter (cell dtc), fed by the bias block.

Command bench (signoff: command = "python3 bench/dtc.py", cell = ["dtc", "bias"]).
Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, takes the
supply from $SIGNOFF_VDD. Prints figures as `name = number` on stdout and
nothing else of that form; chatter goes to stderr. Exits non-zero when a
simulation fails or a measure it uses is missing.

The deck is a plain ngspice file, bench/dtc.sp, that runs as it stands from the
run folder; this script only writes its includes (dtc_models.spice,
dtc_cells.spice, dtc_run.spice: range trims and cycle count) and its code list
(dtc_codes.txt), runs it, and reads the tables it prints. The DTC's ib is the bias
block's ib2 output as pll_top wires it (the bias leaf in the deck, on its own
supply); its current into the pin is printed as ib_ua. Runs, one ngspice at a
time, single thread, bounded by count (about 330 conversions a corner):
  0. start  : bench/dtc_start.sp, the bias filter's start-up from the arrival of
              the bias current (the bias block enabled with the supply up; times
              from the current into ib reaching half its final value): ready_ns,
              ibf within 0.2 mV, 0.1 % of the gain, for good; bypass_off_ns, the
              start-up bypass opening; port_ready_ns, the leaf's ready port
              rising, the DTC's share of the IP's ready; 8 us, no clock.
  1. trims  : at each range trim 0-7 (a run of its own from its operating point,
              one ngspice process), code 0 then 255 after one warm-up conversion:
              fullscale_rt0_ps ... fullscale_rt7_ps. The bench takes the trim the
              logic's range-trim rule takes (rtl/lms.sv): the lowest whose gain
              word at 1750 MHz, 16 T_LO / LSB with LSB = full scale / 255, is at
              most 3968, that is full scale at least 587.6 ps; trim 7 when none
              is (the logic then saturates the word and raises cal_fail). The
              choice rests on these measurements alone, not on a mirror law. A
              trim whose code 255 lands after in has fallen (a long trim cold and
              slow) prints no fullscale_rtN_ps: its full scale is only bounded
              below, by in's high time less the code-0 delay, and counts for the
              rule when that bound reaches it. Once the word is learnt the loop's
              codes span about one period; a first learn from the reset word at
              trim 7 may reach such codes cold (signoff/pending,
              dtc-reset-trim-late-codes).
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
the sweep (the bias block is on its own supply).
Stimulus: in an ideal CMOS pulse at 120 MHz (50 ps edges), codes and rtrim
ideal CMOS levels (30 ps edges), ib from the bias leaf (its other outputs into
0.6 V), out loaded by 50 fF (pfd fb, saff ck and the fb-domain clock buffer).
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
WORD_MAX = 3968          # the logic's range-trim rule: the gain word at 1750 MHz at most this
FS_RULE = 16 * T_LO[0] * 255 / WORD_MAX   # full scale that gives it: 587.6 ps
TRIMS = range(8)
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


def run(name, codes, rtfirst, nwarm, rtlast=None, late=()):
    """One ngspice process of bench/dtc.sp: a run of the same codes at each range trim from
    rtfirst to rtlast (default rtfirst). codes[k] is the code of conversion k; codes[0] must be 0
    (the register's reset state). Returns {rtrim: (delays of every conversion, iavg, vib, ibdtc)}.
    Conversions listed in `late` may land after in has fallen; their delay is then NaN."""
    assert codes[0] == 0
    rtlast = rtfirst if rtlast is None else rtlast
    n = len(codes)
    with open(os.path.join(WORK, "dtc_run.spice"), "w") as f:
        f.write(f"* dtc bench run '{name}' (written by bench/dtc.py)\n"
                f".param t0={T0:.6e} tref={T_REF:.9e} inhigh={T_REF - IN_LOW:.9e} "
                f"tlogic={T_LOGIC:.4e}\n"
                f".param ncyc={n} nwarm={nwarm} rtfirst={rtfirst} rtlast={rtlast} "
                f"tmax={TMAX:.3e}\n")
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
    seg = re.split(r"^TRIM (\d+)\s*$", r.stdout, flags=re.M)
    got = {int(seg[i]): seg[i + 1] for i in range(1, len(seg) - 1, 2)}
    if sorted(got) != list(range(rtfirst, rtlast + 1)):
        log(f"dtc bench: run {name}: trims {sorted(got)} printed, {rtfirst}-{rtlast} expected")
        sys.exit(1)
    out = {}
    for rt in range(rtfirst, rtlast + 1):
        out[rt] = check(name, rt, got[rt], n, late)
    SIM_NS[0] += (T0 + n * T_REF) * 1e9 * (rtlast - rtfirst + 1)
    return out


def check(name, rtrim, text, n, late=()):
    """The table and figures one trim's run printed, checked: (delays, iavg, vib, ibdtc)."""
    rows = {}
    for k, d, tc in re.findall(r"^(\d+)\t([-+0-9.eE]+)\t([-+0-9.eE]+)\s*$", text, re.M):
        rows[int(k)] = (float(d), float(tc))
    res = dict(re.findall(r"^RESULT (\w+) ([-+0-9.eE]+)\s*$", text, re.M))
    miss = [k for k in range(n) if k not in rows] + \
        [k for k in ("iavg", "vib", "ibdtc") if k not in res]
    if miss:
        log(f"dtc bench: run {name}, rtrim {rtrim}: rows or figures missing: {miss[:8]}")
        sys.exit(1)
    d = np.array([rows[k][0] for k in range(n)])
    tc = np.array([rows[k][1] for k in range(n)])
    # every out edge pairs with its own in edge, inside in's high time (a conversion in `late`
    # may land after in has fallen: its delay is then not a full measurement, NaN)
    for k in late:
        if d[k] >= T_REF - IN_LOW:
            log(f"dtc bench: run {name}, rtrim {rtrim}: conversion {k} lands {d[k] * 1e12:.0f} ps "
                f"after in's edge, after in has fallen ({(T_REF - IN_LOW) * 1e12:.0f} ps)")
            d[k] = np.nan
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
    log(f"dtc bench: run {name}: {n} conversions at rtrim {rtrim}, code change "
        f"{tc.min() * 1e12:.0f}-{tc.max() * 1e12:.0f} ps after out, "
        f"ib {float(res['ibdtc']) * 1e6:.2f} uA")
    return d, float(res["iavg"]), float(res["vib"]), float(res["ibdtc"])


def start_up():
    """bench/dtc_start.sp: the bias filter's start-up from the bias current's arrival (the
    current into ib reaching half its final value). Returns its figures and, when the filter
    is not ready within the run, the reason (the bench then measures the rest, prints it and
    fails at its end); a run that fails or misses a figure ends the bench here."""
    r = subprocess.run(["ngspice", "-b", os.path.join(ROOT, "bench", "dtc_start.sp")], cwd=WORK,
                       capture_output=True, text=True)
    out = r.stdout + "\n" + r.stderr
    with open(os.path.join(WORK, "dtc_start.log"), "w") as f:
        f.write(out)
    res = {k: float(v) for k, v in re.findall(r"^RESULT (\w+) ([-+0-9.eE]+)\s*$", r.stdout, re.M)}
    if r.returncode != 0 or "simulation(s) aborted" in out or \
            any(k not in res for k in ("ready_ns", "byp_off_ns", "err_end_mv", "port_ready_ns",
                                        "rdy_end_v", "ib_arrive_ns", "ib_end_ua")):
        log("dtc bench: start-up run failed or a figure is missing, see dtc_start.log")
        sys.exit(1)
    if res["ib_arrive_ns"] <= 0 or res["ib_end_ua"] <= 0:
        log(f"dtc bench: start-up: the bias current never arrived ({res})")
        sys.exit(1)
    SIM_NS[0] += 8000
    if res["ready_ns"] <= 0 or res["err_end_mv"] >= 0.1 or res["byp_off_ns"] <= 0 or \
            res["port_ready_ns"] <= 0 or res["rdy_end_v"] < 0.9 * VDD:
        why = (f"start-up: not ready within the run (ibf {res['err_end_mv']:.3f} mV from ib at "
               f"8 us, at most 0.1; bypass off {res['byp_off_ns']:.0f} ns, ready port "
               f"{res['port_ready_ns']:.0f} ns, {res['rdy_end_v']:.3f} V at the end; bias "
               f"current {res['ib_end_ua']:.2f} uA)")
        log(f"dtc bench: {why}")
        return res, why
    log(f"dtc bench: start-up: bias current {res['ib_end_ua']:.2f} uA, half of it "
        f"{res['ib_arrive_ns']:.0f} ns after en; from then: "
        f"ibf within 0.2 mV at {res['ready_ns']:.0f} ns, bypass off at "
        f"{res['byp_off_ns']:.0f} ns, ready port high at {res['port_ready_ns']:.0f} ns, "
        f"{res['err_end_mv']:.3f} mV left at 8 us")
    return res, None


def main():
    t_start = time.time()
    write_includes(WORK, "dtc", HEADER, NETLIST, VDD)

    st, st_fail = start_up()

    # 1. trims: code 0 then 255 after a warm-up conversion at each range trim; the logic's rule
    #    picks the trim from these full scales
    tr = run("trims", [0, 0, 255], TRIMS[0], 1, TRIMS[-1], late=(2,))
    fs = {r: tr[r][0][2] - tr[r][0][1] for r in TRIMS}
    # a trim whose code 255 came after in fell: its full scale is at least in's high time less
    # its code-0 delay
    fs_low = {r: (T_REF - IN_LOW) - tr[r][0][1] if np.isnan(fs[r]) else fs[r] for r in TRIMS}
    best = next((r for r in TRIMS if fs_low[r] >= FS_RULE), TRIMS[-1])
    log("dtc bench: full scale at range trims 0-7: "
        + ", ".join(f"{fs[r] * 1e12:.1f}" if not np.isnan(fs[r])
                    else f"more than {fs_low[r] * 1e12:.1f}" for r in TRIMS)
        + f" ps; the rule (full scale >= {FS_RULE * 1e12:.1f} ps) takes rtrim {best}"
        + ("" if fs_low[best] >= FS_RULE else " (none reaches it: the last)"))
    if any(fs[b] <= fs[a] for a, b in zip(TRIMS, TRIMS[1:])):
        log("dtc bench: the full scale does not rise with every trim step")

    # 2. sweep all codes at the chosen rtrim, one code step a conversion, between settled 255 and 0
    #    references at its start and end (each the second of two equal codes): the bias filter
    #    relaxes from the operating point with a time constant of tens of us, so over the sweep the
    #    gain drifts linearly; each delay is brought to the mid-sweep time by the drift measured at
    #    codes 0 and 255, interpolated in code (doc/notes/dtc-bench-drift.md)
    pre, post = [0, 0, 255, 255, 0, 0], [255, 0, 0]
    d, iavg, vib, ibdtc = run("sweep", pre + list(range(256)) + post, best, 2)[best]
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
    dj = run("jump", codes, best, 2)[best][0]
    # the jump run starts from the same operating point: compare at the same time from the start
    err = dj[2:] - (delay[np.array(rand)] + drift(rand, np.arange(2, len(codes))))
    k_worst = int(np.argmax(np.abs(err)))
    dr3 = abs(err[k_worst])
    log(f"dtc bench: {N_RAND} random code jumps: worst shift from the sweep {err[k_worst] * 1e12:+.3f} ps "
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
        ("ib_ua", ibdtc * 1e6),
    ] + ([] if st_fail else [
        ("ready_ns", st["ready_ns"]),
        ("bypass_off_ns", st["byp_off_ns"]),
        ("port_ready_ns", st["port_ready_ns"]),
    ]) + [
        ("drift_fs_ps_per_us", (r255 - r000) * F_REF * 1e-6 * 1e12),
    ] + [(f"fullscale_rt{r}_ps", fs[r] * 1e12) for r in TRIMS if not np.isnan(fs[r])]
    for k, v in out:
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    cpu = os.times()
    log(f"dtc bench: child CPU {cpu.children_user + cpu.children_system:.1f} s for "
        f"{SIM_NS[0]:.0f} ns simulated, wall {time.time() - t_start:.0f} s")
    if st_fail:
        # the DTC did not start: the bench fails, after the figures above were measured
        log(f"dtc bench: error: {st_fail}; the figures above were measured from the operating point")
        sys.exit(1)


if __name__ == "__main__":
    main()
