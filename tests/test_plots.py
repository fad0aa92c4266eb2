# ============================================================================
# test_plots.py : record readers of the datasheet figures
# ============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLOT_CASES = CASES / "plots"
COLLECTOR = ROOT / "records" / "snm_curves.py"

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def text(name):
    return (PLOT_CASES / name).read_text()


# ----------------------------------------------------------------------------
# Code sweep
# ----------------------------------------------------------------------------

def test_codes_known_values():
    rows = plots.read_codes(text("codes_ok.txt"))
    assert sorted(rows) == sorted(plots.CORNERS)
    assert rows["tt"][0] == (100.0, 50.0, True)
    assert rows["fs_cold"][7] == (570.0, 285.0, False)
    assert rows["ss_cold"][5][2] and not rows["ss_cold"][6][2]


@pytest.mark.parametrize("case", ["codes_missing.txt", "codes_garbled.txt", "codes_twice.txt"])
def test_codes_bad_record_fails(case):
    with pytest.raises(plots.RecordError):
        plots.read_codes(text(case))


def test_codes_empty_record_fails():
    with pytest.raises(plots.RecordError):
        plots.read_codes("")


# ----------------------------------------------------------------------------
# Access sweep
# ----------------------------------------------------------------------------

def test_sweep_known_values():
    points = plots.read_sweep(text("sweep_ok.txt"))
    assert len(points) == 9
    assert points[(1.62, -40.0)]["access_ns"] == pytest.approx(1.00)
    assert points[(1.98, 27.0)]["access_ns"] == pytest.approx(1.21)
    assert points[(1.80, 125.0)]["access_ns"] == pytest.approx(1.12)
    assert points[(1.80, 125.0)]["code"] == 5


def test_sweep_reads_either_order_of_the_sweep_names():
    swapped = text("sweep_ok.txt").replace("vdd=1.62 temp=-40.0", "temp=-40.0 vdd=1.62")
    assert plots.read_sweep(swapped)[(1.62, -40.0)]["access_ns"] == pytest.approx(1.00)


@pytest.mark.parametrize("case", ["sweep_missing.txt", "sweep_failed.txt", "sweep_other_grid.txt"])
def test_sweep_bad_record_fails(case):
    with pytest.raises(plots.RecordError):
        plots.read_sweep(text(case))


def test_sweep_twice_fails():
    record = text("sweep_ok.txt")
    line = next(line for line in record.splitlines() if line.startswith("short_read"))
    with pytest.raises(plots.RecordError):
        plots.read_sweep(record + line + "\n")


# ----------------------------------------------------------------------------
# Butterfly record and largest squares
# ----------------------------------------------------------------------------

# The snm cases are ideal inverters at 1.8 V. The qb-of-q curve trips at q = t1
# and the q-of-qb curve at qb = t2, so the stored-1 lobe is the box
# q in [t1, 1.8], qb in [0, t2] and the stored-0 lobe q in [0, t1],
# qb in [t2, 1.8]. Sides are those of the snm bench's tests.
LOBES = {
    "snm_high_smaller": {"t1": 0.80, "t2": 0.70, "high": 0.70082, "low": 0.80082},
    "snm_low_smaller": {"t1": 1.00, "t2": 1.15, "high": 0.79598, "low": 0.64598},
}
CORNER_CASES = {"tt": "snm_high_smaller", "ss_cold": "snm_low_smaller", "ff_hot": "snm_high_smaller",
                "sf_hot": "snm_low_smaller", "fs_cold": "snm_high_smaller"}


def collect(tmp_path, cases):
    runs = tmp_path / "runs"
    for corner, case in cases.items():
        shutil.copytree(CASES / case, runs / corner)
    out = tmp_path / "snm_curves.txt"
    result = subprocess.run([sys.executable, str(COLLECTOR), str(runs), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, out


def test_collected_curves_give_known_squares_in_their_lobes(tmp_path):
    result, out = collect(tmp_path, CORNER_CASES)
    assert result.returncode == 0, result.stderr
    record = out.read_text()
    assert record.startswith("# snm_curves.txt")
    curves = plots.read_curves(record)
    tolerance = 0.006
    for corner, case in CORNER_CASES.items():
        known = LOBES[case]
        high, low = plots.largest_squares(curves[corner]["qb_of_q"], curves[corner]["q_of_qb"])
        assert high[2] == pytest.approx(known["high"], abs=1e-3)
        assert low[2] == pytest.approx(known["low"], abs=1e-3)
        q, qb, side = high
        assert q >= known["t1"] - tolerance and q + side <= 1.8 + tolerance
        assert qb >= -tolerance and qb + side <= known["t2"] + tolerance
        q, qb, side = low
        assert q >= -tolerance and q + side <= known["t1"] + tolerance
        assert qb >= known["t2"] - tolerance and qb + side <= 1.8 + tolerance


@pytest.mark.parametrize("bad", ["snm_missing", "snm_garbled", "snm_swapped"])
def test_collector_fails_on_a_bad_corner(tmp_path, bad):
    result, out = collect(tmp_path, dict(CORNER_CASES, sf_hot=bad))
    assert result.returncode != 0
    assert not out.exists()


def test_collector_fails_on_a_missing_corner(tmp_path):
    cases = dict(CORNER_CASES)
    del cases["fs_cold"]
    result, out = collect(tmp_path, cases)
    assert result.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("case", ["curves_garbled.txt", "curves_no_header.txt", "curves_short.txt"])
def test_curves_bad_record_fails(case):
    with pytest.raises(plots.RecordError):
        plots.read_curves(text(case))


def test_straight_curves_have_no_square():
    curves = plots.read_curves(text("curves_short.txt"), corners=["tt"])
    with pytest.raises(plots.RecordError):
        plots.largest_squares(curves["tt"]["qb_of_q"], curves["tt"]["q_of_qb"])


# ----------------------------------------------------------------------------
# Limits and sources
# ----------------------------------------------------------------------------

def test_limits_and_drawn_cells_come_from_the_configuration():
    assert plots.limit("access_time", "max") == 5.0
    assert plots.limit("bitline_split", "min") == 120.0
    with pytest.raises(plots.RecordError):
        plots.limit("access_time", "min")
    with pytest.raises(plots.RecordError):
        plots.limit("no_such_row", "max")
    assert sorted(plots.drawn_cells("signoff/sram32x8.toml")) == \
        ["precharge", "replica_column", "sae_gen", "sense_amp"]
    assert plots.drawn_cells("signoff/sram32x8.limits.toml") == []
    assert plots.source_of("signoff/sram32x8.limits.toml") == "Schematic"


def test_run_line_is_read_from_the_record():
    assert plots.run_line(text("sweep_ok.txt")) == "run 2026-01-01 00:00 UTC on commit 0000000"
    assert plots.run_line(text("codes_ok.txt")) is None
