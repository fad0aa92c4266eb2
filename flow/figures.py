#!/usr/bin/env python3
# ============================================================================
# figures.py : slack and route figures of the flow run
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
COMPLETE = re.compile(r"^constraints_complete = (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)


class Missing(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Missing(f"cannot read {path}: {error.strerror}") from error


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise Missing(f"{what} is not a number: {text!r}") from None


def corner_slack(text, corner):
    """Setup and hold slack (ns) of one corner's timing log."""
    complete = COMPLETE.findall(text)
    if len(complete) != 1:
        raise Missing(f"{corner}: no single constraint check in the timing log")
    if complete[0] != "1":
        raise Missing(f"{corner}: the constraint check found unclocked or unconstrained paths")
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise Missing(f"{corner}: worst {kind} slack is reported twice")
        found[kind] = number(value, f"{corner} worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in found:
            raise Missing(f"{corner}: no worst {kind} slack in the timing log")
    return found["max"], found["min"]


def route_violations(text):
    """Detailed-route DRC violations after the router's last pass."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise Missing("no violation count in the detailed-route log")
    last = counts[-1]
    if not last.isdigit():
        raise Missing(f"violation count is not a count: {last!r}")
    return int(last)


def figures(timing_logs, route_log):
    """Worst setup and hold slack over the corners, and the route violations."""
    if not timing_logs:
        raise Missing("no timing log given")
    slacks = [corner_slack(read(path), corner) for corner, path in timing_logs.items()]
    return {
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
        "violations": route_violations(read(route_log)),
    }


def corner_path(text):
    corner, sep, path = text.partition("=")
    if not sep or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", type=corner_path, required=True)
    parser.add_argument("--route-log", required=True)
    args = parser.parse_args(argv)
    try:
        out = figures(dict(args.timing), args.route_log)
    except Missing as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
