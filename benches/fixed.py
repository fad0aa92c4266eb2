#!/usr/bin/env python3
# ============================================================================
# fixed.py : figures of the fixed-code bench
# ============================================================================

import os
import sys
from pathlib import Path

import measure
import plan as plans
import rawfile

DOUT = [f"q{bit}" for bit in range(8)]


def figures(table, vdd):
    plan = plans.fixed()
    edges = rawfile.crossings(table["time"], rawfile.vector(table, "clk"), vdd / 2, True)
    results = measure.reads(table, plan, vdd, DOUT, edges)
    return {
        "words_ok": measure.words_ok(results),
        "access_ns": measure.access_time(table, results, vdd, DOUT, tag="unique") * 1e9,
        "write_ns": measure.write_time(table, plan, vdd, edges, "xcore", tag="unique") * 1e9,
    }


def main(folder, vdd):
    try:
        out = figures(rawfile.read(Path(folder) / "fixed.raw"), vdd)
    except (rawfile.RawError, measure.Missing) as error:
        print(f"fixed: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("fixed: SIGNOFF_VDD is not set")
    sys.exit(main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"])))
