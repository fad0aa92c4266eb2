#!/usr/bin/env python3
# ============================================================================
# short_read.py : figures of the short read bench
# ============================================================================

import sys

import measure
import plan as plans
import rawfile

DOUT = [f"q{bit}" for bit in range(8)]
CORE = "xmacro.xcore"
SLICE = f"{CORE}.xslice0"


def split_at_enable(table, vdd, results, sae=f"{CORE}.sae", slice_name=SLICE, bit=0):
    """Smallest split (V) at the slice's amplifier inputs when SAE rises, over every read.

    The split is signed towards the stored bit, so a pair that moved the wrong
    way gives a negative figure.
    """
    time = table["time"]
    enable = rawfile.vector(table, sae)
    low = rawfile.vector(table, f"{slice_name}.sbl")
    high = rawfile.vector(table, f"{slice_name}.sblb")
    worst = None
    for edge, address, expected, _, _ in results:
        if expected is None:
            raise measure.Missing(f"read of word {address} at {edge * 1e9:.2f} ns has no written value")
        fire = rawfile.crossings(time, enable, vdd / 2, True, edge, edge + plans.PERIOD)
        if len(fire) == 0:
            raise measure.Missing(f"SAE never rose in the read at {edge * 1e9:.2f} ns")
        difference = rawfile.value_at(time, high, fire[0]) - rawfile.value_at(time, low, fire[0])
        split = -difference if (expected >> bit) & 1 else difference
        worst = split if worst is None else min(worst, split)
    if worst is None:
        raise measure.Missing("no read")
    return worst


def figures(table, vdd):
    plan = plans.short_read()
    out = {}
    edges = rawfile.crossings(table["time"], rawfile.vector(table, "clk"), vdd / 2, True)

    out.update(measure.calibration_figures(table, vdd, CORE))

    results = measure.reads(table, plan, vdd, DOUT, edges)
    out["words_ok"] = measure.words_ok(results)
    out["access_ns"] = measure.access_time(table, results, vdd, DOUT, tag="slow") * 1e9
    out["split_mv"] = split_at_enable(table, vdd, results) * 1e3
    return out


if __name__ == "__main__":
    sys.exit(measure.post("short_read", "short_read.raw", figures))
