#!/usr/bin/env python3
# ============================================================================
# plots.py : datasheet figures from the committed records
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import plan as plans  # noqa: E402
import snm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
CODES = range(8)
CURVES = ("qb_of_q", "q_of_qb")
SWEEP_VDD = (1.62, 1.80, 1.98)
SWEEP_TEMP = (-40.0, 27.0, 125.0)
PLOTTER = "doc/plots.py"


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def fields_of(text, where):
    """name=value pairs of one printed result line, as floats."""
    out = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            raise RecordError(f"{where}: '{item}' is not name=value")
        try:
            out[name.strip()] = float(value)
        except ValueError:
            raise RecordError(f"{where}: {name.strip()} = '{value}' is not a number") from None
    return out


CODE_LINE = re.compile(r"^codes (\S+) code=(\d+)(?:\.0)?: (.*)$")


def read_codes(text):
    """{corner: {code: (data split mV, reference split mV, margin passed)}} from a codes run."""
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = CODE_LINE.match(line.strip())
        if not match:
            continue
        corner, code = match.group(1), int(match.group(2))
        values = fields_of(match.group(3), f"line {number}")
        for name in ("split_mv", "ref_split_mv", "margin_pass"):
            if name not in values:
                raise RecordError(f"line {number}: no {name}")
        if code in rows.get(corner, {}):
            raise RecordError(f"line {number}: {corner} code {code} given twice")
        rows.setdefault(corner, {})[code] = (values["split_mv"], values["ref_split_mv"],
                                             values["margin_pass"] > 0.5)
    for corner in CORNERS:
        missing = [code for code in CODES if code not in rows.get(corner, {})]
        if missing:
            raise RecordError(f"no split for {corner} at codes {missing}")
    return rows


SWEEP_LINE = re.compile(r"^short_read (\S+) (temp=\S+ vdd=\S+|vdd=\S+ temp=\S+): (.*)$")


def read_sweep(text):
    """{(vdd, temp): figures} from an access sweep, which must hold every point of the grid."""
    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("short_read "):
            continue
        match = SWEEP_LINE.match(line)
        if not match:
            raise RecordError(f"line {number}: unreadable result '{line}'")
        where = fields_of(match.group(2).replace(" ", ", "), f"line {number}")
        values = fields_of(match.group(3), f"line {number}")
        for name in ("access_ns", "code", "words_ok"):
            if name not in values:
                raise RecordError(f"line {number}: no {name}")
        key = (round(where["vdd"], 3), round(where["temp"], 1))
        if key in points:
            raise RecordError(f"line {number}: vdd {key[0]} V, {key[1]} C given twice")
        points[key] = values
    missing = [(vdd, temp) for vdd in SWEEP_VDD for temp in SWEEP_TEMP if (vdd, temp) not in points]
    if missing:
        raise RecordError(f"no access time at {', '.join(f'{v} V {t:g} C' for v, t in missing)}")
    return points


CURVE_HEADER = ["corner", "curve", "q_v", "qb_v"]


def read_curves(text, corners=CORNERS):
    """{corner: {curve: [(q, qb)]}} from the butterfly record; every corner needs both curves."""
    curves, header = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or line.startswith("#"):
            continue
        if header is None:
            if fields != CURVE_HEADER:
                raise RecordError(f"line {number}: header is not {' '.join(CURVE_HEADER)}")
            header = fields
            continue
        if len(fields) != 4 or fields[1] not in CURVES:
            raise RecordError(f"line {number}: not a curve point")
        try:
            point = (float(fields[2]), float(fields[3]))
        except ValueError:
            raise RecordError(f"line {number}: not numeric") from None
        if not all(math.isfinite(value) for value in point):
            raise RecordError(f"line {number}: not finite")
        curves.setdefault(fields[0], {}).setdefault(fields[1], []).append(point)
    for corner in corners:
        for curve in CURVES:
            if len(curves.get(corner, {}).get(curve, [])) < snm.MIN_ROWS:
                raise RecordError(f"no {curve} curve for {corner}")
    return curves


