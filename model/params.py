#!/usr/bin/env python3
# ============================================================================
# params.py : parameter names and files of the macro model
# ============================================================================
"""Names, units and files of the parameters that model/sram32x8_model.sv reads."""

import argparse
import math
import sys
from pathlib import Path

WORDS = 32
BITS = 8
CODES = 8

# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

# name, unit, meaning; {c} is a code, {b} a data bit, {w} a word address
SCALARS = [
    ("clock_q_ps",           "ps",    "clk pin at vdd/2 to the address register output at vdd/2"),
    ("decode_ps",            "ps",    "address register output to the replica word line at vdd/2"),
    ("lead_ps",              "ps",    "replica word line to data word line, both rising through vdd/2"),
    ("trip_ps_{c}",          "ps",    "replica word line at vdd/2 to the replica bitline at vdd - 0.6 V, code {c}"),
    ("sae_ps_{c}",           "ps",    "replica bitline trip to SAE at vdd/2, code {c}"),
    ("cut_ps_{c}",           "ps",    "replica bitline trip to the data word line falling through vdd/2, code {c}"),
    ("data_slope_mv_per_ps", "mV/ps", "growth of the data split at the amplifier inputs with the word line open"),
    ("data_lag_ps",          "ps",    "data word line at vdd/2 to the start of the straight-line data split, fitted to the column"),
    ("ref_slope_mv_per_ps",  "mV/ps", "growth of the reference split at the margin amplifier inputs"),
    ("ref_lag_ps",           "ps",    "data word line at vdd/2 to the start of the straight-line reference split, fitted to the column"),
    ("resolve_ps",           "ps",    "SAE at vdd/2 to a data amplifier output at vdd/2, at resolve_split_mv"),
    ("resolve_split_mv",     "mV",    "split at which resolve_ps holds"),
    ("resolve_tau_ps",       "ps",    "added data resolve time for each factor e less split"),
    ("margin_resolve_ps",    "ps",    "SAE at vdd/2 to margin_ok at vdd/2, at margin_overdrive_mv above the threshold"),
    ("margin_overdrive_mv",  "mV",    "reference split above the threshold at which margin_resolve_ps holds"),
    ("margin_tau_ps",        "ps",    "added margin resolve time for each factor e less overdrive"),
    ("out_rise_ps",          "ps",    "amplifier output at vdd/2 to a rising dout pin at vdd/2"),
    ("out_fall_ps",          "ps",    "amplifier output at vdd/2 to a falling dout pin at vdd/2"),
    ("margin_threshold_mv",  "mV",    "reference split that the margin amplifier needs to read the known 0 in the column"),
    ("offset_mv_{b}",        "mV",    "data amplifier {b} offset, sbl above sblb needed to read a 1"),
    ("cell_factor_{w}_{b}",  "1",     "read current of the cell of word {w}, bit {b}, against the nominal bitcell"),
    ("ref_cell_factor",      "1",     "read current of ref_cell against its nominal"),
]


def expand(pattern):
    if "{c}" in pattern:
        return [pattern.format(c=c) for c in range(CODES)]
    if "{w}" in pattern:
        return [pattern.format(w=w, b=b) for w in range(WORDS) for b in range(BITS)]
    if "{b}" in pattern:
        return [pattern.format(b=b) for b in range(BITS)]
    return [pattern]


def names():
    """Every parameter name, in file order."""
    out = []
    for pattern, _, _ in SCALARS:
        out += expand(pattern)
    return out


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

class ParamError(ValueError):
    pass


def write(path, values, header):
    """Write every name once, with the header lines as comments first."""
    missing = [name for name in names() if name not in values]
    unknown = [name for name in values if name not in set(names())]
    if missing or unknown:
        raise ParamError(f"missing {missing[:3]} unknown {unknown[:3]}")
    for name in names():
        if not math.isfinite(values[name]):
            raise ParamError(f"{name} is not finite: {values[name]}")
    lines = [f"# {line}" for line in header]
    width = max(len(name) for name in names())
    lines += [f"{name:<{width}}  {values[name]:.6g}" for name in names()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Read a parameter file as the model does: ParamError on anything it would stop on."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ParamError(f"line {number}: garbled: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ParamError(f"line {number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise ParamError(f"line {number}: not finite: {line!r}")
        if fields[0] in values:
            raise ParamError(f"line {number}: {fields[0]} given twice")
        values[fields[0]] = value
    known = set(names())
    for name in values:
        if name not in known:
            raise ParamError(f"unknown parameter {name}")
    for name in names():
        if name not in values:
            raise ParamError(f"parameter {name} missing")
    return values


# ----------------------------------------------------------------------------
# Nominal test case
# ----------------------------------------------------------------------------

# Plausible design values at tt for tests, taken from the read budget and the
# first replica map's 1, 2, 4, 8 and 16 cells; no simulation made them.
NOMINAL = {
    "clock_q_ps": 350.0, "decode_ps": 330.0, "lead_ps": 130.0,
    "data_slope_mv_per_ps": 4.5, "data_lag_ps": 10.0,
    "ref_slope_mv_per_ps": 3.6, "ref_lag_ps": 10.0,
    "resolve_ps": 100.0, "resolve_split_mv": 120.0, "resolve_tau_ps": 30.0,
    "margin_resolve_ps": 150.0, "margin_overdrive_mv": 50.0, "margin_tau_ps": 40.0,
    "out_rise_ps": 110.0, "out_fall_ps": 145.0,
    "margin_threshold_mv": 95.0, "ref_cell_factor": 1.0,
}
CELLS = [1, 1, 1, 1, 2, 4, 8, 16]


def nominal():
    values = dict(NOMINAL)
    for code, cells in enumerate(CELLS):
        values[f"trip_ps_{code}"] = 15.0 + 260.0 / cells
        values[f"sae_ps_{code}"] = 215.0
        values[f"cut_ps_{code}"] = 110.0
    for bit in range(BITS):
        values[f"offset_mv_{bit}"] = 0.0
    for word in range(WORDS):
        for bit in range(BITS):
            values[f"cell_factor_{word}_{bit}"] = 1.0
    return values


NOMINAL_HEADER = [
    "model_nominal.params : model parameters for tests, generated by model/params.py",
    "Test case: plausible design values at tt, not a measured figure.",
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", metavar="FILE", help="write the nominal test case")
    parser.add_argument("--check", metavar="FILE", help="read a parameter file and report")
    args = parser.parse_args(argv)
    if args.nominal:
        write(args.nominal, nominal(), NOMINAL_HEADER)
    if args.check:
        try:
            read(args.check)
        except (ParamError, OSError) as error:
            print(f"params: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
