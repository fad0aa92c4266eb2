#!/usr/bin/env python3
# ============================================================================
# march.py : figures of the march bench
# ============================================================================

import sys

import measure
import plan as plans
import rawfile

DOUT = [f"q{bit}" for bit in range(8)]
CORE = "xmacro.xcore"


def figures(table, vdd):
    """Every figure of the march, in print order; raises Missing for the first one absent."""
    plan = plans.march()
    out = {}
    edges = rawfile.crossings(table["time"], rawfile.vector(table, "clk"), vdd / 2, True)

    # The code is read from the core's own registers, which the gated clock
    # must have loaded with the final code.
    out.update(measure.calibration_figures(table, vdd, CORE, code_prefix=f"{CORE}.", code_suffix="q"))

    results = measure.reads(table, plan, vdd, DOUT, edges)
    out["words_ok"] = measure.words_ok(results)
    out["unique_ok"] = measure.reads_ok(results, "unique")
    out["access_ns"] = measure.access_time(table, results, vdd, DOUT) * 1e9
    out["write_ns"] = measure.write_time(table, plan, vdd, edges, CORE) * 1e9
    out["read_pj"] = measure.read_energy(table, results, vdd, "vmacro") * 1e12
    out["standby_ua"] = measure.standby_current(table, plan, "vmacro") * 1e6
    return out


if __name__ == "__main__":
    sys.exit(measure.post("march", "march.raw", figures))