def largest_squares(qb_of_q, q_of_qb, steps=snm.GRID_POINTS):
    """Lower-left corner and side (q, qb, side) of the largest square in each lobe, (high, low).

    The search is the one of the snm bench: the square's diagonal is the
    widest vertical gap between the two curves turned by 45 degrees.
    """
    forward, backward = snm.rotate(qb_of_q), snm.rotate(q_of_qb)
    start = max(forward[0][0], backward[0][0])
    stop = min(forward[-1][0], backward[-1][0])
    if stop <= start:
        raise RecordError("the two curves do not overlap")
    best = {"high": (0.0, start), "low": (0.0, start)}
    for step in range(steps):
        u = start + (stop - start) * step / (steps - 1)
        gap = snm.interpolate(forward, u) - snm.interpolate(backward, u)
        lobe = "low" if gap > 0 else "high"
        if abs(gap) > best[lobe][0]:
            best[lobe] = (abs(gap), u)
    root = math.sqrt(2.0)
    squares = []
    for lobe in ("high", "low"):
        gap, u = best[lobe]
        if gap == 0.0:
            raise RecordError(f"the butterfly has no {lobe} lobe")
        bottom = min(snm.interpolate(forward, u), snm.interpolate(backward, u))
        squares.append(((u + bottom) / root, (bottom - u) / root, gap / root))
    return tuple(squares)


def limit(row, bound):
    """A bound of one row of the specification's limits."""
    limits = tomllib.loads((ROOT / "signoff" / "sram32x8.limits.toml").read_text())
    for spec in limits.get("spec", []):
        if spec["name"] == row and bound in spec:
            return float(spec[bound])
    raise RecordError(f"the limits have no {bound} for {row}")


def drawn_cells(config):
    """Cells that a configuration simulates from their extracted layout, through its includes."""
    data = tomllib.loads((ROOT / config).read_text())
    cells = [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    if "include" in data:
        cells += [name for name in drawn_cells(data["include"]) if name not in cells]
    return cells


def committed(path):
    """Short hash and date of the last commit of a record."""
    result = subprocess.run(["git", "log", "-1", "--format=%h %cd", "--date=format:%Y-%m-%d",
                             "--", str(path)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RecordError(f"{path} is not committed")
    return result.stdout.strip()


def run_line(text):
    """The record's own line naming its run, if it has one."""
    for line in text.splitlines():
        if line.startswith("# run "):
            return line[2:].strip()
    return None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def footer(figure, source, command, record, text):
    run = run_line(text) or f"record committed in {committed(record)}"
    figure.text(0.01, 0.01, f"{source}\n{command}, {record} ({run}); drawn by {PLOTTER}",
                fontsize=7, color="0.3", va="bottom")


def save(figure, out, record):
    figure.savefig(out, dpi=100, metadata={"Software": PLOTTER, "Source": record})


def source_of(config):
    cells = drawn_cells(config)
    if not cells:
        return "Schematic"
    return f"Extracted cells ({', '.join(cells)}, C only), other blocks schematic"


def plot_codes(plt, record, out):
    text = (ROOT / record).read_text()
    rows = read_codes(text)
    minimum = limit("bitline_split", "min")
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.2), sharey=True)
    for column, (axis, title) in enumerate(zip(axes, ("data amplifier", "margin amplifier (reference)"))):
        for corner in CORNERS:
            split = [rows[corner][code][column] for code in CODES]
            line, = axis.plot(list(CODES), split, marker="", label=corner)
            passed = [code for code in CODES if rows[corner][code][2]]
            failed = [code for code in CODES if not rows[corner][code][2]]
            axis.plot(passed, [split[code] for code in passed], "o", color=line.get_color(), ms=4)
            axis.plot(failed, [split[code] for code in failed], "o", mfc="white",
                      color=line.get_color(), ms=4)
        axis.set_title(f"Split at SAE, {title}", fontsize=10)
        axis.set_xlabel("replica code")
        axis.set_xticks(list(CODES))
        axis.grid(alpha=0.3)
    axes[0].axhline(minimum, color="0.2", ls="--", lw=0.8)
    axes[0].annotate(f"bitline_split limit {minimum:g} mV", (0.1, minimum), xytext=(0, 4),
                     textcoords="offset points", fontsize=7)
    axes[0].set_ylabel("split (mV)")
    axes[1].plot([], [], "o", color="0.4", ms=4, label="margin read passes")
    axes[1].plot([], [], "o", mfc="white", color="0.4", ms=4, label="margin read fails")
    axes[1].legend(fontsize=7)
    footer(figure, source_of("records/column_codes.toml") + ", nominal devices, forced codes",
           "make column-codes", record, text)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, out, record)
    plt.close(figure)


