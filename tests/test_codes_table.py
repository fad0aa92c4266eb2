# ============================================================================
# test_codes_table.py : crossing and ratio of a forced-code sweep
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))

import codes_table  # noqa: E402


def sweep(splits, passes, corner="tt"):
    return [f"codes {corner} code={code}.0: split_mv={split}, ref_split_mv={0.8 * split}, "
            f"margin_pass={passed}, bitline_swing_mv=400"
            for code, (split, passed) in enumerate(zip(splits, passes))]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_crossing_and_ratio():
    lines = sweep([800, 500, 300, 200, 100, 50, 20, 5], [1, 1, 1, 1, 0, 0, 0, 0])
    found = codes_table.crossing(codes_table.parse(lines)["tt"])
    assert (found["last_pass"], found["first_fail"]) == (3, 4)
    assert found["ratio"] == pytest.approx(2.0)
    assert found["code0_pass"] and found["code7_fail"] and not found["passes_above"]


def test_ratio_is_last_pass_over_first_fail_in_both_orders():
    steep = sweep([800, 500, 300, 250, 50, 40, 20, 5], [1, 1, 1, 1, 0, 0, 0, 0])
    shallow = sweep([800, 500, 300, 120, 100, 40, 20, 5], [1, 1, 1, 1, 0, 0, 0, 0])
    assert codes_table.crossing(codes_table.parse(steep)["tt"])["ratio"] == pytest.approx(5.0)
    assert codes_table.crossing(codes_table.parse(shallow)["tt"])["ratio"] == pytest.approx(1.2)


def test_failing_code_0_and_passing_code_7():
    never = codes_table.crossing(codes_table.parse(sweep([50] * 8, [0] * 8))["tt"])
    assert never["last_pass"] is None and not never["code0_pass"] and never["ratio"] is None
    always = codes_table.crossing(codes_table.parse(sweep([500] * 8, [1] * 8))["tt"])
    assert always["first_fail"] is None and not always["code7_fail"]


def test_pass_above_the_first_fail_is_reported():
    lines = sweep([800, 500, 300, 200, 100, 150, 20, 5], [1, 1, 1, 0, 0, 1, 0, 0])
    found = codes_table.crossing(codes_table.parse(lines)["tt"])
    assert found["first_fail"] == 3 and found["passes_above"] == [5]
    assert "missed" in codes_table.crossing_table({"tt": codes_table.parse(lines)["tt"]})[1]


def test_verdict_follows_the_limit():
    met = sweep([800, 500, 300, 240, 100, 50, 20, 5], [1, 1, 1, 1, 0, 0, 0, 0])
    missed = sweep([800, 500, 300, 260, 100, 50, 20, 5], [1, 1, 1, 1, 0, 0, 0, 0])
    assert codes_table.crossing_table(codes_table.parse(met))[1].endswith("met")
    assert codes_table.crossing_table(codes_table.parse(missed))[1].endswith("missed")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def run(text):
    return subprocess.run([sys.executable, ROOT / "records/codes_table.py"], input=text,
                          capture_output=True, text=True)


def test_whole_sweep_prints_the_crossing():
    lines = sweep([800, 500, 300, 200, 100, 50, 20, 5], [1, 1, 1, 1, 0, 0, 0, 0])
    result = run("\n".join(lines) + "\n")
    assert result.returncode == 0
    assert "tt               3          4       2.00   pass   fail     met" in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "\n".join(sweep([800] * 7, [1] * 7)) + "\n",
    "codes tt code=0.0: split_mv=abc, ref_split_mv=1, margin_pass=1\n",
    "codes tt code=0.0: ref_split_mv=1, margin_pass=1\n",
    "\n".join(sweep([800] * 8, [1] * 8) + sweep([800], [1])) + "\n",
])
def test_missing_garbled_or_repeated_input_fails(text):
    assert run(text).returncode != 0
