#!/usr/bin/env python3
"""flow bench: the logic's routed block from the stock OpenROAD flow (rows flow_drc, setup_slow,
hold_slow, setup_fast, hold_fast).

flow/run.sh first: ORFS's make, a no-op when `make flow` (which `make check` runs before
sign-off) has built the block and nothing it depends on has changed, so the flow runs once and
no bench writes what another reads. Then, from the flow's final reports and products under
build/flow/ (results, reports and logs of sky130hd/tt_logic/base):

  route_violations    drc_violations + antenna_violations
  drc_violations      the detailed router's violations left after its last iteration (logs
                      5_2_route.log, DRT-0199; their list is reports 5_route_drc.rpt)
  antenna_violations  nets that break the antenna rule in the flow's last check (5_2_route.log,
                      ANT-0002; the list is reports drt_antennas.log); antenna_pin_violations
                      the pins (ANT-0001), printed apart
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                      worst slacks (recovery and removal among them) of the routed netlist with
                      its extracted parasitics (6_final.v, 6_final.spef), one OpenSTA session a
                      corner with that corner's Liberty only (flow/timing.tcl: the flow's
                      SLOW_LIB_FILES and FAST_LIB_FILES, flow/constraint.sdc with its 5 % derate,
                      clocks propagated)
  setup_tns_slow_ns, setup_tns_fast_ns   total negative setup slack at each corner
  cells               standard cells of the routed block, taps and antenna diodes included,
                      fill aside (the flow's metrics, logs 6_report.json)
  cell_area_um2, core_area_um2, logic_area_um2 (the die: the block's footprint)
  logic_power_mw      OpenSTA power at tt of the routed block with its parasitics
                      (bench/power_logic.tcl, the power bench's logic figure: every net at 0.1
                      of the cycles, sign at 0.5, clocks at their rate through their trees)
  logic_power_propagated_mw   the same with only the inputs set and their densities propagated
                      through the netlist (its toggle rates in the adder cells run to 229 a
                      cycle: doc/notes/flow-logic-power.md; printed, not used)

Prints `name = number`; exits non-zero when a report or product is missing, a figure is not read,
or a tool fails. The flow times its own corners: no simulator corner bears on the bench.
"""
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
WORK = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "work", "flow"))
FLOW = os.path.join(ROOT, "build", "flow")
RES = os.path.join(FLOW, "results", "sky130hd", "tt_logic", "base")
REP = os.path.join(FLOW, "reports", "sky130hd", "tt_logic", "base")
LOG = os.path.join(FLOW, "logs", "sky130hd", "tt_logic", "base")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
TT_LIB = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                      "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


def log(*a):
    print(*a, file=sys.stderr)


def need(path):
    if not os.path.isfile(path):
        raise RuntimeError("%s is missing (make flow builds it)" % path)
    return path


def flow_var(name):
    """A variable of the flow as ORFS's make sets it (its print-VAR target)."""
    r = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh"), "print-%s" % name],
                       capture_output=True, text=True)
    m = re.search(r"^%s ?[:=] (.*)$" % name, r.stdout, re.M)
    if r.returncode != 0 or not m or not m.group(1).strip():
        raise RuntimeError("the flow does not say %s (exit %d)" % (name, r.returncode))
    return m.group(1).split()


