# ============================================================================
# test_replica_map.py : replica map and its generated netlist
# ============================================================================

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))

import gen_replica_column as generator  # noqa: E402


def test_committed_netlist_is_the_generated_one():
    committed = (ROOT / "spice/replica_column.spice").read_text()
    assert committed == generator.netlist()


def test_counts_rise_with_the_code_and_repeat_only_at_the_low_end():
    counts = [generator.cell_count(code) for code in range(8)]
    assert counts[0] >= 1
    repeats = [code for code in range(1, 8) if counts[code] == counts[code - 1]]
    assert all(counts[code] < counts[code + 1] for code in range(max(repeats, default=0), 7))
    assert repeats == list(range(1, len(repeats) + 1))


def test_every_cell_loads_rwl_and_rbl_at_every_code():
    text = generator.netlist()
    access = re.findall(r"^xa\d+\s+rbl\s+(\S+)\s+m\d+\s+vss\s", text, re.MULTILINE)
    pulldown = re.findall(r"^xd\d+\s+m\d+\s+rwl\s+vss\s+vss\s", text, re.MULTILINE)
    assert len(access) == len(pulldown) == 16
    assert set(access) <= {"vdd", "c0", "c1", "c2", "vss"}
    for line in text.splitlines():
        if line.startswith("x"):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps"))
