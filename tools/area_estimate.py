#!/usr/bin/env python3
"""Estimate the area of the analog blocks not yet drawn, from their netlists.

    python3 tools/area_estimate.py [--gds build/layout/vco_core.gds]

Run after `make netlists` (and `make layout` for the calibration). For each leaf netlist
build/netlist/CELL.spice it sums a footprint for every kit device, times its multiplier m:

  MOS (nfet/pfet, any flavour), nf fingers of W/nf:
      (W/nf + 2 SPACE) x (nf L + (nf + 1) SD)
      SD = 0.50 um, a contacted source or drain between gates (licon 0.17 and its poly spacing,
      as the kit's generator draws it); SPACE = 0.30 um, half the spacing to the next device.
  MIM (cap_mim_m3_1): (W + 2 MIM_EDGE) x (L + 2 MIM_EDGE), MIM_EDGE = 0.42 um (half the 0.84 um
      capm spacing).
  res_high_po_0p35 / _1p41: (w + 2 SPACE) x (L + 2 RES_HEAD), w the body's width in the name,
      RES_HEAD = 2.0 um, a contact head with its implant enclosure at each end; res_generic_nd
      (n+ diffusion, W given) the same with its W.

Then it multiplies by pll_top's instance count (six lobuf) and adds the kit's standard cells
pll_top places (the lock detector's delay lines and the ready gate: their Liberty areas). A
block's estimate is its footprint times a placement factor F for wells, taps, guard rings and
wiring; two are printed: F = 2 (a dense block) and F = the drawn core's own ratio of its
bounding box to the sum of its device cells' bounding boxes (read from the GDS with KLayout,
which must be readable (make layout); the core is an RF block with wide tank and supply wires, so
its ratio is the high end). The same rules on the core's own netlist are printed beside its
device cells' sum, which checks the footprint rules on the one drawn block.

Not counted: the coil (a pi model; no coil is drawn or chosen), pads and the logic (placed and
routed by the flow, not estimated here). Prints one markdown table; exit 1 when a netlist or the
core's GDS is missing or a device line cannot be read.
"""
import argparse
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SD = 0.50
SPACE = 0.30
MIM_EDGE = 0.42
RES_HEAD = 2.0
DENSE = 2.0
RES_W = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_1p41": 1.41}
RES_ND = "sky130_fd_pr__res_generic_nd"   # n+ diffusion (the bias), W given
STD_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


def lines_of(path):
    """The netlist's lines with continuations joined."""
    out = []
    for ln in open(path):
        ln = ln.rstrip("\n")
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def param(words, key, default=None):
    for w in words:
        if w.lower().startswith(key.lower() + "="):
            return float(w.split("=", 1)[1].strip("'"))
    if default is None:
        raise ValueError("no %s" % key)
    return default


def footprint(path):
    """(total um2, {kind: um2}, device count) of one leaf netlist."""
    kinds = {"MOS": 0.0, "MIM": 0.0, "res": 0.0}
    n = 0
    for ln in lines_of(path):
        if ln[:1] not in ("x", "X"):
            continue
        words = ln.split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        try:
            m = param(words, "m", 1.0)
            if "fet" in model:
                w, l, nf = param(words, "W"), param(words, "L"), param(words, "nf", 1.0)
                a = (w / nf + 2 * SPACE) * (nf * l + (nf + 1) * SD)
                kinds["MOS"] += m * a
            elif "cap_mim" in model:
                w, l = param(words, "W"), param(words, "L")
                kinds["MIM"] += m * (w + 2 * MIM_EDGE) * (l + 2 * MIM_EDGE)
            elif model in RES_W or model == RES_ND:
                # body plus a contact head at each end; res_high_po's width is in its name,
                # n+ diffusion's is given (W)
                w = RES_W[model] if model in RES_W else param(words, "W")
                kinds["res"] += m * (w + 2 * SPACE) * (param(words, "L") + 2 * RES_HEAD)
            else:
                raise ValueError("no footprint rule for %s" % model)
        except ValueError as err:
            raise ValueError("%s: %s: %s" % (os.path.basename(path), err, ln[:80]))
        n += int(m)
    return sum(kinds.values()), kinds, n


