# ============================================================================
# test_flow_figures.py : slack and route figures of the flow
# ============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def logs(**corners):
    return {corner: CASES / f"flow_timing_{name}.log" for corner, name in corners.items()}


def test_known_answer():
    out = figures.figures(logs(slow="slow", fast="fast"), CASES / "flow_route.log")
    assert out["setup_slack_ns"] == pytest.approx(0.1511, abs=1e-6)
    assert out["hold_slack_ns"] == pytest.approx(-0.0187, abs=1e-6)
    assert out["violations"] == 0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(order):
    names = {"slow": "slow", "fast": "fast_worse"}
    out = figures.figures({corner: CASES / f"flow_timing_{names[corner]}.log" for corner in order},
                          CASES / "flow_route.log")
    assert out["setup_slack_ns"] == pytest.approx(-0.30, abs=1e-6)
    assert out["hold_slack_ns"] == pytest.approx(-0.25, abs=1e-6)


def test_last_route_count_is_taken():
    assert figures.route_violations((CASES / "flow_route_unfinished.log").read_text()) == 7


@pytest.mark.parametrize("name", ["unconstrained", "garbled", "no_hold"])
def test_bad_timing_log_fails(name):
    with pytest.raises(figures.Missing):
        figures.figures(logs(slow="slow", fast=name), CASES / "flow_route.log")


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(figures.Missing):
        figures.figures({"slow": tmp_path / "absent.log"}, CASES / "flow_route.log")


def test_garbled_route_log_fails():
    with pytest.raises(figures.Missing):
        figures.figures(logs(slow="slow"), CASES / "flow_route_garbled.log")


def test_route_log_without_count_fails():
    with pytest.raises(figures.Missing):
        figures.figures(logs(slow="slow"), CASES / "flow_timing_slow.log")


def test_command_line_exits_non_zero(capsys):
    status = figures.main(["--timing", f"slow={CASES / 'flow_timing_garbled.log'}",
                           "--route-log", str(CASES / "flow_route.log")])
    assert status == 1


def test_command_line_prints_figures(capsys):
    status = figures.main(["--timing", f"slow={CASES / 'flow_timing_slow.log'}",
                           f"fast={CASES / 'flow_timing_fast.log'}",
                           "--route-log", str(CASES / "flow_route.log")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.1511", "hold_slack_ns = -0.0187", "violations = 0"]
