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


def fall_after(table, at, nodes, window=0.5e-9):
    """Fall (V) of each node from the SAE crossing to `window` after it."""
    time = table["time"]
    if at + window > time[-1]:
        raise measure.Missing("the run ends inside the window after sense enable")
    fall = {}
    for node in nodes:
        wave = rawfile.vector(table, f"xcol.{node}")
        fall[node] = rawfile.value_at(time, wave, at) - rawfile.value_at(time, wave, at + window)
    return fall


def input_fall(table, at, window=0.5e-9):
    """Fall (V) of each data amplifier input in the window after SAE."""
    fall = fall_after(table, at, ("xslice.sbl", "xslice.sblb"), window)
    return {"sbl": fall["xslice.sbl"], "sblb": fall["xslice.sblb"]}


def bitline_fall(table, at, window=0.5e-9):
    """Fall (V) of each bitline of the column read in the window after SAE."""
    return fall_after(table, at, ("bl0", "blb0"), window)


def figures(table, vdd):
    time = table["time"]
    calibration = measure.calibration(table, vdd, prefix="", code_prefix="i")
    done = rawfile.crossings(time, rawfile.vector(table, "cal_done"), vdd / 2, True)[0]
    edges = rawfile.crossings(time, rawfile.vector(table, "clk"), vdd / 2, True, done)
    if len(edges) < 2:
        raise measure.Missing("no read after calibration")
    data, reference, at = split_at_enable(table, vdd, edges[0])
    read = rawfile.value_at(time, rawfile.vector(table, "q"), edges[1] - 0.2e-9)
    out = {
        "code": calibration["code"],
        "cal_cycles": calibration["cycles"],
        "ref_written": measure.reference_written(table, vdd, "iref_we", "xcol.q_r0c16"),
        "trials_passed": calibration["passed"],
        "trials_failed": calibration["failed"],
        "search_mixed": calibration["mixed"],
        "split_mv": data * 1e3,
        "ref_split_mv": reference * 1e3,
    }
    # The ratio is left out, not zeroed, when the reference did not split.
    if reference > 1e-3:
        out["split_ratio"] = data / reference
    fall = input_fall(table, at)
    out["sbl_fall_mv"] = fall["sbl"] * 1e3
    out["sblb_fall_mv"] = fall["sblb"] * 1e3
    out["input_fall_mv"] = max(fall.values()) * 1e3
    bitlines = bitline_fall(table, at)
    out["bl_fall_mv"] = bitlines["bl0"] * 1e3
    out["blb_fall_mv"] = bitlines["blb0"] * 1e3
    out["bitline_fall_mv"] = max(bitlines.values()) * 1e3
    out["read_ok"] = int(read < vdd * 0.2)
    out["sae_ns"] = (at - edges[0]) * 1e9
    return out


if __name__ == "__main__":
    sys.exit(measure.post("column", "column.raw", figures))
