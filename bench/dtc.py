#!/usr/bin/env python3
"""dtc bench: constant-slope digital-to-time converter (cell dtc).

Command bench (signoff: command = "python3 bench/dtc.py", cell = ["dtc"]).
Reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, takes the
supply from $SIGNOFF_VDD. Prints figures as `name = number` on stdout and
nothing else of that form; chatter goes to stderr. Exits non-zero when a
simulation fails or a measure it uses is missing.

Runs (all transient, trap, one ngspice at a time, single thread):
  1. trim   : codes 0/255 alternating at rtrim = 4; full scale there sets
              the rtrim that brings full scale nearest 600 ps (full scale
              goes as 1/I, and I as the mirror units on, 126 - 8*rtrim);
              the sweep then measures it, and steps rtrim once more if the
              full scale lands outside 572-700 ps.
  2. sweep  : all 256 codes, one a reference cycle (120 MHz), ascending,
              at the chosen rtrim; out edge minus in edge at vdd/2.
              Gives fullscale, lsb, offset, INL, the residue-sweep Fourier
              component of the INL [DR-6], power, and dtc_delay.csv.
  3. jump   : N_RAND random codes (fixed seed, 0 -> 255 and 255 -> 0 among
              them); each conversion's delay against the sweep's delay of
              the same code: dr3_shift_ps, the worst error left by a code
              jump [DR-3, DR-16].
Timing as in the loop [DR-16]: in is high for all of the reference cycle but
the shortest divider low time (8 LO periods at 1.75 GHz, /14: 4.571 ns), and
each code arrives T_LOGIC = 0.3 ns after the previous conversion's out edge
(fb-domain clock to code); the bench fails if a change falls less than 0.1 ns
after that edge. Cost is bounded by count: 12 + 260 (+260) + 44 cycles.
Figures: inl_pp_ps is the INL peak-to-peak against a least-squares line
over all codes; inl_fourier_ps is the largest harmonic (1 .. 2047) of the
delay error over a residue sweep of 4096 points, codes round(128 + (r - 1/2)
* T_LO / gain) at T_LO = 571.4 ps and 543.5 ps, with gain and offset fitted
over the visited codes (the LMS trims them); every harmonic is counted as
in band (a near-integer channel puts them all inside the loop bandwidth);
inl_fourier_h1_ps is the first harmonic alone. power_mw is the vdd pin over
the sweep (the 20 uA into ib is the bias block's).
Stimulus: in an ideal CMOS pulse at 120 MHz (50 ps edges), codes
and rtrim ideal CMOS levels (30 ps edges), ib an ideal 20 uA into the pin,
out loaded by 50 fF (pfd fb, saff ck and the fb-domain clock buffer).
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

F_REF = 120e6
T_REF = 1.0 / F_REF
C_LOAD = 50e-15
IB = 20e-6
TMAX = 5e-12            # time-step limit: 1670 steps a reference cycle; trap refines the edges
N_WARM = 4              # warm-up cycles before a measured sequence
T_LO = (1 / 1.75e9, 1 / 1.84e9)   # LO periods at the channel ends (571.4, 543.5 ps)
TARGET_FS = 600e-12
# the loop's timing [DR-16]: pscnt holds div high 6 LO periods and low 8-10; the shortest low time
# is 8 LO periods at 1.75 GHz on /14 (4.571 ns), so in is high for the rest of the reference cycle
IN_HIGH = T_REF - 8 / 1.75e9
T_LOGIC = 0.3e-9        # fb-domain clock to code: the code changes this long after out's edge [DR-3]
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
CPU = {"s": 0.0, "ns": 0.0}


def pwl(times_levels, tr=30e-12):
    """PWL text for a logic level list [(t_change, level_before, level_after)]."""
    pts = [(0.0, times_levels[0][1])]
    for t, a, b in times_levels:
        pts += [(t, a), (t + tr, b)]
    return " ".join(f"{t:.6e} {v * VDD:.4f}" for t, v in pts)


def deck(name, code_changes, code0, rtrim, n_cycles, in_high=None, extra_meas=()):
    """Write a deck: in edges at t_k = 1 ns + k*T (k = 0..n-1).
    code_changes: list of (time, code) applied after the initial code0."""
    in_high = in_high or T_REF / 2
    tstop = 1e-9 + n_cycles * T_REF
    L = [f"* dtc bench: {name}", f".include {HEADER}", f".include {NETLIST}",
         ".option method=trap",
         f"Vdd vdd 0 {VDD}", f"Vbias vddb 0 {VDD}", f"Iib vddb ib {IB}",
         f"Vin in 0 pulse(0 {VDD} 1n 50p 50p {in_high - 50e-12:.4e} {T_REF:.6e})"]
    for b in range(8):
        ch, prev = [], (code0 >> b) & 1
        for t, c in code_changes:
            cur = (c >> b) & 1
            ch.append((t, prev, cur))
            prev = cur
        if ch:
            L.append(f"Vc{b} code{b} 0 pwl({pwl(ch)})")
        else:
            L.append(f"Vc{b} code{b} 0 {VDD * ((code0 >> b) & 1)}")
    for b in range(3):
        L.append(f"Vr{b} rtrim{b} 0 {VDD * ((rtrim >> b) & 1)}")
    L.append("Xdtc vdd 0 in out code7 code6 code5 code4 code3 code2 code1 code0 "
             "rtrim2 rtrim1 rtrim0 ib dtc")
    L.append(f"Cload out 0 {C_LOAD}")
    L.append(f".tran 1p {tstop:.6e} 0 {TMAX}")
    for k in range(1, n_cycles + 1):
        L.append(f".meas tran d{k} trig v(in) val={VDD / 2} rise={k} targ v(out) val={VDD / 2} rise={k}")
    L.append(f".meas tran iavg avg i(vdd) from={1e-9 + N_WARM * T_REF:.6e} to={tstop:.6e}")
    L.append(f".meas tran vib avg v(ib) from={1e-9 + N_WARM * T_REF:.6e} to={tstop:.6e}")
    L.extend(extra_meas)
    L += [".control", "set num_threads=1", "set ngbehavior=hsa", "run", "quit", ".endc", ".end"]
    path = os.path.join(WORK, f"dtc_{name}.sp")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return path, tstop


def run(path, tstop, n_cycles):
    t0 = time.process_time()
    r = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=WORK,
                       capture_output=True, text=True)
    cpu = time.process_time() - t0
    ch = os.times()
    with open(path[:-3] + ".log", "w") as f:
        f.write(r.stdout + "\n" + r.stderr)
    if r.returncode != 0 or re.search(r"^\s*(Error|error):", r.stdout + r.stderr, re.M):
        log(f"dtc bench: ngspice failed on {path} (rc {r.returncode})")
        log((r.stdout + r.stderr)[-2000:])
        sys.exit(1)
    vals = {}
    for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M):
        vals[k.lower()] = float(v)
    need = [f"d{k}" for k in range(1, n_cycles + 1)] + ["iavg", "vib"]
    miss = [k for k in need if k not in vals]
    if miss:
        log(f"dtc bench: measures missing in {path}: {miss[:8]}")
        sys.exit(1)
    d = np.array([vals[f"d{k}"] for k in range(1, n_cycles + 1)])
    # an out edge must follow its own in edge within the cycle
    if np.any(d <= 0) or np.any(d >= T_REF / 2):
        log(f"dtc bench: out edges do not pair with in edges in {path}: {d[:8]}")
        sys.exit(1)
    CPU["ns"] += tstop * 1e9
    return d, vals


def loop_timing(codes, est):
    """Code changes as the loop makes them: the code of conversion k arrives T_LOGIC after the out
    edge of conversion k-1 (est(c) estimates that edge's delay, from the trim run)."""
    return [(1e-9 + (k - 1) * T_REF + est(codes[k - 1]) + T_LOGIC, codes[k]) for k in range(1, len(codes))]


def check_after_edge(chg, d, name):
    """Every code change must fall at least 0.1 ns after the out edge it follows [DR-3]."""
    for k, (t, _) in enumerate(chg, start=1):
        t_out = 1e-9 + (k - 1) * T_REF + d[k - 1]
        if t - t_out < 0.1e-9:
            log(f"dtc bench: {name}: code change {(t - t_out) * 1e12:.0f} ps after out edge {k - 1}")
            sys.exit(1)


def units(rtrim):
    return 126 - 8 * rtrim    # mirror units in xschem/dtc.sch: 70 fixed + 32, 16, 8 on when the bit is 0


def main():
    os.makedirs(WORK, exist_ok=True)
    t_start = time.time()

    # 1. trim: full scale at rtrim = 4, then the rtrim nearest 600 ps
    seq = [0, 255] * 4
    n = N_WARM + len(seq)
    codes = [0] * N_WARM + seq
    chg = [(1e-9 + k * T_REF - 3e-9, codes[k]) for k in range(1, n)]
    p, ts = deck("trim", chg, codes[0], 4, n, in_high=IN_HIGH)
    d, _ = run(p, ts, n)
    fs4 = np.mean(d[N_WARM + 1::2] - d[N_WARM::2])
    d0_4 = np.mean(d[N_WARM::2])
    best = min(range(8), key=lambda r: abs(fs4 * units(4) / units(r) - TARGET_FS))
    log(f"dtc bench: full scale {fs4 * 1e12:.1f} ps at rtrim 4 -> rtrim {best}")

    # 2. sweep all codes at the chosen rtrim (re-trim once if it lands outside 572-700 ps)
    for attempt in range(2):
        codes = [0] * N_WARM + list(range(256))
        n = len(codes)
        # the code for cycle k arrives T_LOGIC after out's edge of cycle k-1 (the loop's timing)
        scale = units(4) / units(best)

        def est(c, scale=scale):
            return (d0_4 + c * fs4 / 255) * scale
        chg = loop_timing(codes, est)
        p, ts = deck("sweep", chg, codes[0], best, n, in_high=IN_HIGH)
        d, vals = run(p, ts, n)
        check_after_edge(chg, d, "sweep")
        delay = d[N_WARM:]
        fs = delay[255] - delay[0]
        if 572e-12 <= fs <= 700e-12 or attempt == 1:
            break
        best = min(7, best + 1) if fs < 572e-12 else max(0, best - 1)
        log(f"dtc bench: full scale {fs * 1e12:.1f} ps outside 572-700 ps, rtrim -> {best}")

    c = np.arange(256)
    lsb = fs / 255
    a, b = np.polyfit(c, delay, 1)
    inl = delay - (a * c + b)
    dnl = np.diff(delay) / lsb - 1
    power = -vals["iavg"] * VDD

    # DR-6: delay error of the codes visited as the residue sweeps one period
    four = []
    for tlo in T_LO:
        m = 4096
        r = (np.arange(m) + 0.5) / m
        code_r = np.clip(np.round(128 + (r - 0.5) * tlo / a), 0, 255).astype(int)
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
    rand = [int(c) for c in rng.integers(0, 256, N_RAND)]
    rand[0:2] = [0, 255]                              # the largest jumps are always in
    rand[2:4] = [255, 0]
    codes = [128] * N_WARM + rand
    n = len(codes)
    p, ts = deck("jump", loop_timing(codes, est), codes[0], best, n, in_high=IN_HIGH)
    dj, _ = run(p, ts, n)
    check_after_edge(loop_timing(codes, est), dj, "jump")
    err = dj[N_WARM:] - delay[np.array(rand)]
    k_worst = int(np.argmax(np.abs(err)))
    dr3 = abs(err[k_worst])
    log(f"dtc bench: {N_RAND} random code jumps: worst error {err[k_worst] * 1e12:+.3f} ps "
        f"at code {rand[k_worst]} after code {codes[N_WARM + k_worst - 1]}")

    out = [
        ("rtrim", best),
        ("fullscale_ps", fs * 1e12),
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
        ("ib_pin_v", vals["vib"]),
    ]
    for k, v in out:
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    cpu = os.times()
    log(f"dtc bench: child CPU {cpu.children_user + cpu.children_system:.1f} s for "
        f"{CPU['ns']:.0f} ns simulated, wall {time.time() - t_start:.0f} s")


if __name__ == "__main__":
    main()
