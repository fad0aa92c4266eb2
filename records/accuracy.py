#!/usr/bin/env python3
# ============================================================================
# accuracy.py : march, fixed and column at two steps and tolerances
# ============================================================================

import argparse
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

BASE_OPTIONS = "klu trtol=1 bypass=1"

# name, benches, factor on each deck's own step cap, options
VARIANTS = [
    ("base",      ["march", "fixed", "column"], 1.0, BASE_OPTIONS),
    ("half_step", ["march", "fixed", "column"], 0.5, BASE_OPTIONS),
    ("reltol_2m", ["march", "fixed", "column"], 1.0, BASE_OPTIONS + " reltol=2e-3"),
    ("coarse",    ["fixed"],                    5.0, BASE_OPTIONS + " reltol=2e-3"),
    ("no_bypass", ["march", "column"],          1.0, "klu trtol=1"),
    ("trtol_1",   ["march", "fixed"],           1.0, BASE_OPTIONS),
]

# The march after its calibration and the fixed bench loosen trtol in their
# own control blocks, and this variant removes those lines. The march also
# lifts its step cap after the calibration, so half_step halves its cap only
# there.
OWN_TRTOL = {"trtol_1"}

# figures held to 5% of the base run; counts and flags must be equal
COMPARED = {
    "march":  ["access_ns", "write_ns", "read_pj", "standby_ua"],
    "fixed":  [],
    "column": ["split_mv"],
}
EQUAL = {
    "march":  ["cal_cycles", "code", "words_ok", "unique_ok", "search_mixed", "ref_written"],
    "fixed":  ["words_ok"],
    "column": ["code", "search_mixed", "ref_written"],
}
TOLERANCE = 0.05

# Each march or fixed run holds about 2.4 GB, so only four run at once.
HEAVY = {"march", "fixed"}
HEAVY_AT_ONCE = 4

LINE = re.compile(r"^(\w+) tt: (.*)$")
PAIR = re.compile(r"(\w+)=([-+0-9.eE]+)")
PLAN_STEP = re.compile(r"^((?:FIXED_)?STEP) += ([0-9.e+-]+)", re.M)
DECK_TRTOL = re.compile(r"^(?:option trtol|set xtrtol)=\d+\n", re.M)
DECK_STEP = re.compile(r"^\.tran (\d+)p ", re.M)


def scaled(picoseconds, factor):
    return f"{float(picoseconds) * factor:g}p"


def scaled_plan(text, factor):
    """plan.py with both step caps multiplied by factor, and the number of caps found."""
    return PLAN_STEP.subn(lambda m: f"{m.group(1)} = {float(m.group(2)) * factor!r}", text)


def prepare(variant, step, options, folder):
    """Copy of the tree with the step and options of one variant."""
    tree = folder / "tree"
    tree.mkdir(parents=True, exist_ok=True)
    subprocess.run(["rsync", "-a", "--delete", "--exclude", "build", "--exclude", ".git",
                    f"{ROOT}/", f"{tree}/"], check=True)

    # the march and fixed decks take their .tran line from plan.py
    plan = tree / "benches" / "plan.py"
    text, count = scaled_plan(plan.read_text(), step)
    if count != 2:
        sys.exit(f"{variant}: plan.py no longer sets its step caps in STEP and FIXED_STEP")
    plan.write_text(text)

    if variant in OWN_TRTOL:
        for name in ("march.sp", "fixed.sp"):
            deck = tree / "benches" / name
            text, count = DECK_TRTOL.subn("", deck.read_text())
            if count == 0:
                sys.exit(f"{variant}: {name} no longer sets its own trtol")
            deck.write_text(text)

    column = tree / "benches" / "column.sp"
    text, count = DECK_STEP.subn(lambda m: f".tran {scaled(m.group(1), step)} ", column.read_text())
    if count != 1:
        sys.exit(f"{variant}: column.sp no longer has one .tran line")
    column.write_text(text)

    config = tree / "signoff" / "sram32x8.toml"
    text = config.read_text()
    if text.count(f'options = "{BASE_OPTIONS}"') != 1:
        sys.exit(f"{variant}: sram32x8.toml no longer sets its options to {BASE_OPTIONS}")
    config.write_text(text.replace(f'options = "{BASE_OPTIONS}"', f'options = "{options}"'))

    subprocess.run(["make", "--no-print-directory", "build"], cwd=tree, check=True,
                   stdout=subprocess.DEVNULL)
    return tree


