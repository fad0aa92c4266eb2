#!/usr/bin/env python3
# ============================================================================
# reset_edge.py : figures of the reset-near-edge run
# ============================================================================

import sys

import measure
import plan as plans
import rawfile

DOUT = [f"q{bit}" for bit in range(8)]
CORE = "xmacro.xcore"


def advance(table, vdd, plan):
    """Clock rise at the macro pin less the second reset's rise, both at vdd/2 (s)."""
    time = table["time"]
    start = plan.reset_edge - 3e-9
    reset = rawfile.crossings(time, rawfile.vector(table, "reset"), vdd / 2, True, start)
    clock = rawfile.crossings(time, rawfile.vector(table, "clk"), vdd / 2, True, start)
    if len(reset) == 0:
        raise measure.Missing("the second reset never rose")
    if len(clock) == 0:
        raise measure.Missing("no clock edge after the second reset")
    return float(clock[0] - reset[0])



def figures(table, vdd):
    """Figures in print order, as (name, value)."""
    plan = plans.reset_near_edge()
    time = table["time"]
    yield "advance_ns", advance(table, vdd, plan) * 1e9

    before = measure.window(table, 0.0, plan.reset_edge - 2e-9)
    first = measure.calibration(before, vdd)
    yield "first_code", first["code"]

    # Everything from here on belongs to the second calibration.
    after = measure.window(table, plan.reset_edge - 3e-9)
    level = rawfile.value_at(time, rawfile.vector(table, "cal_done"), plan.second_release)
    yield "cal_done_dropped", int(level < vdd / 2)
    yield from measure.calibration_figures(after, vdd, CORE)

    edges = rawfile.crossings(time, rawfile.vector(table, "clk"), vdd / 2, True)
    results = measure.reads(table, plan, vdd, DOUT, edges)
    kept = [r for r in results if r[4] == "kept"]
    if len(kept) != plans.WORDS:
        raise measure.Missing(f"{len(kept)} readbacks after the reset, {plans.WORDS} planned")
    yield "kept_words", sum(1 for *_, expected, got, _ in kept
                            if expected is not None and got == expected)

    address = plans.INTERRUPTED
    got = next(r[3] for r in kept if r[1] == address)
    old = plan.preset[address]
    new = next(data for _, _, data, tag in plan.ops if tag == "interrupted")
    yield "interrupted_old", int(got == old)
    yield "interrupted_new", int(got == new)

    rewritten = [r for r in results if r[4] == "rewritten"]
    yield "words_ok", measure.words_ok(rewritten)


if __name__ == "__main__":
    sys.exit(measure.post_each("reset_edge", "reset_edge.raw", figures))
