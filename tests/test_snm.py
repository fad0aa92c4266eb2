# ============================================================================
# test_snm.py : tests of the butterfly largest-square script
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "snm.py"
CASES = ROOT / "tests" / "cases"


def run(folder, use_environment=False):
    environment = dict(os.environ)
    arguments = [sys.executable, str(SCRIPT)]
    if use_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        environment.pop("SIGNOFF_DIR", None)
        arguments.append(str(folder))
    return subprocess.run(arguments, capture_output=True, text=True, env=environment)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# Both cases are ideal inverters at 1.8 V, sampled every 5 mV, so each output
# falls from 1.8 V to 0 over one 5 mV step. The qb-of-q curve trips at q = t1
# and the q-of-qb curve at qb = t2. With vertical steps the lobes would be
# min(1.8 - t1, t2) for stored 1 and min(t1, 1.8 - t2) for stored 0, and
# the sloped steps add the fractions of a millivolt in the table.
#
#   case              t1    t2    lobe_high  lobe_low
#   snm_high_smaller  0.80  0.70  700.82     800.82
#   snm_low_smaller   1.00  1.15  795.98     645.98

@pytest.mark.parametrize("case, high, low", [
    ("snm_high_smaller", 700.82, 800.82),
    ("snm_low_smaller", 795.98, 645.98),
])
def test_known_square(case, high, low):
    result = run(CASES / case)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["lobe_high_mv"] == pytest.approx(high, abs=1.0)
    assert values["lobe_low_mv"] == pytest.approx(low, abs=1.0)
    assert values["read_snm_mv"] == pytest.approx(min(high, low), abs=1.0)


def test_run_folder_from_environment():
    result = run(CASES / "snm_low_smaller", use_environment=True)
    assert result.returncode == 0, result.stderr
    assert figures(result)["read_snm_mv"] == pytest.approx(645.98, abs=1.0)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    "snm_missing",
    "snm_garbled",
    "snm_truncated",
    "snm_swapped",
])
def test_bad_curves_fail(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("snm.py:")


def test_no_folder_fails(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""
