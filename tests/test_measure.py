# ============================================================================
# test_measure.py : raw reader and macro bench figures
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import column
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
        rawfile.read(CASES / "garbled_raw.txt")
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

def test_words_ok_drops_for_any_wrong_bit_of_a_distinct_word():
    results = [(0, a, w, w, "unique") for a, w in plans.UNIQUE.items()]
    results += [(0, a, 0x00, 0x00, "checkerboard") for a in range(32)]
    assert measure.words_ok(results) == 32
    assert measure.reads_ok(results, "unique") == 6
    for index in range(6):
        for bit in range(8):
            wrong = list(results)
            edge, address, expected, got, tag = wrong[index]
            wrong[index] = (edge, address, expected, got ^ (1 << bit), tag)
            assert measure.words_ok(wrong) == 31
            assert measure.reads_ok(wrong, "unique") == 5
    undecided = [(0, 16, 0x72, None, "unique")] + results
    assert measure.words_ok(undecided) == 31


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
    # margin reads before the trials, which the search ignores
    for decoy in (falls[0] - 2 * period, falls[0] - period):
        margin += step(time, decoy - 3e-9) - step(time, decoy + 0.3e-9)
    for fall, passed in zip(falls, outcomes):
        if passed:
            margin += step(time, fall - 3e-9) - step(time, fall + 0.3e-9)
    return {"time": time, "v(clk)": clock, "v(reset)": reset, "v(cal_done)": step(time, done_time),
            "v(xmacro.margin_ok)": margin, "v(xmacro.ic0)": np.full_like(time, VDD),
            "v(xmacro.ic1)": np.full_like(time, VDD), "v(xmacro.ic2)": np.zeros_like(time)}


def test_calibration_counts_edges_and_trials():
    result = measure.calibration(calibration_table([False, True, True]), VDD)
    assert result == {"cycles": 7, "passed": 2, "failed": 1, "mixed": 1, "code": 3}
    result = measure.calibration(calibration_table([True, False, False]), VDD)
    assert (result["passed"], result["failed"], result["mixed"]) == (1, 2, 1)


@pytest.mark.parametrize("outcomes", [[True] * 3, [False] * 3])
def test_calibration_one_sided_search_is_not_mixed(outcomes):
    result = measure.calibration(calibration_table(outcomes), VDD)
    assert result["passed"] == sum(outcomes)
    assert result["failed"] == 3 - sum(outcomes)
    assert result["mixed"] == 0


