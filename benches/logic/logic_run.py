#!/usr/bin/env python3
# ============================================================================
# logic_run.py : logic bench and reset test in Icarus
# ============================================================================

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
TIMEOUT = 60

# name, parameter file, code, rising edges to cal_done, trial results, extra plusargs
LOGIC_CASES = [
    ("normal",        "logic_nominal",     4, 7, "101", []),
    ("normal_late",   "logic_late",        3, 7, "100", []),
    ("no_pass",       "logic_no_pass",     0, 7, "000", []),
    ("all_pass",      "logic_all_pass",    6, 7, "111", []),
    ("latch_never",   "logic_latch_never", 0, 7, "000", []),
    ("reset_write",   "logic_nominal",     4, 7, "101", []),
    ("reset_traffic", "logic_nominal",     4, 7, "101", []),
    ("random",        "logic_mismatch",    4, 7, "101", ["+accesses=4000", "+seed=2026"]),
]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def figure(text, name, source):
    """The one integer figure NAME printed in a simulation's output."""
    values = [value for key, value in FIGURE.findall(text) if key == name]
    if len(values) != 1:
        raise BenchError(f"{source}: {len(values)} lines of {name}, expected 1")
    if not values[0].isdigit():
        raise BenchError(f"{source}: {name} is not a count: {values[0]!r}")
    return int(values[0])


def result(text, name, source):
    """Figure NAME and the failure lines of a simulation that ran to its end."""
    if f"finished {source}" not in text.splitlines():
        raise BenchError(f"{source}: the simulation did not finish")
    count = figure(text, name, source)
    lines = [line for line in text.splitlines() if line.startswith(("FAIL ", "reset_test: lane"))]
    if count and not lines:
        raise BenchError(f"{source}: {name} is {count} with no line saying why")
    return count, lines


def run(command, source):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{source}: no end within {TIMEOUT} s") from None
    except OSError as error:
        raise BenchError(f"{source}: cannot run {command[0]}: {error.strerror}") from None
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise BenchError(f"{source}: {command[0]} exited with {done.returncode}")
    return done.stdout


def compile_benches(work):
    reset_test = work / "reset_test.vvp"
    logic_bench = work / "logic_bench.vvp"
    run(["iverilog", "-g2012", "-o", str(reset_test),
         "benches/logic/reset_test.sv", "rtl/sram_cal.sv"], "reset_test")
    run(["iverilog", "-g2012", "-o", str(logic_bench),
         "benches/logic/logic_bench.sv", "model/sram32x8_model.sv", "rtl/sram_cal.sv"], "logic_bench")
    return reset_test, logic_bench


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        reset_test, logic_bench = compile_benches(work)

        text = run(["vvp", "-n", str(reset_test)], "reset_test")
        unknown, lines = result(text, "unknown_outputs", "reset_test")
        print(f"logic: reset test, {unknown} unknown outputs")
        for line in lines:
            print(f"logic: {line}")

        failures = 0
        for name, case, code, cycles, trials, extra in LOGIC_CASES:
            params = CASES / f"{case}.params"
            if not params.is_file():
                raise BenchError(f"{name}: no parameter file {params}")
            command = ["vvp", "-n", str(logic_bench), f"+params={params}", f"+case={name}",
                       f"+code={code}", f"+cycles={cycles}", f"+trials={trials}", *extra]
            text = run(command, name)
            count, lines = result(text, "failures", name)
            reads = figure(text, "checked_reads", name)
            failures += count
            print(f"logic: case {name}, expected code {code} after {cycles} rising edges, "
                  f"{reads} reads checked, {count} failures")
            for line in lines:
                print(f"logic: {line}")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"logic: wall time {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
