# ============================================================================
# test_logic_run.py : figures of the logic bench and reset test
# ============================================================================

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "logic"))
import logic_run as run  # noqa: E402

CASES = ROOT / "tests" / "cases"


def output(name):
    return (CASES / f"logic_output_{name}.txt").read_text()


def test_failed_case_known_answer():
    count, lines = run.result(output("failed"), "failures", "normal")
    assert count == 2
    assert lines == ["FAIL normal: first calibration: code 6, expected 4 (117.000 ns)",
                     "FAIL normal: word 3 read 5e, expected 5f (414.000 ns)"]


def test_passed_case():
    assert run.result(output("passed"), "failures", "random") == (0, [])
    assert run.figure(output("passed"), "checked_reads", "random") == 2015


def test_reset_test_known_answer():
    count, lines = run.result(output("reset"), "unknown_outputs", "reset_test")
    assert count == 2
    assert len(lines) == 2


@pytest.mark.parametrize("name", ["unfinished", "garbled", "twice", "unexplained"])
def test_bad_output_fails(name):
    with pytest.raises(run.BenchError):
        run.result(output(name), "failures", "normal")


def test_other_case_name_is_not_finished():
    with pytest.raises(run.BenchError):
        run.result(output("passed"), "failures", "normal")


def test_missing_figure_fails():
    with pytest.raises(run.BenchError):
        run.figure(output("passed"), "unknown_outputs", "random")


def test_hung_simulation_fails(monkeypatch):
    monkeypatch.setattr(run, "TIMEOUT", 0.5)
    with pytest.raises(run.BenchError, match="no end"):
        run.run(["sleep", "5"], "normal")


def test_simulator_exit_status_fails():
    with pytest.raises(run.BenchError, match="exited"):
        run.run(["false"], "normal")


def fake_runs(monkeypatch, outputs):
    """Serve canned simulation outputs in place of iverilog and vvp."""
    def fake(command, source):
        if command[0] == "iverilog":
            return ""
        if source == "reset_test":
            return output("reset")
        return outputs(source)
    monkeypatch.setattr(run, "run", fake)


def test_failures_add_up_over_cases(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_runs(monkeypatch, lambda source: output("failed").replace("finished normal", f"finished {source}"))
    assert run.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert f"failures = {2 * len(run.LOGIC_CASES)}" in printed
    assert "unknown_outputs = 2" in printed


def test_unfinished_case_exits_non_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_runs(monkeypatch, lambda source: output("unfinished"))
    assert run.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_simulator_error_exits_non_zero(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def broken(command, source):
        raise run.BenchError(f"{source}: iverilog exited with 1")
    monkeypatch.setattr(run, "run", broken)
    assert run.main() == 1


def test_every_case_has_its_parameter_file():
    for _, case, *_ in run.LOGIC_CASES:
        assert (CASES / f"{case}.params").is_file()
