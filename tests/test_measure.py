# ============================================================================
# test_measure.py : raw reader and macro bench figures
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import plan as plans
import rawfile
import rawwriter

VDD = 1.8
CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def step(time, at, rising=True, ramp=50e-12):
    """A rail-to-rail ramp centred on `at`."""
    wave = np.clip((time - at) / ramp + 0.5, 0, 1)
    return VDD * (wave if rising else 1 - wave)


# ----------------------------------------------------------------------------
# Raw reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 10e-9, 101)
    rawwriter.write(tmp_path / "a.raw", {"time": time, "v(clk)": np.sin(time * 1e9)}, binary)
    table = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(table["v(clk)"], np.sin(time * 1e9))
    assert np.allclose(rawfile.vector(table, "clk"), table["v(clk)"])


def test_raw_missing_and_garbled(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")
    with pytest.raises(rawfile.RawError):
        rawfile.read(CASES / "garbled.raw")
    time = np.linspace(0, 1e-9, 11)
    rawwriter.write(tmp_path / "short.raw", {"time": time, "v(a)": time})
    blob = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-40])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "short.raw")


def test_crossings_direction_and_place():
    time = np.linspace(0, 10e-9, 10001)
    wave = step(time, 2e-9) - step(time, 6e-9) + VDD * 0
    assert rawfile.crossings(time, wave, VDD / 2, True) == pytest.approx([2e-9], abs=1e-12)
    assert rawfile.crossings(time, wave, VDD / 2, False) == pytest.approx([6e-9], abs=1e-12)


def test_integral_of_constant():
    time = np.linspace(0, 10e-9, 11)
    assert rawfile.integral(time, np.full(11, 2.0), 2.5e-9, 7.5e-9) == pytest.approx(10e-9)


# ----------------------------------------------------------------------------
# Words, access, write, energy
# ----------------------------------------------------------------------------

def test_words_ok_counts_addresses_with_every_read_right():
    results = [(0, 0, 0x35, 0x35, "c"), (0, 1, 0xFF, 0xFF, "c"), (0, 0, 0x00, 0x01, "u")]
    assert measure.words_ok(results, words=2) == 1
    assert measure.words_ok(list(reversed(results)), words=2) == 1
    assert measure.words_ok([(0, 0, None, 0x00, "c")], words=1) == 0


@pytest.mark.parametrize("delays", [(1.2e-9, 2.5e-9), (2.5e-9, 1.2e-9)])
def test_access_time_takes_the_worst_read(delays):
    period = plans.PERIOD
    time = np.linspace(0, 3 * period, 30001)
    edges = [1e-9, 1e-9 + period]
    dout = step(time, edges[0] + delays[0]) - step(time, edges[1] + delays[1])
    table = {"time": time, "v(q0)": dout}
    results = [(edges[0], 0, 1, 1, "checkerboard"), (edges[1], 1, 0, 0, "checkerboard")]
    assert measure.access_time(table, results, VDD, ["q0"]) == pytest.approx(2.5e-9, abs=2e-12)


def test_access_time_skips_wrong_reads_and_fails_when_none_moved():
    time = np.linspace(0, 20e-9, 2001)
    table = {"time": time, "v(q0)": np.zeros_like(time)}
    with pytest.raises(measure.Missing):
        measure.access_time(table, [(1e-9, 0, 1, 0, "checkerboard")], VDD, ["q0"])


def test_read_energy_sign_and_size():
    time = np.linspace(0, 30e-9, 3001)
    table = {"time": time, "i(vmacro)": np.full_like(time, -1e-3)}
    results = [(5e-9, 0, 0, 0, "checkerboard"), (15e-9, 1, 0, 0, "checkerboard")]
    assert measure.read_energy(table, results, VDD, "vmacro") == pytest.approx(1.8e-3 * 10e-9)


def test_standby_current_uses_the_window():
    plan = plans.Plan(start=0, ops=[("r", 0, None, "c")])
    time = np.linspace(0, plan.stop, 20001)
    current = np.where(time > plan.stop - 15e-9, 2e-6, 5e-3)
    table = {"time": time, "i(vmacro)": -current}
    assert measure.standby_current(table, plan, "vmacro") == pytest.approx(2e-6, rel=1e-3)
    short = {"time": time[time < plan.stop / 2], "i(vmacro)": -current[time < plan.stop / 2]}
    with pytest.raises(measure.Missing):
        measure.standby_current(short, plan, "vmacro")


def test_write_time_is_the_slowest_bit():
    plan = plans.Plan(start=0, ops=[("w", 1, 0x81, "checkerboard")])
    edge = plan.edge(0)
    time = np.linspace(0, plan.stop, 40001)
    table = {"time": time, "v(x.wl0)": step(time, edge + 0.5e-9)}
    for bit in range(8):
        delay = 0.3e-9 if bit != 3 else 0.7e-9
        rising = bool((0x81 >> bit) & 1)
        table[f"v(x.xarray.q_r0c{2 * bit + 1})"] = step(time, edge + 0.5e-9 + delay, rising)
    edges = np.array([edge])
    assert measure.write_time(table, plan, VDD, edges, "x") == pytest.approx(0.7e-9, abs=2e-12)
    table["v(x.xarray.q_r0c15)"] = step(time, edge + 0.5e-9 + 0.2e-9, False)
    with pytest.raises(measure.Missing):
        measure.write_time(table, plan, VDD, edges, "x")


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def calibration_table(outcomes, done_edge=7):
    period, first = plans.PERIOD, plans.FIRST_EDGE
    time = np.linspace(0, 120e-9, 120001)
    clock = sum(step(time, first + k * period) - step(time, first + k * period + period / 2)
                for k in range(11))
    release = first + period + 0.75 * period
    reset = step(time, 0.5e-9) - step(time, release)
    done_time = first + (1 + done_edge) * period + period / 2 + 0.2e-9
    margin = np.zeros_like(time)
    falls = [first + (1 + done_edge - 2 + k) * period + period / 2 for k in range(3)]
    for fall, passed in zip(falls, outcomes):
        if passed:
            margin += step(time, fall - 3e-9) - step(time, fall + 1e-9)
    return {"time": time, "v(clk)": clock, "v(reset)": reset, "v(cal_done)": step(time, done_time),
            "v(xmacro.margin_ok)": margin, "v(xmacro.ic0)": np.full_like(time, VDD),
            "v(xmacro.ic1)": np.full_like(time, VDD), "v(xmacro.ic2)": np.zeros_like(time)}


def test_calibration_counts_edges_and_trials():
    result = measure.calibration(calibration_table([False, True, True]), VDD)
    assert result == {"cycles": 7, "passed": 2, "failed": 1, "code": 3}
    assert measure.calibration(calibration_table([True, True, False]), VDD)["failed"] == 1


def test_calibration_without_cal_done_fails():
    table = calibration_table([True, True, True])
    table["v(cal_done)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.Missing):
        measure.calibration(table, VDD)


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script", ["march.py", "fixed.py"])
def test_post_script_without_raw_fails_and_prints_no_figure(tmp_path, script):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(BENCHES / script)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_plan_orders_toggle_every_read():
    order = plans.toggle_order()
    assert sorted(order) == list(range(32))
    words = [plans.checkerboard(address) for address in order]
    assert all(a != b for a, b in zip(words, words[1:]))
    assert len({plans.unique_word(a) for a in range(32)}) == 32
