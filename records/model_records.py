#!/usr/bin/env python3
# ============================================================================
# model_records.py : calibrated codes and drift on the macro model
# ============================================================================
"""Long records on the model: the calibrated code over mismatch draws at each corner,
and calibration at one end of supply and temperature with operation at the other."""

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "model", ROOT / "benches", ROOT / "benches" / "model"):
    sys.path.insert(0, str(folder))

import params  # noqa: E402
import plan as plans  # noqa: E402
import model_run as bench  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
DRIFTS = [("low_cold", "high_hot"), ("high_hot", "low_cold"),
          ("low_hot", "high_cold"), ("high_cold", "low_hot")]
SAMPLES = 30
FLOOR_MV = 120.0
DRIFT_NS = 100.0
READ = re.compile(r"^read (\d+) at \S+ ns: expected (\S+) got (\S+), access \S+ ns, "
                  r"split (\S+) mV, code (\d+)$", re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


class RecordError(RuntimeError):
    pass


def every_word():
    """Calibration, then every word written with an address-unique value and read back."""
    ops = [("w", a, plans.unique_word(a), "all") for a in range(plans.WORDS)]
    ops += [("r", a, None, "all") for a in range(plans.WORDS)]
    return plans.Plan(start=10, ops=ops, reset_release=plans.FIRST_EDGE + 1.75 * plans.PERIOD)


def stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"run {date} on commit {commit}{' with uncommitted changes' if dirty else ''}"


# ----------------------------------------------------------------------------
# Inputs from the simulations
# ----------------------------------------------------------------------------

def corner_params(out, corner):
    path = Path(out) / "spec" / "params" / corner / "model.params"
    if not path.exists():
        raise RecordError(f"no parameter file {path}")
    return params.read(path)


def sample_figures(folder, name, pattern):
    """The figure from every sample folder matching the pattern; exactly SAMPLES of them."""
    values = []
    for log in sorted(Path(folder).glob(f"{pattern}/run.log")):
        found = [float(v) for n, v in FIGURE.findall(log.read_text(errors="replace")) if n == name]
        if len(found) != 1:
            raise RecordError(f"{log}: {len(found)} values of {name}")
        values.append(found[0])
    if len(values) != SAMPLES:
        raise RecordError(f"{folder}/{pattern}: {len(values)} samples of {name}, not {SAMPLES}")
    return np.array(values)


def spreads(samples):
    """Relative cell spreads and absolute amplifier spreads (mV) from the 30-sample runs."""
    base = Path(samples) / "spec"
    data = sample_figures(base / "slope", "data_slope_mv_per_ps", "tt_sample_*")
    ref = sample_figures(base / "slope", "ref_slope_mv_per_ps", "tt_sample_*")
    offset = sample_figures(base / "sa_offset", "offset_mv", "tt_sample_*")
    margin = sample_figures(base / "sa_offset", "margin_mv", "tt_margin_1_sample_*")
    return {"cell": data.std(ddof=1) / data.mean(), "ref_cell": ref.std(ddof=1) / ref.mean(),
            "offset_mv": offset.std(ddof=1), "margin_mv": margin.std(ddof=1)}


def draw(nominal, spread, rng):
    values = dict(nominal)
    for bit in range(params.BITS):
        values[f"offset_mv_{bit}"] = rng.normal(0.0, spread["offset_mv"])
    values["margin_threshold_mv"] = rng.normal(nominal["margin_threshold_mv"], spread["margin_mv"])
    for word in range(params.WORDS):
        for bit in range(params.BITS):
            values[f"cell_factor_{word}_{bit}"] = rng.normal(1.0, spread["cell"])
    values["ref_cell_factor"] = rng.normal(1.0, spread["ref_cell"])
    return values


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def outcome(text):
    """Code, worst data split over every read, and reads that returned a wrong word."""
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    reads = READ.findall(text)
    if "code" not in figures or len(reads) != plans.WORDS:
        raise RecordError(f"model output lacks its code or {plans.WORDS} reads")
    if {int(code) for *_, code in reads} != {int(figures["code"])}:
        raise RecordError("a read ran at another code than the calibrated one")
    return {"code": int(figures["code"]), "worst_mv": min(float(r[3]) for r in reads),
            "wrong": sum(r[1] != r[2] for r in reads)}


def simulate(binary, plan_path, params_path, drift_path=None):
    command = ["vvp", "-n", str(binary), f"+params={params_path}", f"+plan={plan_path}"]
    if drift_path:
        command += [f"+drift_params={drift_path}", f"+drift_ns={DRIFT_NS}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise RecordError(f"model run failed on {params_path}: {result.stdout[-400:]}")
    return outcome(result.stdout)


def prepare(folder):
    binary = bench.compile_model(folder)
    plan_path = Path(folder) / "every_word.plan"
    bench.write_plan(plan_path, every_word())
    return binary, plan_path


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def codes(args):
    spread = spreads(args.samples)
    print(f"model-codes: {stamp()}")
    print(f"model, {args.draws} mismatch draws a corner, seed {args.seed}, every word written and read")
    print(f"spreads from 30 samples at tt: cell {100 * spread['cell']:.2f}%, ref_cell "
          f"{100 * spread['ref_cell']:.2f}%, data offset {spread['offset_mv']:.2f} mV, "
          f"margin threshold {spread['margin_mv']:.2f} mV (the static offset's spread, applied "
          f"about the in-column threshold at every corner)")
    print()
    print(f"{'corner':<8} {'threshold':>9} " + " ".join(f"{'c' + str(c):>5}" for c in range(8))
          + f" {'worst mV':>9} {'p1 mV':>7} {'below 120':>9} {'wrong':>6}")
    failed = False
    with tempfile.TemporaryDirectory() as folder:
        binary, plan_path = prepare(folder)
        for index, corner in enumerate(CORNERS):
            nominal = corner_params(args.params, corner)
            rng = np.random.default_rng([args.seed, index])
            draws = [draw(nominal, spread, rng) for _ in range(args.draws)]
            paths = []
            for number, values in enumerate(draws):
                path = Path(folder) / f"{corner}_{number}.params"
                params.write(path, values, [f"draw {number} at {corner}"])
                paths.append(path)
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                results = list(pool.map(lambda p: simulate(binary, plan_path, p), paths))
            counts = np.bincount([r["code"] for r in results], minlength=8)
            worst = np.array([r["worst_mv"] for r in results])
            wrong = sum(r["wrong"] > 0 for r in results)
            below = int((worst < FLOOR_MV).sum())
            failed |= below > 0 or wrong > 0
            print(f"{corner:<8} {nominal['margin_threshold_mv']:>9.1f} "
                  + " ".join(f"{n:>5d}" for n in counts)
                  + f" {worst.min():>9.1f} {np.percentile(worst, 1):>7.1f} {below:>9d} {wrong:>6d}")
    print()
    print("c0..c7: draws calibrated to each code. worst mV: smallest data split at SAE over every")
    print("cell and draw at the kept code; p1: its 1st percentile over draws; below 120: draws whose")
    print("smallest split is under 120 mV; wrong: draws with a word read back wrong.")
    print(f"model-codes: {'every draw kept at least 120 mV' if not failed else 'MISSED: a draw fell below 120 mV or read wrong'}")
    return 1 if failed else 0


def drift(args):
    print(f"model-drift: {stamp()}")
    print("model, nominal devices, typical process; calibrated at the first corner, every")
    print(f"parameter replaced by the second corner's at {DRIFT_NS:.0f} ns (after cal_done), then every word")
    print("written and read")
    print()
    print(f"{'calibrated at':<14} {'operated at':<12} {'code':>4} {'split mV':>9} "
          f"{'own code':>8} {'own split':>9} {'at least 120':>12}")
    failed = False
    with tempfile.TemporaryDirectory() as folder:
        binary, plan_path = prepare(folder)
        for first, second in DRIFTS:
            start = Path(args.params) / "spec" / "params" / first / "model.params"
            end = Path(args.params) / "spec" / "params" / second / "model.params"
            for path in (start, end):
                params.read(path)
            moved = simulate(binary, plan_path, start, end)
            own = simulate(binary, plan_path, end)
            held = moved["worst_mv"] >= FLOOR_MV and moved["wrong"] == 0
            failed |= not held
            print(f"{first:<14} {second:<12} {moved['code']:>4d} {moved['worst_mv']:>9.1f} "
                  f"{own['code']:>8d} {own['worst_mv']:>9.1f} {'yes' if held else 'NO':>12}")
    print()
    print("split mV: smallest data split at SAE over every word at the kept code after the change;")
    print("own code and own split: the same corner calibrated by itself.")
    print(f"model-drift: {'the split stayed at least 120 mV both ways' if not failed else 'MISSED: a split fell below 120 mV'}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="record", required=True)
    one = sub.add_parser("codes")
    one.add_argument("--params", required=True, help="signoff sim output of the params bench")
    one.add_argument("--samples", required=True, help="signoff sim output of the 30-sample runs")
    one.add_argument("--draws", type=int, default=1000)
    one.add_argument("--seed", type=int, default=2026)
    two = sub.add_parser("drift")
    two.add_argument("--params", required=True, help="signoff sim output of the params bench")
    args = parser.parse_args(argv)
    try:
        return codes(args) if args.record == "codes" else drift(args)
    except (RecordError, params.ParamError, bench.BenchError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
