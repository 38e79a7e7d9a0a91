#!/usr/bin/env python3
"""The loop bench's count check with the run's end moved across its last fb edge [DR-26].

Reads one closed run's recorded edges (tests/cases/loop_edges_*.txt, written by bench/loop.py
with LOOP_EDGES set: the LO, div and fb rising edges and the logic's mod steps, no waveform) and
applies bench/lockcheck.py count_check to the run cut at several ends around its last fb edges:
5 ps either side of the mod sample (half a reference period after the edge) of the edge before the
last, 5 ps either side of the last edge, 36 ps after it (the review's case), 5 ps either side of
its sample, and the run's own end; a cut past the recorded run is skipped and said so. Where the run is cut, the logic's mod is read as
the deck's waveform would be, clipped to its last point. Every cut must give count ok, as every
division of the run counted right; and a copy with one mod step in the middle of the run set
wrong must fail, so the check still sees a wrong mod. For each cut it also prints what the old
rule (every fb edge compared, its sample clipped) gave.

    python3 tests/lockcheck_end.py [CASE ...]     (default: every tests/cases/loop_edges_*.txt)
Prints one PASS or FAIL line a case and cut, and exits non-zero on any FAIL or unreadable case.
"""
import glob
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import lockcheck  # noqa: E402
from loop import N_CYC, T_REF, mod_sequence  # noqa: E402


def read_case(path):
    c = {}
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        key, *vals = line.split()
        if key in ("nint", "frac"):
            c[key] = int(vals[0])
        elif key in ("t_from", "t_end"):
            c[key] = float(vals[0])
        elif key == "mod":
            c[key] = [(float(t), int(v)) for t, v in (x.split(":") for x in vals)]
        else:
            c[key] = np.array([float(x) for x in vals])
    need = ("nint", "frac", "t_from", "t_end", "lo", "div", "fb", "mod")
    missing = [k for k in need if k not in c]
    if missing:
        raise ValueError("%s: no %s" % (path, ", ".join(missing)))
    return c


def mod_reader(steps, t_end):
    """mod at time x as the run's waveform gives it, clipped to the run's last point."""
    ts = np.array([t for t, _ in steps])
    vs = [v for _, v in steps]

    def at(x):
        i = int(np.searchsorted(ts, min(x, t_end), side="right")) - 1
        return vs[max(i, 0)]
    return at


def old_rule(c, mods, t_end):
    """The check before DR-26's repair: every fb edge of the run compared, its sample clipped."""
    fb = c["fb"][c["fb"] <= t_end]
    at = mod_reader(c["mod"], t_end)
    return [at(tf + T_REF / 2) for tf in fb] == list(mods[1:len(fb) + 1])


def check(c, t_end, steps=None):
    cut = {k: c[k][c[k] <= t_end] for k in ("lo", "div", "fb")}
    mods = mod_sequence(c["nint"], c["frac"], len(c["fb"]) + 2)
    at = mod_reader(steps or c["mod"], t_end)
    return lockcheck.count_check(cut["lo"], cut["div"], cut["fb"], at, mods, c["t_from"], t_end,
                                 T_REF, N_CYC - 1), mods


def main():
    cases = sys.argv[1:] or sorted(glob.glob(os.path.join(ROOT, "tests", "cases",
                                                          "loop_edges_*.txt")))
    if not cases:
        print("FAIL no case file (tests/cases/loop_edges_*.txt)")
        return 1
    failed = 0
    for path in cases:
        name = os.path.basename(path)
        try:
            c = read_case(path)
        except (OSError, ValueError) as err:
            print("FAIL %s: %s" % (name, err))
            failed += 1
            continue
        f_prev, f_last = c["fb"][-2], c["fb"][-1]
        cuts = [("5 ps before the sample of the edge before the last", f_prev + T_REF / 2 - 5e-12),
                ("5 ps after that sample", f_prev + T_REF / 2 + 5e-12),
                ("5 ps before the last fb edge", f_last - 5e-12),
                ("5 ps after it", f_last + 5e-12),
                ("36 ps after it", f_last + 36e-12),
                ("5 ps before its sample", f_last + T_REF / 2 - 5e-12),
                ("5 ps after its sample", f_last + T_REF / 2 + 5e-12),
                ("the run's own end", c["t_end"])]
        for label, te in cuts:
            if te > c["t_end"]:
                print("SKIP %s, end %s: past the recorded run (%.3f ns)"
                      % (name, label, c["t_end"] * 1e9))
                continue
            (ok, meas, want, logic_ok, n), mods = check(c, te)
            old = old_rule(c, mods, te)
            verdict = "PASS" if ok else "FAIL"
            failed += not ok
            print("%s %s, end %s (%.3f ns): count ok %d, %d divisions, logic mod compared at %d "
                  "fb edges (old rule: mod %s)" % (verdict, name, label, te * 1e9, ok, len(meas),
                                                   n, "as the model" if old else "NOT as the model"))
        # one mod step in the middle of the run set wrong: the check must see it
        steps = list(c["mod"])
        mid = [i for i, (t, _) in enumerate(steps) if c["t_from"] < t < c["t_end"] - 3 * T_REF]
        if not mid:
            print("FAIL %s: no mod step inside the run to corrupt" % name)
            failed += 1
            continue
        i = mid[len(mid) // 2]
        steps[i] = (steps[i][0], (steps[i][1] + 1) % 3)
        (ok, *_), _ = check(c, c["t_end"], steps)
        failed += ok
        print("%s %s, mod step at %.3f ns set wrong: count ok %d (0 expected)"
              % ("FAIL" if ok else "PASS", name, steps[i][0] * 1e9, ok))
    print("lockcheck_end: %d failed" % failed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
