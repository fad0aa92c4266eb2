#!/usr/bin/env python3
# ============================================================================
# codes_table.py : split, step ratio and crossing per corner
# ============================================================================

import re
import sys

LINE = re.compile(r"^codes (\S+) code=(\d+)(?:\.0)?: (.*)$")
CODES = range(8)
RATIO_LIMIT = 2.5


def parse(lines):
    """{corner: {code: {name: float}}} from the codes lines of a run."""
    rows = {}
    for number, line in enumerate(lines, start=1):
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, code, rest = match.group(1), int(match.group(2)), match.group(3)
        try:
            fields = {name: float(value) for name, value in
                      (item.split("=") for item in rest.split(", "))}
        except ValueError:
            raise ValueError(f"line {number}: unreadable figures '{rest}'") from None
        for name in ("split_mv", "ref_split_mv", "margin_pass"):
            if name not in fields:
                raise ValueError(f"line {number}: no {name}")
        if code in rows.get(corner, {}):
            raise ValueError(f"line {number}: {corner} code {code} given twice")
        rows.setdefault(corner, {})[code] = fields
    return rows


def crossing(codes):
    """Last passing code, first failing code and their data split ratio.

    The first failing code is the lowest code that fails the margin read, so
    a pass above it is reported by passes_above rather than hidden.
    """
    passed = {code: codes[code]["margin_pass"] > 0.5 for code in CODES}
    failing = [code for code in CODES if not passed[code]]
    first_fail = failing[0] if failing else None
    last_pass = (first_fail - 1 if first_fail is not None else CODES[-1])
    if last_pass < 0:
        last_pass = None
    ratio = None
    if last_pass is not None and first_fail is not None:
        denominator = codes[first_fail]["split_mv"]
        ratio = codes[last_pass]["split_mv"] / denominator if denominator > 0 else float("inf")
    passes_above = [code for code in CODES if first_fail is not None and code > first_fail
                    and passed[code]]
    return {"last_pass": last_pass, "first_fail": first_fail, "ratio": ratio,
            "code0_pass": passed[0], "code7_fail": not passed[7], "passes_above": passes_above}


def code_table(rows):
    lines = [f"{'corner':8s} {'code':>4s} {'data mV':>8s} {'ref mV':>8s} {'data ratio':>10s} "
             f"{'ref ratio':>9s} {'margin':>6s} {'swing mV':>8s}"]
    for corner, codes in rows.items():
        for code in CODES:
            fields = codes[code]
            data, ref = fields["split_mv"], fields["ref_split_mv"]
            ratios = ["", ""]
            if code + 1 in codes:
                following = codes[code + 1]
                for index, name in enumerate(("split_mv", "ref_split_mv")):
                    value = following[name]
                    ratios[index] = f"{(data, ref)[index] / value:.2f}" if abs(value) > 1.0 else "-"
            verdict = "pass" if fields["margin_pass"] > 0.5 else "fail"
            lines.append(f"{corner:8s} {code:4d} {data:8.1f} {ref:8.1f} {ratios[0]:>10s} "
                         f"{ratios[1]:>9s} {verdict:>6s} {fields.get('bitline_swing_mv', float('nan')):8.1f}")
    return lines


def crossing_table(rows):
    lines = [f"{'corner':8s} {'last pass':>9s} {'first fail':>10s} {'data ratio':>10s} "
             f"{'code 0':>6s} {'code 7':>6s} {'verdict':>7s}"]
    for corner, codes in rows.items():
        found = crossing(codes)
        ratio = found["ratio"]
        good = (ratio is not None and ratio <= RATIO_LIMIT and found["code0_pass"]
                and found["code7_fail"] and not found["passes_above"])
        shown = lambda code: "-" if code is None else str(code)
        lines.append(f"{corner:8s} {shown(found['last_pass']):>9s} {shown(found['first_fail']):>10s} "
                     f"{'-' if ratio is None else f'{ratio:.2f}':>10s} "
                     f"{'pass' if found['code0_pass'] else 'fail':>6s} "
                     f"{'fail' if found['code7_fail'] else 'pass':>6s} "
                     f"{'met' if good else 'missed':>7s}")
    return lines


def main():
    text = sys.stdin.read()
    sys.stdout.write(text)
    try:
        rows = parse(text.splitlines())
    except ValueError as error:
        print(f"codes_table: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("codes_table: no codes lines in the run's output", file=sys.stderr)
        return 1
    missing = [f"{corner} code {code}" for corner, codes in rows.items()
               for code in CODES if code not in codes]
    if missing:
        print(f"codes_table: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1

    print()
    print("\n".join(code_table(rows)))
    print()
    print(f"Crossing per corner, with the data split ratio between the last passing and the "
          f"first failing code (at most {RATIO_LIMIT}):")
    print()
    print("\n".join(crossing_table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
