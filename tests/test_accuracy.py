# ============================================================================
# test_accuracy.py : step scaling and figure reading of the accuracy record
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))
import accuracy  # noqa: E402


def test_step_scaling():
    assert accuracy.scaled("100", 0.5) == "50p"
    assert accuracy.scaled("100", 5.0) == "500p"
    assert accuracy.scaled("10", 0.5) == "5p"


def test_step_patterns_find_every_tran_line():
    plan = (accuracy.ROOT / "benches" / "plan.py").read_text()
    column = (accuracy.ROOT / "benches" / "column.sp").read_text()
    assert len(accuracy.PLAN_STEP.findall(plan)) == 2
    assert len(accuracy.DECK_STEP.findall(column)) == 1


def test_plan_caps_scale_both_ways():
    text = "STEP = 100e-12          # block\nFIXED_STEP = 1e-9       # macro\nSTEPS = 3\n"
    half, count = accuracy.scaled_plan(text, 0.5)
    assert count == 2
    assert half.splitlines()[:2] == ["STEP = 5e-11          # block", "FIXED_STEP = 5e-10       # macro"]
    assert "STEPS = 3" in half
    coarse, _ = accuracy.scaled_plan(text, 5.0)
    assert [line.split()[2] for line in coarse.splitlines()[:2]] == ["5e-10", "5e-09"]


def test_own_trtol_lines_are_found_in_both_decks():
    for name in ("march.sp", "fixed.sp"):
        deck = (accuracy.ROOT / "benches" / name).read_text()
        assert accuracy.DECK_TRTOL.findall(deck), name
    assert not accuracy.DECK_TRTOL.findall("option trtol=3 reltol=2e-3\n* option trtol=3\n")


def test_figures_are_read_from_the_bench_line(tmp_path):
    (tmp_path / "sim.log").write_text(
        "column tt: code=4, split_mv=657.35, ref_written=1\n"
        "march tt: code=5, access_ns=1.4\n")
    figures = accuracy.figures_of("base/column", "column", tmp_path, "exit 0")
    assert figures == {"code": 4.0, "split_mv": 657.35, "ref_written": 1.0}
    assert accuracy.figures_of("base/march", "march", tmp_path, "exit 0")["code"] == 5.0


@pytest.mark.parametrize("text", [
    "",
    "column tt: ngspice had not finished after 15 minutes\n",
    "colum tt: code=4\n",
])
def test_missing_or_garbled_log_fails(tmp_path, text):
    (tmp_path / "sim.log").write_text(text)
    with pytest.raises(SystemExit):
        accuracy.figures_of("base/column", "column", tmp_path, "exit 1")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        accuracy.figures_of("base/column", "column", tmp_path / "absent", "not rerun")
