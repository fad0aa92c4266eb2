#!/usr/bin/env python3
# ============================================================================
# column.py : figures of the column bench
# ============================================================================

import sys

import measure
import rawfile


def split_at_enable(table, vdd, after):
    """Data and reference split (V) at the amplifier inputs when SAE first crosses vdd/2 after `after`."""
    time = table["time"]
    enable = rawfile.crossings(time, rawfile.vector(table, "xcol.sae"), vdd / 2, True, after)
    if len(enable) == 0:
        raise measure.Missing("sense enable never fired after calibration")
    at = enable[0]

    def split(slice_name):
        high = rawfile.value_at(time, rawfile.vector(table, f"xcol.{slice_name}.sblb"), at)
        low = rawfile.value_at(time, rawfile.vector(table, f"xcol.{slice_name}.sbl"), at)
        return high - low

    return split("xslice"), split("xref"), at


def figures(table, vdd):
    time = table["time"]
    calibration = measure.calibration(table, vdd, prefix="", code_prefix="i")
    done = rawfile.crossings(time, rawfile.vector(table, "cal_done"), vdd / 2, True)[0]
    edges = rawfile.crossings(time, rawfile.vector(table, "clk"), vdd / 2, True, done)
    if len(edges) < 2:
        raise measure.Missing("no read after calibration")
    data, reference, at = split_at_enable(table, vdd, edges[0])
    read = rawfile.value_at(time, rawfile.vector(table, "q"), edges[1] - 0.2e-9)
    return {
        "code": calibration["code"],
        "cal_cycles": calibration["cycles"],
        "search_mixed": int(calibration["passed"] > 0 and calibration["failed"] > 0),
        "split_mv": data * 1e3,
        "ref_split_mv": reference * 1e3,
        "split_ratio": data / reference if reference > 0 else 0.0,
        "read_ok": int(read < vdd * 0.2),
        "sae_ns": (at - edges[0]) * 1e9,
    }


if __name__ == "__main__":
    sys.exit(measure.post("column", "column.raw", figures))
