# ============================================================================
# test_short_read.py : split and plan of the short read bench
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
import short_read

VDD = 1.8
CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "short_read.py"
SLICE = "xmacro.xcore.xslice0"


def step(time, at, rising=True, ramp=50e-12):
    wave = np.clip((time - at) / ramp + 0.5, 0, 1)
    return VDD * (wave if rising else 1 - wave)


def read_table(words, slopes, enable_after=1e-9):
    """One read a period from 1 ns on; the side that the stored bit 0 pulls low falls at its slope (V/s)."""
    period = plans.PERIOD
    time = np.linspace(0, len(words) * period + 1e-9, 40001)
    sae = np.zeros_like(time)
    low = np.full_like(time, VDD)
    high = np.full_like(time, VDD)
    results = []
    for index, (word, slope) in enumerate(zip(words, slopes)):
        edge = 1e-9 + index * period
        sae += step(time, edge + enable_after) - step(time, edge + period / 2)
        inside = (time >= edge) & (time < edge + period / 2)
        fall = np.where(inside, slope * (time - edge), 0.0)
        # A stored 0 discharges the true bitline, a stored 1 the complement.
        if word & 1:
            high -= fall
        else:
            low -= fall
        results.append((edge, 30 + index, word, word, "slow"))
    table = {"time": time, f"v({SLICE}.sbl)": low, f"v({SLICE}.sblb)": high,
             "v(xmacro.xcore.sae)": sae}
    return table, results


# ----------------------------------------------------------------------------
# Split at sense enable
# ----------------------------------------------------------------------------

def test_split_is_read_at_the_enable_edge():
    # 0.3 V/ns for 1 ns to SAE: 300 mV, where the pair ends at 1.5 V by the falling edge
    table, results = read_table([0x00], [0.3e9])
    assert short_read.split_at_enable(table, VDD, results) == pytest.approx(0.300, abs=2e-3)
    late, results = read_table([0x00], [0.3e9], enable_after=2e-9)
    assert short_read.split_at_enable(late, VDD, results) == pytest.approx(0.600, abs=2e-3)


@pytest.mark.parametrize("words, slopes", [
    ([0xD8, 0x27], [0.30e9, 0.12e9]),
    ([0x27, 0xD8], [0.12e9, 0.30e9]),
    ([0xD8, 0x27], [0.12e9, 0.30e9]),
])
def test_split_takes_the_smallest_read_with_either_bit(words, slopes):
    table, results = read_table(words, slopes)
    assert short_read.split_at_enable(table, VDD, results) == pytest.approx(0.120, abs=2e-3)


def test_split_of_a_pair_moving_the_wrong_way_is_negative():
    table, results = read_table([0x27, 0xD8], [0.2e9, 0.2e9])
    table[f"v({SLICE}.sbl)"], table[f"v({SLICE}.sblb)"] = \
        table[f"v({SLICE}.sblb)"], table[f"v({SLICE}.sbl)"]
    assert short_read.split_at_enable(table, VDD, results) == pytest.approx(-0.200, abs=2e-3)


def test_split_fails_without_enable_value_or_node():
    table, results = read_table([0xD8, 0x27], [0.2e9, 0.2e9])
    quiet = dict(table)
    quiet["v(xmacro.xcore.sae)"] = np.where(table["time"] > 9e-9, 0.0, table["v(xmacro.xcore.sae)"])
    with pytest.raises(measure.Missing):
        short_read.split_at_enable(quiet, VDD, results)
    unwritten = [results[0][:2] + (None,) + results[0][3:]]
    with pytest.raises(measure.Missing):
        short_read.split_at_enable(table, VDD, unwritten)
    with pytest.raises(measure.Missing):
        short_read.split_at_enable(table, VDD, [])
    del table[f"v({SLICE}.sblb)"]
    with pytest.raises(rawfile.RawError):
        short_read.split_at_enable(table, VDD, results)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("raw", [None, CASES / "garbled_raw.txt"])
def test_post_script_fails_without_a_readable_raw(tmp_path, raw):
    if raw is not None:
        (tmp_path / "short_read.raw").write_bytes(raw.read_bytes())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def test_plan_reads_both_columns_of_the_last_two_rows():
    reads = plans.short_read().expected_reads()
    assert sorted(address for _, address, _, _ in reads) == [28, 29, 30, 31]
    assert {plans.row(address) for _, address, _, _ in reads} == {14, 15}
    assert {address & 1 for _, address, _, _ in reads} == {0, 1}
    assert all(expected == plans.SLOW[address] for _, address, expected, _ in reads)


def test_plan_moves_every_dout_bit_both_ways():
    words = [expected for _, _, expected, _ in plans.short_read().expected_reads()]
    for bit in range(8):
        moves = {(before >> bit & 1, after >> bit & 1) for before, after in zip(words, words[1:])}
        assert {(0, 1), (1, 0)} <= moves, bit
    for word in words:
        assert int(f"{word:08b}"[::-1], 2) != word
        assert word not in (0x00, 0xFF)