def plot_sweep(plt, record, out):
    text = (ROOT / record).read_text()
    points = read_sweep(text)
    maximum = limit("access_time", "max")
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for temp in SWEEP_TEMP:
        access = [points[(vdd, temp)]["access_ns"] for vdd in SWEEP_VDD]
        axis.plot(SWEEP_VDD, access, marker="o", ms=4, label=f"{temp:g} C")
    codes = sorted({int(values["code"]) for values in points.values()})
    words = sorted({int(values["words_ok"]) for values in points.values()})
    worst = max(values["access_ns"] for values in points.values())
    axis.set_xlabel("vdd (V)")
    axis.set_ylabel("clock rise to valid dout (ns)")
    axis.set_title("Access time, short read at the tt process", fontsize=10)
    axis.text(0.98, 0.97, f"calibrated code {', '.join(map(str, codes))}\n"
              f"words read back {', '.join(map(str, words))} of {len(plans.SLOW)}\n"
              f"access_time limit {maximum:g} ns", transform=axis.transAxes,
              ha="right", va="top", fontsize=8)
    axis.set_xticks(SWEEP_VDD)
    axis.set_ylim(0, worst * 1.3)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    footer(figure, source_of("signoff/sram32x8.toml"), "make access-sweep", record, text)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    save(figure, out, record)
    plt.close(figure)


def plot_butterflies(plt, record, out):
    text = (ROOT / record).read_text()
    curves = read_curves(text)
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.2))
    for axis, corner in zip(axes, CORNERS):
        qb_of_q, q_of_qb = curves[corner]["qb_of_q"], curves[corner]["q_of_qb"]
        axis.plot(*zip(*qb_of_q), color="tab:blue", lw=1, label="qb, q forced")
        axis.plot(*zip(*q_of_qb), color="tab:orange", lw=1, label="q, qb forced")
        sides = []
        for q, qb, side in largest_squares(qb_of_q, q_of_qb):
            axis.add_patch(plt.Rectangle((q, qb), side, side, fill=False, color="0.2", lw=0.8))
            sides.append(side)
        top = max(point[0] for point in qb_of_q)
        axis.set_xlim(0, top)
        axis.set_ylim(0, top)
        axis.set_aspect("equal")
        axis.set_title(f"{corner}: SNM {min(sides) * 1e3:.0f} mV", fontsize=9)
        axis.set_xlabel("q (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("qb (V)", fontsize=8)
    axes[-1].legend(fontsize=6, loc="upper right")
    footer(figure, "Schematic bitcell, nominal devices, read condition (both bitlines and the "
           "word line at vdd)", "make snm-curves", record, text)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    save(figure, out, record)
    plt.close(figure)


FIGURES = {
    "split_by_code": (plot_codes, "records/column_codes.txt"),
    "access_sweep": (plot_sweep, "records/access_sweep.txt"),
    "snm_butterfly": (plot_butterflies, "build/records/snm_curves.txt"),
}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("figures", nargs="*", default=list(FIGURES))
    parser.add_argument("--images", default="doc/images")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    images = ROOT / args.images
    images.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in args.figures:
        if name not in FIGURES:
            print(f"plots.py: no figure {name}", file=sys.stderr)
            failed += 1
            continue
        draw, record = FIGURES[name]
        out = images / f"{name}.png"
        try:
            draw(plt, record, out)
        except (OSError, RecordError, snm.CurveError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{out.relative_to(ROOT)}: {out.stat().st_size // 1024} kB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
