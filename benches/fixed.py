#!/usr/bin/env python3
# ============================================================================
# fixed.py : figures of the fixed-code bench
# ============================================================================

import sys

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


if __name__ == "__main__":
    sys.exit(measure.post("fixed", "fixed.raw", figures))