def sta(script, env, name):
    r = subprocess.run(["sta", "-no_splash", "-exit", script], cwd=WORK, capture_output=True,
                       text=True, env=dict(os.environ, **env))
    with open(os.path.join(WORK, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^Error", r.stdout + r.stderr, re.M):
        raise RuntimeError("OpenSTA failed on %s (exit %d, see %s/%s.log)" % (script, r.returncode, WORK, name))
    return r.stdout


def corner(lib, netlist, spef):
    out = sta(os.path.join(ROOT, "flow", "timing.tcl"),
              {"TT_LIB": lib, "TT_NETLIST": netlist, "TT_SPEF": spef, "TT_SDC": SDC},
              "timing_" + os.path.basename(lib).replace(".lib", ""))
    ws = dict(re.findall(r"^worst slack (max|min) (\S+)", out, re.M))
    tns = re.search(r"^tns max (\S+)", out, re.M)
    if "max" not in ws or "min" not in ws or not tns:
        raise RuntimeError("no worst slack or tns line from OpenSTA at %s" % lib)
    return float(ws["max"]), float(ws["min"]), float(tns.group(1))


def route_log():
    need(os.path.join(REP, "5_route_drc.rpt"))      # the router's violation list (empty when none)
    need(os.path.join(REP, "drt_antennas.log"))     # the antenna check's list (empty when none)
    return open(need(os.path.join(LOG, "5_2_route.log"))).read()


def drc_count(text):
    """The detailed router's violations after its last iteration (DRT-0199)."""
    m = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    if not m:
        raise RuntimeError("5_2_route.log has no DRT-0199 'Number of violations' line")
    return int(m[-1])


def antenna_count(text):
    """Nets and pins that break the antenna rule in the final check (the last ANT-0002/0001 pair,
    the check that writes drt_antennas.log)."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise RuntimeError("5_2_route.log has no antenna check (ANT-0002, ANT-0001)")
    return int(nets[-1]), int(pins[-1])


def metrics():
    data = json.load(open(need(os.path.join(LOG, "6_report.json"))))
    keys = {"cells": "finish__design__instance__count__stdcell",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "core_area_um2": "finish__design__core__area",
            "logic_area_um2": "finish__design__die__area"}
    out = {}
    for k, key in keys.items():
        if key not in data:
            raise RuntimeError("the flow's metrics (6_report.json) lack %s" % key)
        out[k] = float(data[key])
    return out


def power(netlist, spef, activity="flat"):
    out = sta(os.path.join(HERE, "power_logic.tcl"),
              {"LOGIC_LIB": TT_LIB, "LOGIC_NETLIST": netlist, "LOGIC_SPEF": spef, "LOGIC_SDC": SDC,
               "LOGIC_ACTIVITY": activity}, "power_tt_" + activity)
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M)
    if not m:
        raise RuntimeError("OpenSTA report_power printed no Total line")
    return float(m.group(4)) * 1e3


def main():
    os.makedirs(WORK, exist_ok=True)
    try:
        r = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh")], stdout=sys.stderr)
        if r.returncode != 0:
            raise RuntimeError("flow/run.sh failed (exit %d)" % r.returncode)
        netlist = need(os.path.join(RES, "6_final.v"))
        spef = need(os.path.join(RES, "6_final.spef"))
        corners = {}
        for c in ("slow", "fast"):
            libs = flow_var(c.upper() + "_LIB_FILES")
            if len(libs) != 1:
                raise RuntimeError("%s_LIB_FILES holds %d files; the bench reads one" % (c.upper(), len(libs)))
            corners[c] = corner(need(libs[0]), netlist, spef)
        text = route_log()
        drc = drc_count(text)
        ant, ant_pins = antenna_count(text)
        m = metrics()
        p_mw = power(netlist, spef)
        p_prop = power(netlist, spef, "propagated")
    except (RuntimeError, OSError, ValueError, KeyError) as err:
        log("flow: %s" % err)
        return 1
    print("route_violations = %d" % (drc + ant))
    print("drc_violations = %d" % drc)
    print("antenna_violations = %d" % ant)
    print("antenna_pin_violations = %d" % ant_pins)
    for c in ("slow", "fast"):
        ws, wh, tns = corners[c]
        print("setup_slack_%s_ns = %.4f" % (c, ws))
        print("hold_slack_%s_ns = %.4f" % (c, wh))
        print("setup_tns_%s_ns = %.4f" % (c, tns))
    print("cells = %d" % m["cells"])
    for k in ("cell_area_um2", "core_area_um2", "logic_area_um2"):
        print("%s = %.1f" % (k, m[k]))
    print("logic_power_mw = %.4f" % p_mw)
    print("logic_power_propagated_mw = %.4f" % p_prop)
    return 0


if __name__ == "__main__":
    sys.exit(main())