def test_calibration_without_cal_done_fails():
    table = calibration_table([True, True, True])
    table["v(cal_done)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.Missing):
        measure.calibration(table, VDD)


# ----------------------------------------------------------------------------
# Reference write and column split
# ----------------------------------------------------------------------------

def reference_table(cell_level, fall_at=3e-9, strobe_edge=2):
    """Clock edges every period from FIRST_EDGE; ref_we high over one edge; the cell starts at 1."""
    period, first = plans.PERIOD, plans.FIRST_EDGE
    time = np.linspace(0, 6 * period, 60001)
    clock = sum(step(time, first + k * period) - step(time, first + k * period + period / 2)
                for k in range(6))
    launch = first + (strobe_edge - 1) * period + period / 2
    strobe = step(time, launch + 0.2e-9) - step(time, launch + period + 0.2e-9)
    write_edge = first + strobe_edge * period
    cell = VDD - (VDD - cell_level) * (step(time, write_edge + fall_at) / VDD)
    return {"time": time, "v(clk)": clock, "v(iref_we)": strobe, "v(xcol.q_r0c16)": cell}


@pytest.mark.parametrize("level, written", [(0.0, 1), (0.15 * VDD, 1), (0.3 * VDD, 0), (VDD, 0)])
def test_reference_written_threshold(level, written):
    table = reference_table(level)
    assert measure.reference_written(table, VDD, "iref_we", "xcol.q_r0c16") == written


def test_reference_written_samples_before_the_next_edge():
    # Cleared late in the write cycle: seen at the next edge, not at the write edge.
    assert measure.reference_written(reference_table(0.0, fall_at=9e-9), VDD,
                                     "iref_we", "xcol.q_r0c16") == 1
    # Cleared only after the next edge: too late.
    assert measure.reference_written(reference_table(0.0, fall_at=10.5e-9), VDD,
                                     "iref_we", "xcol.q_r0c16") == 0


def test_reference_written_fails_without_a_strobe_or_a_node():
    table = reference_table(0.0)
    table["v(iref_we)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.Missing):
        measure.reference_written(table, VDD, "iref_we", "xcol.q_r0c16")
    table = reference_table(0.0)
    del table["v(xcol.q_r0c16)"]
    with pytest.raises(rawfile.RawError):
        measure.reference_written(table, VDD, "iref_we", "xcol.q_r0c16")
    table = reference_table(0.0, strobe_edge=5)
    with pytest.raises(measure.Missing):
        measure.reference_written(table, VDD, "iref_we", "xcol.q_r0c16")


def split_table(data_low, reference_low, enable_at=3e-9):
    """Bitlines falling linearly from vdd to the given levels at 4 ns; SAE crosses vdd/2 at enable_at."""
    time = np.linspace(0, 6e-9, 6001)
    ramp = np.clip(time / 4e-9, 0, 1)
    return {"time": time, "v(xcol.sae)": step(time, enable_at),
            "v(xcol.xslice.sblb)": np.full_like(time, VDD),
            "v(xcol.xslice.sbl)": VDD - (VDD - data_low) * ramp,
            "v(xcol.xref.sblb)": np.full_like(time, VDD),
            "v(xcol.xref.sbl)": VDD - (VDD - reference_low) * ramp}


def test_split_at_enable_known_answer_and_sign():
    data, reference, at = column.split_at_enable(split_table(1.4, 1.6), VDD, 1e-9)
    assert at == pytest.approx(3e-9, abs=2e-12)
    assert data == pytest.approx(0.3, abs=1e-3)
    assert reference == pytest.approx(0.15, abs=1e-3)
    swapped = split_table(1.4, 1.6)
    swapped["v(xcol.xslice.sbl)"], swapped["v(xcol.xslice.sblb)"] = \
        swapped["v(xcol.xslice.sblb)"], swapped["v(xcol.xslice.sbl)"]
    assert column.split_at_enable(swapped, VDD, 1e-9)[0] == pytest.approx(-0.3, abs=1e-3)


def test_split_at_enable_fails_without_sense_enable():
    table = split_table(1.4, 1.6)
    with pytest.raises(measure.Missing):
        column.split_at_enable(table, VDD, 4e-9)


def fall_table(sbl_fall, sblb_fall, enable_at=3e-9, stop=6e-9):
    """Inputs flat until SAE at enable_at, then each falls by its amount over the next 1 ns."""
    time = np.linspace(0, stop, 6001)
    after = np.clip((time - enable_at) / 1e-9, 0, 1)
    return {"time": time,
            "v(xcol.xslice.sbl)": 1.2 - sbl_fall * after,
            "v(xcol.xslice.sblb)": 1.7 - sblb_fall * after}


def test_input_fall_known_answer_in_both_orders():
    fall = column.input_fall(fall_table(0.4, 0.1), 3e-9)
    assert fall["sbl"] == pytest.approx(0.2, abs=1e-3)
    assert fall["sblb"] == pytest.approx(0.05, abs=1e-3)
    fall = column.input_fall(fall_table(0.1, 0.4), 3e-9)
    assert fall["sbl"] == pytest.approx(0.05, abs=1e-3)
    assert fall["sblb"] == pytest.approx(0.2, abs=1e-3)


def test_input_fall_sign_of_a_rise():
    assert column.input_fall(fall_table(-0.2, 0.0), 3e-9)["sbl"] == pytest.approx(-0.1, abs=1e-3)


def test_bitline_fall_known_answer():
    table = fall_table(0.4, 0.1)
    table["v(xcol.bl0)"] = table.pop("v(xcol.xslice.sblb)")
    table["v(xcol.blb0)"] = table.pop("v(xcol.xslice.sbl)")
    fall = column.bitline_fall(table, 3e-9)
    assert fall["bl0"] == pytest.approx(0.05, abs=1e-3)
    assert fall["blb0"] == pytest.approx(0.2, abs=1e-3)


def test_input_fall_fails_on_a_short_run_or_a_missing_node():
    with pytest.raises(measure.Missing):
        column.input_fall(fall_table(0.4, 0.1, stop=3.3e-9), 3e-9)
    table = fall_table(0.4, 0.1)
    del table["v(xcol.xslice.sblb)"]
    with pytest.raises(rawfile.RawError):
        column.input_fall(table, 3e-9)


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script", ["march.py", "fixed.py", "column.py", "reset_edge.py", "power_up.py"])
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


def bits_of(word):
    return [(word >> bit) & 1 for bit in range(8)]


def test_plan_distinct_words_separate_every_pair_of_bits():
    assert sorted(plans.UNIQUE) == [0, 1, 2, 4, 8, 16]
    words = list(plans.UNIQUE.values())
    assert len(set(words)) == 6
    columns = [[bits_of(word)[bit] for word in words] for bit in range(8)]
    for first in range(8):
        assert 0 < sum(columns[first]) < 6
        for second in range(first + 1, 8):
            assert columns[first] != columns[second], (first, second)
    for word in words:
        mirrored = int(f"{word:08b}"[::-1], 2)
        assert mirrored not in (word, word ^ 0xFF)
        assert word not in (0x00, 0xFF)


def test_plan_distinct_words_are_expected_after_the_checkerboard():
    plan = plans.march()
    reads = plan.expected_reads()
    unique = [(address, expected) for _, address, expected, tag in reads if tag == "unique"]
    assert unique == list(plans.UNIQUE.items())
    checkerboard = [time for time, *_, tag in reads if tag == "checkerboard"]
    assert len(checkerboard) == 32
    assert max(checkerboard) < min(time for time, *_, tag in reads if tag == "unique")


def test_march_deck_switches_between_calibration_and_first_input():
    import re
    plan = plans.march()
    stops = [float(t) * 1e-9 for t in
             re.findall(r"^stop when time = ([0-9.]+)n$", (BENCHES / "march.sp").read_text(), re.M)]
    assert len(stops) == 2
    # cal_done rises on the falling edge after edge 8, and the first inputs move 8 ns after it
    first_inputs = plan.edge(plan.start - 1) + plans.SETTLE
    assert plan.edge(8) + plans.PERIOD / 2 < stops[0] < first_inputs
    assert plan.clock_stop < stops[1] < plan.stop - 10e-9


def replay(plan, corrupt):
    """Results of a memory whose written words pass through corrupt(address, word)."""
    memory, results = {}, []
    for time, kind, address, data, tag in plan.accesses():
        if kind == "w":
            target, stored = corrupt(address, data)
            memory[target] = stored
        else:
            results.append((time, address, plan_expected(plan, time), memory.get(address), tag))
    return results


def plan_expected(plan, time):
    return next(expected for when, _, expected, _ in plan.expected_reads() if when == time)


def test_march_catches_every_bit_swap_and_stuck_bit():
    plan = plans.march()
    assert measure.words_ok(replay(plan, lambda a, w: (a, w))) == 32
    for first in range(8):
        for second in range(first + 1, 8):
            def swap(address, word, i=first, j=second):
                bit_i, bit_j = (word >> i) & 1, (word >> j) & 1
                word &= ~((1 << i) | (1 << j)) & 0xFF
                return address, word | (bit_i << j) | (bit_j << i)
            assert measure.words_ok(replay(plan, swap)) < 32, (first, second)
    for bit in range(8):
        for level in (0, 1):
            def stuck(address, word, b=bit, v=level):
                return address, (word & ~(1 << b) & 0xFF) | (v << b)
            assert measure.words_ok(replay(plan, stuck)) < 32, (bit, level)


def test_march_catches_every_stuck_address_bit():
    plan = plans.march()
    for bit in range(5):
        for level in (0, 1):
            def alias(address, word, b=bit, v=level):
                return (address & ~(1 << b)) | (v << b), word
            assert measure.words_ok(replay(plan, alias)) < 32, (bit, level)
