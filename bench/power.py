#!/usr/bin/env python3
"""power bench: whole-IP supply power at the corner (row power, figure power.ip_mw).

Method. Analog: bench/power.sp, the whole IP (spice/pll_top.spice, every block on transistors)
at channel 1776 MHz in band 10. A quick measurement in this run finds the lock voltage: the IP
with vctrl forced (loop open) at 0.80 and 1.00 V gives the LO frequency at each, interpolated to
the channel. The loop then runs closed from that vctrl, the reference's first edge on fb's third
edge of the open run (started in lock), and the supply current of Vdd is averaged over ten
reference cycles (83.3 ns) from the third reference edge: analog_mw = vdd * mean current.
Logic: the logic in rtl/ as it stands at run time (all of rtl/*.sv) synthesised by Yosys
(bench/power_logic.ys) onto the kit's sky130_fd_sc_hd tt_025C_1v80 Liberty, its power from
OpenSTA report_power (bench/power_logic.tcl): clocks fb and ref at 120 MHz, input activity 0.1.
Figures: analog_mw, logic_mw, ip_mw (their sum), vctrl_lock_v, f_lo_lock_mhz. Exit non-zero when
a simulation fails or a figure is missing. Runs are bounded by simulated time only.
"""
import glob
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
WORK = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "work", "power"))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
F_LO = 1776e6
BAND = 10
V1, V2 = 0.80, 1.00
T_REF = 1 / 120e6
LIB = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                   "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


def log(*a):
    print(*a, file=sys.stderr)


def deck(name, **par):
    """Run bench/power.sp with its .param line set; the RESULT_* lines as lists of floats."""
    d = os.path.join(WORK, name)
    os.makedirs(d, exist_ok=True)
    shutil.copy(os.path.join(WORK, "accum.vvp"), d)
    text = open(os.path.join(HERE, "power.sp")).read()
    line = ".param " + " ".join("%s=%s" % kv for kv in par.items())
    text = re.sub(r"^\.param band=.*$", line, text, count=1, flags=re.M)
    inc = [".include %s" % HEADER, ".include %s" % NETLIST] if HEADER else []
    if not re.search(r"^\.param\s+vdd", open(HEADER).read() if HEADER else "", re.M):
        inc.append(".param vdd=%g" % VDD)
    inc += [".include %s/spice/%s.spice" % (ROOT, s) for s in ("coil", "vco", "pll_top")]
    lines = text.split("\n")
    path = os.path.join(d, "power.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines[:1] + inc + lines[1:]))
    r = subprocess.run(["ngspice", "-b", "power.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "power.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    out = {}
    for key in ("RESULT_LO", "RESULT_PWR"):
        m = re.search(r"^%s\s+(.*)$" % key, r.stdout, re.M)
        try:
            out[key] = [float(x) for x in m.group(1).split()] if m else None
        except ValueError:
            out[key] = None
    if r.returncode != 0:
        raise RuntimeError("%s: ngspice exit %d" % (name, r.returncode))
    return out


def lo_hz(res):
    t = res["RESULT_LO"]
    if t is None or min(t) <= 0:
        raise RuntimeError("open-loop LO measure missing: %s" % t)
    return 16 / (t[1] - t[0]), t[2]


def analog():
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(WORK, "accum.vvp"),
                    os.path.join(ROOT, "rtl", "accum.sv")], check=True)
    f1, tfb3 = lo_hz(deck("open1", band=BAND, vc=V1, topen=1, tref=1, tstop="40n"))
    f2, _ = lo_hz(deck("open2", band=BAND, vc=V2, topen=1, tref=1, tstop="40n"))
    vc = V1 + (F_LO - f1) * (V2 - V1) / (f2 - f1)
    log("power: band %d: LO %.2f MHz at %.2f V, %.2f MHz at %.2f V: lock at %.4f V"
        % (BAND, f1 / 1e6, V1, f2 / 1e6, V2, vc))
    if not 0.3 <= vc <= 1.5:
        raise RuntimeError("lock voltage %.3f V outside 0.3-1.5 V in band %d" % (vc, BAND))
    tref = tfb3 % T_REF
    res = deck("lock", band=BAND, vc="%.5f" % vc, topen="%.4e" % tref, tref="%.4e" % tref,
               tstop="%.4e" % (tref + 13 * T_REF))["RESULT_PWR"]
    if res is None or res[0] <= 0 or res[2] >= 0:
        raise RuntimeError("closed-loop supply measure missing: %s" % res)
    if abs(res[3] - vc) > 0.15:
        # not in lock over the window: its power is not the row's figure (doc/notes/power-start-off-lock.md)
        raise RuntimeError("mean vctrl %.3f V over the window, %.3f V expected: not in lock (%.3f mW)"
                           % (res[3], vc, -res[2] * VDD * 1e3))
    return -res[2] * VDD * 1e3, vc, res[3]


def logic():
    d = os.path.join(WORK, "logic")
    os.makedirs(d, exist_ok=True)
    srcs = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    log("power: logic synthesised from rtl/ as it stands: %s" % " ".join(os.path.basename(s) for s in srcs))
    with open(os.path.join(d, "rtl_all.sv"), "w") as f:
        for s in srcs:
            f.write(open(s).read() + "\n")
    shutil.copy(LIB, d)
    r = subprocess.run(["yosys", "-q", "-s", os.path.join(HERE, "power_logic.ys")], cwd=d,
                       capture_output=True, text=True)
    open(os.path.join(d, "yosys.log"), "w").write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError("yosys failed (exit %d)" % r.returncode)
    top = re.search(r"^module\s+(\w+)", open(os.path.join(d, "logic_syn.v")).read(), re.M).group(1)
    r = subprocess.run(["sta", "-exit", os.path.join(HERE, "power_logic.tcl")], cwd=d,
                       capture_output=True, text=True, env=dict(os.environ, LOGIC_TOP=top))
    open(os.path.join(d, "sta.log"), "w").write(r.stdout + r.stderr)
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", r.stdout, re.M)
    if r.returncode != 0 or not m:
        raise RuntimeError("OpenSTA report_power failed or printed no Total line")
    return float(m.group(4)) * 1e3, top


def main():
    if not HEADER or not NETLIST:
        log("power: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff sim)")
        return 2
    os.makedirs(WORK, exist_ok=True)
    try:
        a_mw, vc, vcw = analog()
        l_mw, top = logic()
    except (RuntimeError, subprocess.CalledProcessError, AttributeError) as err:
        log("power: %s" % err)
        return 1
    print("analog_mw = %.4f" % a_mw)
    print("logic_mw = %.5f" % l_mw)
    print("ip_mw = %.4f" % (a_mw + l_mw))
    print("vctrl_lock_v = %.4f" % vc)
    print("vctrl_window_v = %.4f" % vcw)
    print("logic_top = %s" % top)
    return 0


if __name__ == "__main__":
    sys.exit(main())