def instances():
    """{cell: count} of pll_top's instances (the vco's core counted through spice/vco.spice)."""
    text = open(os.path.join(ROOT, "spice", "pll_top.spice")).read()
    body = re.search(r"^\.subckt pll_top.*?^\.ends", text, re.M | re.S).group(0)
    count = {}
    for ln in body.splitlines():
        if ln[:1] in ("x", "X"):
            cell = ln.split()[-1]
            count[cell] = count.get(cell, 0) + 1
    if count.pop("vco", 0):
        count["vco_core"] = count.get("vco_core", 0) + 1
    return count


def std_area(cell):
    text = open(STD_LIB).read()
    m = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{.*?area\s*:\s*([0-9.]+)' % re.escape(cell), text, re.S)
    if not m:
        raise ValueError("no area for %s in %s" % (cell, STD_LIB))
    return float(m.group(1))


def core_ratio(gds):
    """(bounding box, sum of the device cells' boxes) of the drawn core, or None."""
    try:
        import klayout.db as db
    except ImportError:
        return None
    if not os.path.exists(gds):
        return None
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    dev = sum(inst.cell.dbbox().area() for inst in top.each_inst())
    return top.dbbox().area(), dev


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "vco_core.gds"))
    a = ap.parse_args()
    try:
        count = instances()
        leaves = {c: footprint(os.path.join(ROOT, "build", "netlist", c + ".spice"))
                  for c in count if not c.startswith("sky130_fd_sc_hd__")}
        std = {c: std_area(c) for c in count if c.startswith("sky130_fd_sc_hd__")}
    except (OSError, ValueError, AttributeError) as err:
        print("area_estimate: %s" % err, file=sys.stderr)
        return 1
    drawn = core_ratio(a.gds)
    if not drawn:
        print("area_estimate: cannot read the drawn core %s (make layout; KLayout's Python module): "
              "the placement factor's upper end is its ratio" % a.gds, file=sys.stderr)
        return 1
    f_core = drawn[0] / drawn[1] if drawn else None
    print("| block | instances | devices each (m counted) | footprint, um2 (MOS / MIM / res) | x%g, um2 | %s |" % (
        DENSE, "x%.2f (drawn core's ratio), um2" % f_core if f_core else "drawn core's ratio: no GDS"))
    print("|---|---|---|---|---|---|")
    tot = {"fp": 0.0, "lo": 0.0, "hi": 0.0}
    for c in sorted(leaves):
        fp, kinds, n = leaves[c]
        k = count[c]
        lo, hi = k * fp * DENSE, (k * fp * f_core if f_core else None)
        if c == "vco_core":
            est = ("drawn: %.0f (not summed)" % drawn[0]) if drawn else "drawn (not summed)"
            cols = (est, est)
        else:
            cols = ("%.0f" % lo, "%.0f" % hi if hi is not None else "")
        print("| %s | %d | %d | %.0f (%.0f / %.0f / %.0f) | %s | %s |" % (
            c, k, n, k * fp, k * kinds["MOS"], k * kinds["MIM"], k * kinds["res"], *cols))
        if c != "vco_core":
            tot["fp"] += k * fp
            tot["lo"] += lo
            tot["hi"] += hi or 0.0
    for c in sorted(std):
        k = count[c]
        print("| %s (kit cell, Liberty area) | %d | | %.1f | %.1f | %.1f |" % (c, k, k * std[c], k * std[c], k * std[c]))
        tot["fp"] += k * std[c]
        tot["lo"] += k * std[c]
        tot["hi"] += k * std[c]
    print("| undrawn analog blocks, sum | | | %.0f | %.0f | %s |" % (
        tot["fp"], tot["lo"], "%.0f" % tot["hi"] if f_core else ""))
    if drawn:
        fp, _, _ = leaves.get("vco_core", (0, None, 0))
        print()
        print("Check on the drawn core: bounding box %.0f um2; its device cells as drawn %.0f um2 "
              "(ratio %.2f); the footprint rules on its schematic netlist %.0f um2." % (
                  drawn[0], drawn[1], f_core, fp))
    print()
    print("Rules: MOS (W/nf + %.2f) x (nf L + (nf + 1) %.2f); MIM (W + %.2f) x (L + %.2f); "
          "res_high_po and n+ diffusion (w + %.2f) x (L + %.1f); each times m. Not counted: the coil, the logic." % (
              2 * SPACE, SD, 2 * MIM_EDGE, 2 * MIM_EDGE, 2 * SPACE, 2 * RES_HEAD))
    return 0


if __name__ == "__main__":
    sys.exit(main())