def launch(bench, tree, folder):
    """signoff sim of one bench at tt, nominal devices, in the background."""
    command = ["signoff", "sim", "signoff/sram32x8.toml", bench, "--corner", "tt",
               "--samples", "0", "--out", str(folder / "runs")]
    log = open(folder / "sim.log", "w")
    return subprocess.Popen(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT, text=True)


def figures_of(name, bench, folder, status):
    log = folder / "sim.log"
    if not log.exists():
        sys.exit(f"{name}: no run to read ({log} is missing)")
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) == bench:
            figures = {k: float(v) for k, v in PAIR.findall(match.group(2))}
            if not figures:
                sys.exit(f"{name}: {bench} printed no figures ({match.group(2)})")
            return figures
    sys.exit(f"{name}: {bench} printed no figures (signoff sim: {status}, see {log})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/records/accuracy")
    parser.add_argument("--only", nargs="*",
                        help="runs to repeat, as VARIANT or VARIANT/BENCH; the others are read "
                             "from their last logs")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()

    def chosen(variant, bench):
        return not args.only or variant in args.only or f"{variant}/{bench}" in args.only

    # one tree per variant, one run folder per bench
    queue, kept = [], []
    for variant, benches, step, options in VARIANTS:
        runs = [b for b in benches if chosen(variant, b)]
        tree = prepare(variant, step, options, out / variant) if runs else None
        for bench in benches:
            folder = out / variant / bench
            entry = (variant, bench, step, options, folder)
            if bench in runs:
                folder.mkdir(parents=True, exist_ok=True)
                queue.append(entry + (tree,))
            else:
                kept.append(entry)

    status = {}
    running = []
    while queue or running:
        for job in [j for j in running if j[1].poll() is not None]:
            running.remove(job)
            status[job[0]] = f"exit {job[1].returncode}"
        heavy = sum(1 for j in running if j[0][1] in HEAVY)
        for entry in list(queue):
            if entry[1] in HEAVY and heavy >= HEAVY_AT_ONCE:
                continue
            queue.remove(entry)
            variant, bench, step, options, folder, tree = entry
            running.append(((variant, bench), launch(bench, tree, folder)))
            heavy += bench in HEAVY
        time.sleep(5)

    results = {}
    for variant, benches, step, options in VARIANTS:
        results[variant] = {}
        for bench in benches:
            folder = out / variant / bench
            results[variant][bench] = figures_of(f"{variant}/{bench}", bench, folder,
                                                 status.get((variant, bench), "not rerun"))
        print(f"{variant}: step cap x{step:g}, options {options}: "
              + "; ".join(f"{b} " + ", ".join(f"{k}={v:g}" for k, v in f.items())
                          for b, f in results[variant].items()), flush=True)

    misses = 0
    print()
    print(f"{'variant':<10} {'bench':<7} {'figure':<13} {'base':>10} {'variant':>10} {'change':>8}")
    for variant, figures in results.items():
        if variant == "base":
            continue
        for bench, values in figures.items():
            base = results["base"][bench]
            for name in COMPARED[bench] + EQUAL[bench]:
                if name not in values or name not in base:
                    sys.exit(f"{variant}: {bench} lacks {name}")
                change = values[name] - base[name]
                relative = abs(change) / abs(base[name]) if base[name] else abs(change)
                held = change == 0 if name in EQUAL[bench] else relative <= TOLERANCE
                misses += not held
                print(f"{variant:<10} {bench:<7} {name:<13} {base[name]:>10.4g} {values[name]:>10.4g} "
                      f"{100 * relative:>7.2f}% {'' if held else 'MISS'}")
    print()
    print(f"{misses} figures outside 5% or unequal")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
