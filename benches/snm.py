#!/usr/bin/env python3
# ============================================================================
# snm.py : butterfly largest square from the snm bench
# ============================================================================

import bisect
import math
import os
import sys

CURVE_QB_OF_Q = "snm_qb_of_q.txt"
CURVE_Q_OF_QB = "snm_q_of_qb.txt"
GRID_POINTS   = 4001
MIN_ROWS      = 20
SWEEP_START_V = 0.01
SWEEP_END_V   = 0.01


class CurveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Curve files
# ----------------------------------------------------------------------------

def read_curve(path, swept):
    """Return (q, qb) points of a wrdata file whose swept node is q or qb."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}")

    if not lines:
        raise CurveError(f"{path} is empty")
    header = lines[0]
    if "v(q)" not in header or "v(qb)" not in header:
        raise CurveError(f"{path} has no v(q) and v(qb) columns")
    column_q = header.index("v(q)")
    column_qb = header.index("v(qb)")

    points = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError(f"{path} line {number} has {len(fields)} columns")
        try:
            q, qb = float(fields[column_q]), float(fields[column_qb])
        except ValueError:
            raise CurveError(f"{path} line {number} is not numeric")
        if not (math.isfinite(q) and math.isfinite(qb)):
            raise CurveError(f"{path} line {number} is not finite")
        points.append((q, qb))
    if len(points) < MIN_ROWS:
        raise CurveError(f"{path} has {len(points)} rows, fewer than {MIN_ROWS}")

    # The forced node must rise through the sweep, which also catches swapped files.
    forced = [point[0] if swept == "q" else point[1] for point in points]
    if any(later <= earlier for earlier, later in zip(forced, forced[1:])):
        raise CurveError(f"{path} does not sweep v({swept}) upwards")
    if forced[0] > SWEEP_START_V:
        raise CurveError(f"{path} sweep starts at {forced[0]:.3f} V, not at 0")
    return points


# ----------------------------------------------------------------------------
# Largest square
# ----------------------------------------------------------------------------

def rotate(points):
    """Points turned by 45 degrees as (u, v), sorted by u."""
    root = math.sqrt(2.0)
    return sorted(((q - qb) / root, (q + qb) / root) for q, qb in points)


def interpolate(curve, u):
    index = bisect.bisect_left(curve, (u, -math.inf))
    if index == 0:
        return curve[0][1]
    if index == len(curve):
        return curve[-1][1]
    (u0, v0), (u1, v1) = curve[index - 1], curve[index]
    if u1 == u0:
        return v1
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(qb_of_q, q_of_qb):
    """Largest square sides (lobe_high, lobe_low) in volts.

    In the (q, qb) plane the square's diagonal runs at 45 degrees, so after
    rotation its length is the vertical gap between the two curves and the
    side is that gap over root 2. The qb-of-q curve lies above in the lobe of
    the stored 0 (q low) and below in the lobe of the stored 1 (q high).
    """
    forward = rotate(qb_of_q)
    backward = rotate(q_of_qb)
    start = max(forward[0][0], backward[0][0])
    stop = min(forward[-1][0], backward[-1][0])
    if stop <= start:
        raise CurveError("the two curves do not overlap")

    widest_low = widest_high = 0.0
    for step in range(GRID_POINTS):
        u = start + (stop - start) * step / (GRID_POINTS - 1)
        gap = interpolate(forward, u) - interpolate(backward, u)
        widest_low = max(widest_low, gap)
        widest_high = max(widest_high, -gap)
    root = math.sqrt(2.0)
    return widest_high / root, widest_low / root


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        qb_of_q = read_curve(os.path.join(folder, CURVE_QB_OF_Q), "q")
        q_of_qb = read_curve(os.path.join(folder, CURVE_Q_OF_QB), "qb")
        # Both sweeps run to the supply, so unequal ends mean a cut-off file.
        if abs(qb_of_q[-1][0] - q_of_qb[-1][1]) > SWEEP_END_V:
            raise CurveError("the two sweeps end at different voltages")
        lobe_high, lobe_low = lobes(qb_of_q, q_of_qb)
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"lobe_high_mv = {lobe_high * 1e3:.2f}")
    print(f"lobe_low_mv = {lobe_low * 1e3:.2f}")
    print(f"read_snm_mv = {min(lobe_high, lobe_low) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
