#!/usr/bin/env python3
"""power bench: whole-IP supply power at the corner, in lock (row power, figure power.ip_mw).

Analog. bench/power.sp, the whole IP (spice/pll_top.spice, every block on transistors, the
accumulator rtl/accum.sv through d_cosim), channel 1776 MHz in band 8, one ngspice run that
finds its own lock state and then runs closed from it (the deck's header gives its phases): the
filter held at two control voltages gives the LO frequency at each, a third hold at the
interpolated voltage and one secant step give the lock voltage vl; the DTC's step, measured on
the IP as wired in the same run (delay against code over the divider edges of the open phases),
sets the accumulator's gain word (what the LMS, not in this run, trims); and the reference is
placed on fb's edges at vl, lagging them by 15 ps, when the hold is released. While held, the
DTC's slow bias filter is tied to its ib pin (the start-up bypass the DTC lacks) and the
oscillator's tail-gate filter to ib_vco (both at their DC values). analog_mw is
vdd times the mean supply current of Vdd over the ten reference periods from the reference's
second edge. Not in it: the reference source and the logic's drive of the analog inputs (ideal
sources and bridges).

Lock over that window (the bench fails otherwise; the power of a loop out of lock is not the
row's figure): each of its eleven reference edges has exactly one fb edge within half a period,
every phase error |t_fb - t_ref| < 30 ps (the loop bench's bound), the mean vctrl over the window
within 20 mV of vl, and the LO at vl within 300 ppm of the channel (the lock voltage measured).

Logic. The routed block that `make flow` builds (the stock OpenROAD flow on sky130hd, flow/:
build/flow/results/sky130hd/tt_logic/base/6_final.v and its extracted parasitics 6_final.spef, a
build product like the extracted core), its power from OpenSTA report_power at tt
(bench/power_logic.tcl: the kit's sky130_fd_sc_hd tt_025C_1v80 Liberty, flow/constraint.sdc's
clocks, fb and ref at 120 MHz, through the built clock trees), every net toggling in 0.1 of the
cycles and the sign of phase error in 0.5 (vectorless; OpenSTA's propagation of the inputs'
densities overstates the adder cells, doc/notes/flow-logic-power.md). A statistical estimate, not
a simulation of the netlist. The bench fails when the routed block is missing (run make flow).

By block: pll_top feeds every block from one vdd net, so the deck cannot split the supply
current by block; not printed (a 0 V source on each block's supply in pll_top would give it).

Figures: ip_mw (analog_mw + logic_mw), analog_mw, logic_mw, vctrl_lock_v, vctrl_window_v,
lo_hold_ppm (LO at vl against the channel), phase_err_max_ps, phase_err_mean_ps, dtc_lsb_ps,
gain_word, logic_cells.
Exit non-zero when a simulation fails, a figure is missing, or the loop is not in lock over the
window. Runs are bounded by simulated time and ngspice's iteration limits only.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import lockcheck  # noqa: E402  (its edge finder)
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
WORK = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "work", "power"))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
F_LO = 1776e6                    # channel (N = 14.8)
BAND = 8                         # its band at tt on the extracted core: lock near 0.80 V (loop bench)
V1, V2 = 0.6, 0.9                # the two holds that bracket the lock voltage
GAIN0 = 3451                     # gain word until the run measures the DTC: 16 T_LO / 2.61 ps (trim 3, tt)
# internal nodes the deck holds or bypasses (pll_top, lpf, dtc, vco_core): the deck's switches would float
# on a renamed node and hold nothing, so their presence is checked first
NODES = {"pll_top": ("cpout", "ib_dtc", "ib_vco", "div"), "lpf": ("nc1",),
         "dtc": ("ibm1", "ibm2", "ibm3", "ibf"), "vco_core": ("rf1", "rf2", "rf3", "ibf")}
T_REF = 1 / 120e6
ERR_MAX_PS = 30.0                # every phase error in the window under this
VCTRL_TOL_V = 0.020              # mean vctrl over the window within this of vl
HOLD_PPM_MAX = 300.0             # LO at vl within this of the channel (20 mV at 25 MHz/V)
LIB = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                   "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


def log(*a):
    print(*a, file=sys.stderr)


def header_vdd():
    """The supply the header sets (.param vdd=...), else None."""
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(HEADER).read(), re.M | re.I)
    return float(m.group(1)) if m else None


def run_deck(d):
    """Write power.inc (models, leaves, tops, parameters) and run bench/power.sp as it stands."""
    os.makedirs(d, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(d, "accum.vvp"),
                    os.path.join(ROOT, "rtl", "accum.sv")], check=True)
    inc = [".include %s" % HEADER, ".include %s" % NETLIST]
    inc += [".include %s/spice/%s.spice" % (ROOT, s) for s in ("coil", "vco", "pll_top")]
    par = "band=%d v1=%g v2=%g fch=%g gain0=%d" % (BAND, V1, V2, F_LO, GAIN0)
    if header_vdd() is None:
        par = "vdd=%g " % VDD + par
    inc.append(".param " + par)
    with open(os.path.join(d, "power.inc"), "w") as f:
        f.write("\n".join(inc) + "\n")
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    shutil.copy(os.path.join(HERE, "power.sp"), d)
    r = subprocess.run(["ngspice", "-b", "power.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "power.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    out = {}
    for key in ("RESULT_OPEN", "RESULT_DTC", "RESULT_SECANT", "RESULT_GRID", "RESULT_LOCK"):
        m = re.search(r"^%s\s+(.*)$" % key, r.stdout, re.M)
        try:
            out[key] = [float(x) for x in m.group(1).split()] if m else None
        except ValueError:
            out[key] = None
    if r.returncode != 0 or re.search(r"(simulation\(s\) aborted|Timestep too small)",
                                      r.stdout + r.stderr, re.I):
        raise RuntimeError("ngspice exit %d (see %s/power.log)" % (r.returncode, d))
    missing = [k for k, v in out.items() if v is None]
    if missing:
        raise RuntimeError("deck printed no %s (see %s/power.log)" % (", ".join(missing), d))
    return out


def check_nodes():
    """Each node the deck reaches inside pll_top, lpf, dtc and vco_core is still there."""
    text = open(NETLIST).read() + open(os.path.join(ROOT, "spice", "pll_top.spice")).read()
    for cell, nodes in NODES.items():
        m = re.search(r"^\.subckt\s+%s\s(.*?)^\.ends" % cell, text, re.M | re.S | re.I)
        if not m:
            raise RuntimeError("subcircuit %s not found" % cell)
        for n in nodes:
            if not re.search(r"(?<![\w.])%s(?![\w.])" % re.escape(n), m.group(1)):
                raise RuntimeError("node %s not found in %s: the deck's hold or bypass would float" % (n, cell))


def analog():
    global VDD
    VDD = header_vdd() or VDD          # the corner's supply: power is vdd times the current
    d = os.path.join(WORK, "analog")
    check_nodes()
    res = run_deck(d)
    f1, f2, vc = res["RESULT_OPEN"]
    lsb, gain, nd = res["RESULT_DTC"]
    fc, vl = res["RESULT_SECANT"]
    fl, tfb, _ = res["RESULT_GRID"]
    tr1, tr2, tw, idd, vcw = res["RESULT_LOCK"]
    log("power: DTC step %.3f ps from %d divider edges: gain word %d" % (lsb * 1e12, nd, gain))
    log("power: band %d: LO %.3f MHz at %.3f V, %.3f MHz at %.3f V; %.3f MHz at %.4f V; "
        "%.3f MHz at vl = %.4f V" % (BAND, f1 / 1e6, V1, f2 / 1e6, V2, fc / 1e6, vc, fl / 1e6, vl))
    if (not np.all(np.isfinite([f1, f2, vc, lsb, gain, fc, vl, fl, tfb, tr1, tr2, idd, vcw]))
            or min(f1, f2, fc, fl) <= 0 or idd >= 0 or tr2 <= tr1):
        raise RuntimeError("a measure of the deck failed: %s" % res)
    data = np.loadtxt(os.path.join(d, "power.dat"), skiprows=1)
    os.remove(os.path.join(d, "power.dat"))          # waveforms are not kept
    t, vref, vfb, vct = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    ref = lockcheck.rising_edges(t, vref, VDD / 2)
    fb = lockcheck.rising_edges(t, vfb, VDD / 2)
    win = ref[(ref >= tr2 - 1e-12) & (ref <= tw + 1e-12)]
    errs = []
    for tr in win:
        near = fb[np.abs(fb - tr) <= T_REF / 2]
        if len(near) != 1:
            raise RuntimeError("reference edge at %.3f ns has %d fb edges within half a period: "
                               "not in lock" % (tr * 1e9, len(near)))
        errs.append((near[0] - tr) * 1e12)
    errs = np.array(errs)
    log("power: phase errors over the window (ps): %s" % " ".join("%.1f" % e for e in errs))
    ppm = (fl / F_LO - 1) * 1e6
    figs = {"analog_mw": -idd * VDD * 1e3, "vctrl_lock_v": vl, "vctrl_window_v": vcw,
            "lo_hold_ppm": ppm, "phase_err_max_ps": float(np.max(np.abs(errs))),
            "phase_err_mean_ps": float(np.mean(errs)), "dtc_lsb_ps": lsb * 1e12,
            "gain_word": gain}
    why = []
    if len(win) != 11:
        why.append("%d reference edges in the window, 11 expected" % len(win))
    if np.max(np.abs(errs)) >= ERR_MAX_PS:
        why.append("phase error up to %.1f ps (bound %.0f)" % (np.max(np.abs(errs)), ERR_MAX_PS))
    if abs(vcw - vl) > VCTRL_TOL_V:
        why.append("mean vctrl %.4f V against vl %.4f V (bound %.0f mV)" % (vcw, vl, VCTRL_TOL_V * 1e3))
    if abs(ppm) > HOLD_PPM_MAX:
        why.append("LO at vl %.0f ppm off the channel (bound %.0f)" % (ppm, HOLD_PPM_MAX))
    if why:
        raise RuntimeError("not in lock over the window (%.3f mW): %s" % (figs["analog_mw"], "; ".join(why)))
    return figs


FLOW_RES = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "tt_logic", "base")


def logic():
    d = os.path.join(WORK, "logic")
    os.makedirs(d, exist_ok=True)
    net, spef = os.path.join(FLOW_RES, "6_final.v"), os.path.join(FLOW_RES, "6_final.spef")
    for f in (net, spef):
        if not os.path.isfile(f):
            raise RuntimeError("%s is missing: make flow builds the routed logic" % f)
    log("power: logic from the routed block %s with %s" % (net, os.path.basename(spef)))
    top = re.search(r"^module\s+(\w+)", open(net).read(), re.M).group(1)
    # standard cells of the routed netlist (the flow's write_verilog leaves taps and fill out)
    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", open(net).read(), re.M))
    r = subprocess.run(["sta", "-no_splash", "-exit", os.path.join(HERE, "power_logic.tcl")], cwd=d,
                       capture_output=True, text=True,
                       env=dict(os.environ, LOGIC_LIB=LIB, LOGIC_NETLIST=net, LOGIC_SPEF=spef,
                                LOGIC_SDC=os.path.join(ROOT, "flow", "constraint.sdc")))
    open(os.path.join(d, "sta.log"), "w").write(r.stdout + r.stderr)
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", r.stdout, re.M)
    if r.returncode != 0 or not m or cells == 0 or re.search(r"^Error", r.stdout + r.stderr, re.M):
        raise RuntimeError("OpenSTA report_power failed or printed no Total line (%s/sta.log)" % d)
    return float(m.group(4)) * 1e3, top, cells


def main():
    if not HEADER or not NETLIST:
        log("power: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff sim)")
        return 2
    os.makedirs(WORK, exist_ok=True)
    try:
        figs = analog()
        l_mw, top, cells = logic()
    except (RuntimeError, OSError, ValueError, IndexError, subprocess.CalledProcessError,
            AttributeError) as err:
        log("power: %s" % err)
        return 1
    print("ip_mw = %.4f" % (figs["analog_mw"] + l_mw))
    print("analog_mw = %.4f" % figs["analog_mw"])
    print("logic_mw = %.4f" % l_mw)
    for k in ("vctrl_lock_v", "vctrl_window_v"):
        print("%s = %.4f" % (k, figs[k]))
    for k in ("lo_hold_ppm", "phase_err_max_ps", "phase_err_mean_ps"):
        print("%s = %.2f" % (k, figs[k]))
    print("dtc_lsb_ps = %.4f" % figs["dtc_lsb_ps"])
    print("gain_word = %d" % figs["gain_word"])
    print("logic_cells = %d" % cells)
    log("power: logic top %s" % top)
    return 0


if __name__ == "__main__":
    sys.exit(main())
