# ============================================================================
# test_model.py : tests of the macro model and its parameter files
# ============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
for folder in (ROOT / "model", ROOT / "benches" / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import params  # noqa: E402
import plan as plans  # noqa: E402
import model_run as bench  # noqa: E402


# ----------------------------------------------------------------------------
# Parameter files read by Python
# ----------------------------------------------------------------------------

def nominal_lines():
    return NOMINAL.read_text().splitlines()


def written(tmp_path, lines):
    path = tmp_path / "case.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_nominal_case_is_current(tmp_path):
    fresh = tmp_path / "fresh.params"
    params.write(fresh, params.nominal(), params.NOMINAL_HEADER)
    assert fresh.read_text() == NOMINAL.read_text()
    assert len(params.read(NOMINAL)) == len(params.names()) == 17 + 24 + 8 + 256


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [l for l in lines if not l.startswith("decode_ps")], "missing"),
    (lambda lines: lines + ["bogus_ps 1"], "unknown"),
    (lambda lines: lines + ["decode_ps 1"], "twice"),
    (lambda lines: [l.replace("330", "330 ps") if l.startswith("decode_ps") else l for l in lines],
     "garbled"),
    (lambda lines: [l.replace("330", "33x") if l.startswith("decode_ps") else l for l in lines],
     "not a number"),
    (lambda lines: [l.replace("330", "nan") if l.startswith("decode_ps") else l for l in lines],
     "not finite"),
])
def test_bad_files_fail(tmp_path, edit, message):
    with pytest.raises(params.ParamError, match=message):
        params.read(written(tmp_path, edit(nominal_lines())))


def test_write_refuses_missing_names(tmp_path):
    values = params.nominal()
    del values["lead_ps"]
    with pytest.raises(params.ParamError):
        params.write(tmp_path / "x.params", values, [])


# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    folder = tmp_path_factory.mktemp("model")
    binary = bench.compile_model(folder)
    plan_path = folder / "model.plan"
    bench.write_plan(plan_path, plans.short_read())
    return binary, plan_path


def simulate(model, path):
    binary, plan_path = model
    return subprocess.run(["vvp", "-n", str(binary), f"+params={path}", f"+plan={plan_path}"],
                          capture_output=True, text=True, timeout=60)


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


def with_value(tmp_path, name, value):
    values = params.nominal()
    values[name] = value
    path = tmp_path / f"{name}.params"
    params.write(path, values, ["test case"])
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [l for l in lines if not l.startswith("cut_ps_5")], "cut_ps_5 missing"),
    (lambda lines: lines + ["bogus_ps 1"], "unknown parameter bogus_ps"),
    (lambda lines: lines + ["trip_ps_2 1 2"], "garbled"),
    (lambda lines: lines + ["trip_ps_9 1.5x"], "not a number"),
    (lambda lines: lines + ["lead_ps 3"], "given twice"),
])
def test_model_stops_on_bad_files(tmp_path, model, edit, message):
    result = simulate(model, written(tmp_path, edit(nominal_lines())))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_model_stops_without_plusarg(model):
    binary, plan_path = model
    result = subprocess.run(["vvp", "-n", str(binary), f"+plan={plan_path}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "+params" in result.stdout


def expected_access_ns(values, code, split_mv):
    """Stage sum of the model's equations; the short read's slowest pins are the falling ones."""
    resolve = values["resolve_ps"] + values["resolve_tau_ps"] * math.log(values["resolve_split_mv"] / split_mv)
    stages = (values["clock_q_ps"] + values["decode_ps"] + values[f"trip_ps_{code}"]
              + values[f"sae_ps_{code}"] + resolve + max(values["out_rise_ps"], values["out_fall_ps"]))
    return stages / 1000


def expected_split_mv(values, code):
    rise = values["lead_ps"] + values["data_lag_ps"]
    close = values[f"trip_ps_{code}"] + min(values[f"sae_ps_{code}"], values[f"cut_ps_{code}"])
    return values["data_slope_mv_per_ps"] * (close - rise)


def test_nominal_calibration_and_access(model):
    result = simulate(model, NOMINAL)
    assert result.returncode == 0, result.stdout
    found = figures(result)
    values = params.nominal()
    assert found["code"] == 4 and found["cal_cycles"] == 7 and found["words_ok"] == 4
    split = expected_split_mv(values, 4)
    assert found["split_mv"] == pytest.approx(split, abs=0.05)
    assert found["access_ns"] == pytest.approx(expected_access_ns(values, 4, split), abs=0.002)


def test_slower_stage_moves_access_by_its_own_delay(tmp_path, model):
    base = figures(simulate(model, NOMINAL))["access_ns"]
    slower = figures(simulate(model, with_value(tmp_path, "sae_ps_4", 215.0 + 100.0)))["access_ns"]
    assert slower - base == pytest.approx(0.100, abs=0.002)


@pytest.mark.parametrize("name, value, code", [
    ("margin_threshold_mv", 5000.0, 0),
    ("margin_threshold_mv", -5000.0, 6),
    ("margin_resolve_ps", 1.0e6, 0),
])
def test_search_ends(tmp_path, model, name, value, code):
    result = simulate(model, with_value(tmp_path, name, value))
    assert result.returncode == 0, result.stdout
    found = figures(result)
    assert found["code"] == code and found["cal_cycles"] == 7


def test_weak_cell_reads_wrong_below_offset(tmp_path, model):
    # word 30 bit 3 holds 1 (0xD8); a split below the offset reads it as 0
    values = params.nominal()
    values["cell_factor_30_3"] = 0.01
    values["offset_mv_3"] = 20.0
    path = tmp_path / "weak.params"
    params.write(path, values, ["test case"])
    result = simulate(model, path)
    assert "expected d8 got d0" in result.stdout
    assert figures(result)["words_ok"] == 3


def test_drift_file_replaces_parameters_after_calibration(tmp_path, model):
    binary, plan_path = model
    # a threshold that fails every trial, taken only after cal_done
    drift = with_value(tmp_path, "margin_threshold_mv", 5000.0)
    values = params.nominal()
    values["margin_threshold_mv"] = 5000.0
    values["sae_ps_4"] = 315.0
    both = tmp_path / "both.params"
    params.write(both, values, ["test case"])
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={NOMINAL}", f"+plan={plan_path}",
                             f"+drift_params={both}", "+drift_ns=100"],
                            capture_output=True, text=True, timeout=60)
    found = figures(result)
    base = figures(simulate(model, NOMINAL))
    assert found["code"] == 4
    assert found["access_ns"] - base["access_ns"] == pytest.approx(0.100, abs=0.002)
    missing_time = subprocess.run(["vvp", "-n", str(binary), f"+params={NOMINAL}",
                                   f"+plan={plan_path}", f"+drift_params={drift}"],
                                  capture_output=True, text=True, timeout=60)
    assert missing_time.returncode != 0 and "drift_ns" in missing_time.stdout
