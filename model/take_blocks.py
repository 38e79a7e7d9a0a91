#!/usr/bin/env python3
"""take_blocks.py RUN_BLOCKS.json CORNER "RUN" -- writes model/blocks/CORNER.json, the committed
copy of one model bench run's blocks.json that model/fit.py turns into the logic bench's
parameters (model/params/tt_params_CORNER.sv).

The copy is the run's file with its floats to 7 significant digits and a `source` naming the run
(RUN: the command, corner and commit). Nothing else changes: every figure stays the measured one.
"""
import json
import sys


def round7(x):
    if isinstance(x, float):
        return float(f"{x:.7g}")
    if isinstance(x, list):
        return [round7(v) for v in x]
    if isinstance(x, dict):
        return {k: round7(v) for k, v in x.items()}
    return x


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    src, corner, run = sys.argv[1:]
    b = json.load(open(src))
    if b.get("corner") != corner:
        sys.exit(f"take_blocks.py: {src} is corner {b.get('corner')}, not {corner}")
    b = round7(b)
    b["source"] = f"the model bench, measured: {run}, the run folder's blocks.json (floats to 7 digits)"
    out = f"model/blocks/{corner}.json"
    with open(out, "w") as f:
        json.dump(b, f, separators=(",", ":"))
        f.write("\n")
    print(f"take_blocks.py: wrote {out}")


if __name__ == "__main__":
    main()
