# ============================================================================
# measure.py : figures of the macro benches from their raw files
# ============================================================================
"""Words read back, access and write time, read energy, standby, calibration and reference write."""

import os
import sys
from pathlib import Path

import numpy as np

import plan as plans
import rawfile

BITS = 8


class Missing(Exception):
    """A figure that the bench must give could not be measured."""


def match_edges(edges, times, tolerance=0.5e-9):
    """The measured clock edge next to each planned edge time."""
    matched = []
    for time in times:
        if len(edges) == 0:
            raise Missing("the clock never rose")
        nearest = edges[np.argmin(np.abs(edges - time))]
        if abs(nearest - time) > tolerance:
            raise Missing(f"no clock edge within {tolerance * 1e9:.1f} ns of {time * 1e9:.2f} ns")
        matched.append(float(nearest))
    return matched


def word_at(table, time, vdd, pins):
    """The word on pins (bit 0 first) at one time, or None where a bit sits between the rails."""
    word = 0
    for bit, pin in enumerate(pins):
        level = rawfile.value_at(table["time"], rawfile.vector(table, pin), time)
        if vdd * 0.2 < level < vdd * 0.8:
            return None
        word |= int(level > vdd / 2) << bit
    return word


def reads(table, plan, vdd, pins, edges):
    """(edge, address, expected, read, tag) for every planned read, sampled just before the next edge."""
    result = []
    planned = plan.expected_reads()
    times = match_edges(edges, [time for time, *_ in planned])
    for edge, (_, address, expected, tag) in zip(times, planned):
        sample = edge + plans.PERIOD - 0.2e-9
        result.append((edge, address, expected, word_at(table, sample, vdd, pins), tag))
    return result


def words_ok(results, words=plans.WORDS):
    """Addresses whose every read returned what was last written there."""
    good = {}
    for _, address, expected, got, _ in results:
        good[address] = good.get(address, True) and expected is not None and got == expected
    return sum(1 for address in range(words) if good.get(address, False))


def reads_ok(results, tag):
    """Reads with the tag that returned the expected word."""
    return sum(1 for *_, expected, got, kind in results
               if kind == tag and expected is not None and got == expected)


def access_time(table, results, vdd, pins, tag="checkerboard"):
    """Worst clock-to-dout time over correct reads with the tag, from the last crossing of vdd/2."""
    time = table["time"]
    worst = None
    for edge, _, expected, got, kind in results:
        if kind != tag or got != expected:
            continue
        for pin in pins:
            crossings = np.concatenate([
                rawfile.crossings(time, rawfile.vector(table, pin), vdd / 2, rising, edge, edge + plans.PERIOD)
                for rising in (True, False)])
            if len(crossings):
                delay = float(crossings.max() - edge)
                worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise Missing(f"no {tag} read moved dout")
    return worst


def write_time(table, plan, vdd, edges, core, tag="checkerboard"):
    """Slowest word-line rise to storage-node crossing over every bit of every write with the tag."""
    time = table["time"]
    writes = [w for w in plan.writes() if w[3] == tag]
    worst = None
    for edge, (_, address, data, _) in zip(match_edges(edges, [w[0] for w in writes]), writes):
        row = plans.row(address)
        rise = rawfile.crossings(time, rawfile.vector(table, f"{core}.wl{row}"), vdd / 2, True,
                                 edge, edge + plans.PERIOD)
        if len(rise) == 0:
            raise Missing(f"word line {row} never rose in the write at {edge * 1e9:.2f} ns")
        for bit in range(BITS):
            node = f"{core}.xarray.q_r{row}c{2 * bit + (address & 1)}"
            value = (data >> bit) & 1
            flip = rawfile.crossings(time, rawfile.vector(table, node), vdd / 2, bool(value),
                                     rise[0], edge + plans.PERIOD)
            if len(flip) == 0:
                raise Missing(f"cell {node} did not flip in the write at {edge * 1e9:.2f} ns")
            delay = float(flip[0] - rise[0])
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise Missing(f"no {tag} write")
    return worst


def supply_current(table, source):
    """Current drawn from a supply source (ngspice gives the current into its + node)."""
    return -rawfile.vector(table, f"i({source})") if f"i({source})" in table else \
        -rawfile.vector(table, f"{source}#branch")


def read_energy(table, results, vdd, source, tag="checkerboard"):
    """Mean supply energy over the read cycles with the tag (J)."""
    current = supply_current(table, source)
    cycles = [edge for edge, *_, kind in results if kind == tag]
    if not cycles:
        raise Missing(f"no {tag} reads")
    return float(np.mean([vdd * rawfile.integral(table["time"], current, edge, edge + plans.PERIOD)
                          for edge in cycles]))


