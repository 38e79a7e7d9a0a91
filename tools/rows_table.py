#!/usr/bin/env python3
"""Print the datasheet's table of specification rows from one signoff run.

    python3 tools/rows_table.py REPORT.json [--limits signoff/tanktune.limits.toml]
                                [--config signoff/tanktune.toml] [--run "LABEL"] [--rows-only]

(for the drawn core's own configuration: build/signoff/vco_core/report.json with
--limits signoff/vco_core.limits.toml --config signoff/vco_core.toml)

Reads the run's report.json (its spec check: each row's item, status and pending reason; the
stretch rows' notes) and, beside it, the per-corner values signoff writes in spec/values.csv
(row, where, value, unit, netlist) in the same run folder. The rows, their limits, units and
corners come from the locked limits file, in its order; the bench of each row from its figure
(BENCH.NAME). Prints one markdown table: row, limit, the figure at each corner (a range where a
row has samples), the worst margin (value past the limit, in the row's unit; negative = missed),
the mark and the status; the pending reasons of open rows follow the table, numbered.

Mark, from the bench and the configuration: the model bench is "model"; the logic bench "RTL";
the flow script "flow"; a transistor bench that holds a drawn cell (a [[cell]] with a layout or
extracted key, or any cell of a configuration whose [library] has a layout: the oscillator core)
"extracted", any other "schematic". Numbers: four significant figures, whole numbers as such.

A row the run did not measure says so with the report's own words: nothing is filled in here.
Exit 1 when the report or its values cannot be read.
"""
import argparse
import csv
import decimal
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fmt(x):
    """Four significant figures, the way the benches print them (halves rounded up)."""
    if x == int(x) and abs(x) < 100:
        return "%d" % x
    a = abs(x)
    places = 0 if a >= 1000 else 1 if a >= 100 else 2 if a >= 10 else 3
    q = decimal.Decimal(repr(x)).quantize(decimal.Decimal(1).scaleb(-places),
                                          rounding=decimal.ROUND_HALF_UP)
    return str(q)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("≥ %g" % row["min"])
    if "max" in row:
        parts.append("≤ %g" % row["max"])
    return " and ".join(parts)


def margin(row, v):
    m = []
    if "min" in row:
        m.append(v - row["min"])
    if "max" in row:
        m.append(row["max"] - v)
    return min(m)


def bench_cells(config, bench):
    """The cells a bench holds: its cell list, else the library cells its deck instantiates."""
    for b in config.get("bench", []):
        if b["name"] != bench:
            continue
        if "cell" in b:
            return b["cell"] if isinstance(b["cell"], list) else [b["cell"]]
        if "deck" in b:
            text = open(os.path.join(ROOT, b["deck"])).read()
            lib = config.get("library", {}).get("cells", [])
            return [c for c in lib if re.search(r"(?im)^x\S*\s.*\s%s\s*$" % re.escape(c), text)]
    return []


def mark(config, bench):
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "flow"
    drawn = {c["name"] for c in config.get("cell", []) if c.get("layout") or c.get("extracted")}
    if config.get("library", {}).get("layout"):
        drawn |= set(config["library"].get("cells", []))
    held = bench_cells(config, bench)
    if not held:
        return "(no bench in the configuration)"
    return "extracted" if drawn & set(held) else "schematic"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("report")
    ap.add_argument("--limits", default=os.path.join(ROOT, "signoff", "tanktune.limits.toml"))
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "tanktune.toml"))
    ap.add_argument("--run", default="", help="the run's name, printed under the table")
    ap.add_argument("--rows-only", action="store_true",
                    help="print the rows alone, to follow another configuration's table")
    a = ap.parse_args()

    try:
        report = json.load(open(a.report))
        limits = tomllib.load(open(a.limits, "rb"))
        config = tomllib.load(open(a.config, "rb"))
    except (OSError, ValueError) as err:
        print("rows_table: %s" % err, file=sys.stderr)
        return 1
    spec = report.get("checks", {}).get("spec")
    if not spec:
        print("rows_table: %s has no spec check" % a.report, file=sys.stderr)
        return 1
    items = {it["name"]: it for it in spec.get("items", [])}
    notes = spec.get("notes", [])
    vpath = os.path.join(os.path.dirname(os.path.abspath(a.report)), "spec", "values.csv")
    values = {}
    try:
        for r in csv.DictReader(open(vpath)):
            values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    except (OSError, KeyError, ValueError) as err:
        print("rows_table: cannot read %s: %s" % (vpath, err), file=sys.stderr)
        return 1

    corners = [c["name"] for c in limits.get("corner", [])]
    opened = []
    if not a.rows_only:
        print("| Row | Limit | %s | Worst margin | Mark | Status |" % " | ".join(corners))
        print("|---" * (len(corners) + 5) + "|")
    for row in limits.get("spec", []):
        name, unit = row["name"], row.get("unit", "")
        bench = row["figure"].split(".")[0]
        label = "%s (%s)" % (name, unit) if unit else name
        if row.get("samples"):
            label += ", %d seeds" % row["samples"]
        got = values.get(name, [])
        cells = []
        for c in corners:
            vs = [v for w, v in got if w.split()[0] == c]
            if not vs:
                cells.append("")
            elif len(vs) == 1:
                cells.append(fmt(vs[0]))
            else:
                cells.append("%s to %s" % (fmt(min(vs)), fmt(max(vs))))
        worst = min((margin(row, v) for _, v in got), default=None)
        it = items.get(name)
        if row.get("stretch"):
            note = next((n for n in notes if n.startswith("stretch row %s," % name)), "")
            m = re.match(r"stretch row \S+, (\w+)", note)
            status = ("stretch: %s" % m.group(1).replace("measured", "measured, no limit")) if m \
                else "stretch: not in the report"
            status += ", gates nothing"
        elif it is None:
            status = "not in the report"
        else:
            status = {"pass": "met", "fail": "missed", "error": "not run"}.get(it["status"], it["status"])
            if not got:
                status = "not measured: %s" % it["text"].split(";")[0]
            if "pending" in it:
                opened.append((name, it["pending"]))
                status += " (open [%d])" % len(opened)
        print("| %s | %s | %s | %s | %s | %s |" % (
            label, limit_text(row), " | ".join(cells),
            "" if worst is None else fmt(worst), mark(config, bench), status.replace("|", "/")))
    if opened:
        print()
        print("Open rows, with the pending reason the run carried:")
        print()
        for k, (name, why) in enumerate(opened, 1):
            print("%d. %s: %s" % (k, name, why))
    if a.run:
        print()
        print("Run: %s." % a.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
