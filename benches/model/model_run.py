#!/usr/bin/env python3
# ============================================================================
# model_run.py : model benches, block decks to model, then the transistor read
# ============================================================================
"""Run the block decks at the corner, write the model's parameters, run the model and the
short transistor read through the same sequence, and print both figures side by side.
With --model-only it stops after the model: the model's code and split then need no
transistor read."""

import argparse
import concurrent.futures
import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import decks  # noqa: E402
import params as model_params  # noqa: E402
import plan as plans  # noqa: E402

CODES = range(8)
LATCH_RUNS = range(4)
SMALLEST_SPLIT_MV = 20.0
SMALLEST_OVERDRIVE_MV = 10.0
PARALLEL_DECKS = 4

# column splits that fit the lags, mV; below it the split is lost in the
# edges, above it the bitline no longer falls in a straight line
LAG_WINDOW_MV = (30.0, 300.0)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def block_figures():
    """Every figure of the block decks at this corner.

    The decks are independent, so they run four at a time, each ngspice on one
    thread. The bench is the last of its sign-off to finish and the only one
    its planted fault reruns, so its own length sets the tail of CI."""
    jobs = [
        (decks.run, ("front_end", ["clock_q_ps", "decode_ps", "lead_ps"]), {}),
        (decks.run, ("replica_sae", [f"{stage}_ps_{code}" for stage in ("trip", "sae", "cut")
                                     for code in CODES]), {}),
        (decks.run, ("bitline_slope", ["data_slope_mv_per_ps", "data_lag_ps",
                                       "ref_slope_mv_per_ps", "ref_lag_ps"]), {}),
        (decks.run, ("latch_resolve", [f"{name}_{run}" for name in
                                       ("split_mv", "resolve_ps", "margin_split_mv")
                                       for run in LATCH_RUNS]),
         {"optional": [f"margin_resolve_ps_{run}" for run in LATCH_RUNS]}),
        (decks.run, ("output_driver", ["out_rise_ps", "out_fall_ps"]), {}),
        (decks.run, ("sa_offset", ["margin_mv"]),
         {"params": {"margin": 1}, "deck_path": ROOT / "benches" / "sa_offset.sp",
          "tag": "margin_offset"}),
        (decks.run, ("margin_threshold", ["threshold_mv", "threshold_trim_um"]), {}),
    ]
    for code in CODES:
        jobs.append((decks.run, ("column_codes", ["split_mv", "ref_split_mv"]),
                     {"params": {"code": code}, "deck_path": ROOT / "benches" / "column_codes.sp",
                      "tag": f"column_code_{code}"}))

    # longest first, so the pool ends together
    order = sorted(range(len(jobs)), key=lambda k: jobs[k][1][0] not in ("margin_threshold",
                                                                       "sa_offset"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        futures = {k: pool.submit(jobs[k][0], *jobs[k][1], **jobs[k][2]) for k in order}
        results = [futures[k].result() for k in range(len(jobs))]

    figures = {}
    for result in results[:-len(CODES)]:
        figures.update(result)
    for code, split in zip(CODES, results[-len(CODES):]):
        figures[f"column_split_mv_{code}"] = split["split_mv"]
        figures[f"column_ref_split_mv_{code}"] = split["ref_split_mv"]
    return figures


def latch_law(points, floor):
    """(base time, split at the base, tau) of t = base + tau ln(at / x) through the smallest
    and largest points above the floor."""
    usable = sorted((x, t) for x, t in points if x > floor)
    if len(usable) < 2:
        raise BenchError(f"fewer than two resolve points above {floor} mV: {points}")
    (low, t_low), (high, t_high) = usable[0], usable[-1]
    return t_low, low, (t_low - t_high) / math.log(high / low)


def fitted_lag(figures, slope, split_name):
    """Lag that makes the model's straight-line split meet the column's, averaged over the
    codes whose column split lies in the window.

    The model opens the word line from the word-line lead to the earlier of SAE and the
    cut. Near the crossing that window is about 100 ps, comparable with the word
    line's own edges, so the lag of a word line held open undercounts the time
    lost at both ends.
    """
    low, high = LAG_WINDOW_MV
    lags = []
    for code in CODES:
        split = figures[f"{split_name}_{code}"]
        if low <= split <= high:
            close = figures[f"trip_ps_{code}"] + min(figures[f"sae_ps_{code}"],
                                                     figures[f"cut_ps_{code}"])
            lags.append(close - figures["lead_ps"] - split / slope)
    if len(lags) < 2:
        raise BenchError(f"fewer than two column splits of {split_name} within {low} to {high} mV")
    return sum(lags) / len(lags)


def derive(figures):
    """The model's parameter values from the block figures."""
    values = {name: figures[name] for name in ("clock_q_ps", "decode_ps", "lead_ps",
                                               "data_slope_mv_per_ps", "ref_slope_mv_per_ps",
                                               "out_rise_ps", "out_fall_ps")}
    for stage in ("trip", "sae", "cut"):
        for code in CODES:
            values[f"{stage}_ps_{code}"] = figures[f"{stage}_ps_{code}"]
    values["data_lag_ps"] = fitted_lag(figures, values["data_slope_mv_per_ps"], "column_split_mv")
    values["ref_lag_ps"] = fitted_lag(figures, values["ref_slope_mv_per_ps"], "column_ref_split_mv")

    data = [(figures[f"split_mv_{run}"], figures[f"resolve_ps_{run}"]) for run in LATCH_RUNS]
    values["resolve_ps"], values["resolve_split_mv"], values["resolve_tau_ps"] = \
        latch_law(data, SMALLEST_SPLIT_MV)

    # The resolve law is fitted about the static offset, because the latch
    # deck applies its split directly. The decision takes the threshold from
    # the column's read sequence, which lies above it.
    offset = figures["margin_mv"]
    margin = [(figures[f"margin_split_mv_{run}"] - offset, figures[f"margin_resolve_ps_{run}"])
              for run in LATCH_RUNS if f"margin_resolve_ps_{run}" in figures]
    values["margin_resolve_ps"], values["margin_overdrive_mv"], values["margin_tau_ps"] = \
        latch_law(margin, SMALLEST_OVERDRIVE_MV)
    values["margin_threshold_mv"] = figures["threshold_mv"]

    # nominal devices: no offset, every cell at its nominal current
    for bit in range(model_params.BITS):
        values[f"offset_mv_{bit}"] = 0.0
    for word in range(model_params.WORDS):
        for bit in range(model_params.BITS):
            values[f"cell_factor_{word}_{bit}"] = 1.0
    values["ref_cell_factor"] = 1.0
    return values


def header(corner):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"model parameters at {corner}, generated by benches/model/model_run.py from the block decks",
            f"of benches/model at that corner, nominal devices, {stamp}"]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def write_plan(path, plan):
    lines = [f"reset_release {plan.reset_release * 1e9:.4f}", f"edges {plan.edges}"]
    for k, (kind, address, data, _) in enumerate(plan.ops):
        lines.append(f"access {plan.start + k} {kind} {address} {data or 0}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    binary = Path(folder) / "model_bench.vvp"
    sources = [ROOT / "model" / "sram32x8_model.sv", ROOT / "rtl" / "sram_cal.sv",
               HERE / "model_bench.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, params_path, plan_path, log_path):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+plan={plan_path}"],
                            capture_output=True, text=True)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed, see {log_path}")
    # A model that reads no word right prints no access time; its split and
    # code still say why.
    return decks.parse(result.stdout, ["cal_cycles", "code", "words_ok", "split_mv"])


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def short_read():
    """The short transistor read of the whole macro and its post script's figures."""
    _, _, folder = decks.environment()
    names = ["code", "words_ok", "access_ns", "split_mv"]
    decks.run("short_read", [], deck_path=ROOT / "benches" / "short_read.sp")
    work = folder / "short_read"
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "short_read.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    (work / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"short_read.py failed: {result.stderr.strip()}")
    return decks.parse(result.stdout, names)


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError(f"transistor access time {transistors} ns is not positive")
    return 100.0 * abs(model - transistors) / transistors


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    stop = parser.add_mutually_exclusive_group()
    stop.add_argument("--params-only", action="store_true",
                      help="run the block decks, write the parameter file and stop")
    stop.add_argument("--model-only", action="store_true",
                      help="run the block decks and the model, print the model's figures and stop")
    args = parser.parse_args(argv)
    try:
        _, _, folder = decks.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        figures = block_figures()
        values = derive(figures)
        params_path = folder / "model.params"
        model_params.write(params_path, values, header(corner))
        for name, value in figures.items():
            print(f"block_{name} = {value:.6g}")
        if args.params_only:
            return 0

        plan_path = folder / "model.plan"
        write_plan(plan_path, plans.short_read())
        model = run_model(compile_model(folder), params_path, plan_path, folder / "model.log")
    except (decks.DeckError, BenchError, model_params.ParamError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if "access_ns" in model:
        print(f"access_ns = {model['access_ns']:.6g}")
    print(f"split_mv = {model['split_mv']:.6g}")
    print(f"code = {model['code']:.0f}")
    print(f"words_ok = {model['words_ok']:.0f}")
    if args.model_only:
        return 0
    try:
        transistors = short_read()
    except (decks.DeckError, BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"transistor_access_ns = {transistors['access_ns']:.6g}")
    print(f"transistor_split_mv = {transistors['split_mv']:.6g}")
    print(f"transistor_code = {transistors['code']:.0f}")
    print(f"transistor_words_ok = {transistors['words_ok']:.0f}")

    # The access times are compared at one code only, so a disagreement
    # leaves no figure to judge.
    if "access_ns" not in model:
        print(f"model: the model read {model['words_ok']:.0f} words right and printed no access "
              f"time; access times not compared", file=sys.stderr)
        return 1
    if model["code"] != transistors["code"]:
        print(f"model: model calibrated to code {model['code']:.0f}, transistors to "
              f"{transistors['code']:.0f}; access times not compared", file=sys.stderr)
        return 1
    try:
        print(f"access_error_pct = {error_pct(model['access_ns'], transistors['access_ns']):.6g}")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