def standby_current(table, plan, source, window=10e-9):
    """Mean supply current over the last window of the stopped-clock stretch (A)."""
    time = table["time"]
    if time[-1] < plan.stop - 1e-12:
        raise Missing("the run ended before the standby window")
    if plan.stop - window < plan.clock_stop + 10e-9:
        raise Missing("the standby window starts too close to the last clock edge")
    return rawfile.integral(time, supply_current(table, source), plan.stop - window, plan.stop) / window


def calibration(table, vdd, trials=3, prefix="xmacro.", code_prefix="xmacro.i", code_suffix=""):
    """Edges from reset release to cal_done, the trial results and the code at the end."""
    time = table["time"]
    clock = rawfile.vector(table, "clk")
    release = rawfile.crossings(time, rawfile.vector(table, "reset"), vdd / 2, False)
    if len(release) == 0:
        raise Missing("reset was never released")
    done = rawfile.crossings(time, rawfile.vector(table, "cal_done"), vdd / 2, True, release[0])
    if len(done) == 0:
        raise Missing("cal_done never rose")
    rises = rawfile.crossings(time, clock, vdd / 2, True, release[0], done[0])
    falls = rawfile.crossings(time, clock, vdd / 2, False, release[0], done[0])
    if len(falls) < trials:
        raise Missing("fewer falling edges than trials before cal_done")
    margin = rawfile.vector(table, f"{prefix}margin_ok")
    outcomes = [rawfile.value_at(time, margin, fall - 0.1e-9) > vdd / 2 for fall in falls[-trials:]]
    code = 0
    for bit, name in enumerate(f"{code_prefix}c{bit}{code_suffix}" for bit in range(3)):
        code |= int(rawfile.vector(table, name)[-1] > vdd / 2) << bit
    # A search that never passed or never failed has decided nothing.
    passed = sum(outcomes)
    return {"cycles": len(rises), "passed": passed, "failed": trials - passed,
            "mixed": int(0 < passed < trials), "code": code}


def calibration_figures(table, vdd, core, code_prefix="xmacro.i", code_suffix=""):
    """The macro's search figures in print order, as (name, value)."""
    search = calibration(table, vdd, code_prefix=code_prefix, code_suffix=code_suffix)
    return [
        ("cal_cycles", search["cycles"]),
        ("code", search["code"]),
        ("trials_passed", search["passed"]),
        ("trials_failed", search["failed"]),
        ("search_mixed", search["mixed"]),
        ("ref_written", reference_written(table, vdd, "xmacro.iref_we", f"{core}.xarray.q_r0c16")),
    ]


def reference_written(table, vdd, ref_we, cell):
    """1 when the reference cell's q is below 0.2 vdd just before the rising edge after the ref_we cycle."""
    time = table["time"]
    edges = rawfile.crossings(time, rawfile.vector(table, "clk"), vdd / 2, True)
    strobe = rawfile.vector(table, ref_we)
    writes = [index for index, edge in enumerate(edges)
              if rawfile.value_at(time, strobe, edge) > vdd / 2]
    if not writes:
        raise Missing("ref_we was high at no rising clock edge")
    if writes[0] + 1 >= len(edges):
        raise Missing("no rising clock edge after the reference write")
    level = rawfile.value_at(time, rawfile.vector(table, cell), edges[writes[0] + 1] - 0.2e-9)
    return int(level < 0.2 * vdd)


def post(bench, raw_name, figures):
    """Read the run's raw file, print every figure as name = value; 1 when any is missing."""
    if "SIGNOFF_VDD" not in os.environ:
        print(f"{bench}: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        out = figures(rawfile.read(folder / raw_name), float(os.environ["SIGNOFF_VDD"]))
    except (rawfile.RawError, Missing) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


def window(table, start, stop=np.inf):
    """The part of every vector with start <= time <= stop."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if not inside.any():
        raise Missing(f"no time point between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return {name: wave[inside] for name, wave in table.items()}


def post_each(bench, raw_name, figures):
    """As post, for a generator of (name, value): each figure is printed as it comes, and the
    first one missing stops the run with 1, so a failure still shows what was measured before it."""
    if "SIGNOFF_VDD" not in os.environ:
        print(f"{bench}: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name, value in figures(rawfile.read(folder / raw_name), float(os.environ["SIGNOFF_VDD"])):
            print(f"{name} = {value:.6g}", flush=True)
    except (rawfile.RawError, Missing) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0
