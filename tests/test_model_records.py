# ============================================================================
# test_model_records.py : tests of the model records' readers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "records", ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import model_records as records  # noqa: E402
import params  # noqa: E402


def read_lines(words, split=lambda word: 500.0 + word, code=4, wrong=()):
    lines = ["cal_cycles = 7", f"code = {code}"]
    for word in range(words):
        got = "00" if word in wrong else "5a"
        lines.append(f"read {word} at {105 + 10 * word:.3f} ns: expected 5a got {got}, "
                     f"access 1.3500 ns, split {split(word):.2f} mV, code {code}")
    return "\n".join(lines + ["words_ok = 32"])


def test_outcome_known_answer():
    found = records.outcome(read_lines(32, wrong=(3, 9)))
    assert found == {"code": 4, "worst_mv": 500.0, "wrong": 2}


@pytest.mark.parametrize("order", [1, -1])
def test_outcome_takes_the_smallest_split_in_either_order(order):
    splits = [600.0 - 10 * word for word in range(32)][::order]
    found = records.outcome(read_lines(32, split=lambda word: splits[word]))
    assert found["worst_mv"] == pytest.approx(290.0)


def test_outcome_fails_on_missing_reads_or_code():
    with pytest.raises(records.RecordError):
        records.outcome(read_lines(31))
    with pytest.raises(records.RecordError):
        records.outcome(read_lines(32).replace("code = 4\n", ""))
    with pytest.raises(records.RecordError):
        records.outcome(read_lines(32).replace("code 4", "code 5", 1))


def sample_tree(tmp_path, count=30, garble=None):
    for index in range(count):
        folder = tmp_path / "spec" / "slope" / f"tt_sample_{index + 1}"
        folder.mkdir(parents=True)
        data = 5.0 + (0.1 if index % 2 else -0.1)
        text = f"data_slope_mv_per_ps = {data}\nref_slope_mv_per_ps = 4.0\n"
        if garble == index:
            text = "data_slope_mv_per_ps = x\n"
        (folder / "run.log").write_text(text)
    return tmp_path / "spec" / "slope"


def test_sample_figures_known_spread(tmp_path):
    values = records.sample_figures(sample_tree(tmp_path), "data_slope_mv_per_ps", "tt_sample_*")
    assert values.mean() == pytest.approx(5.0)
    assert values.std(ddof=1) / values.mean() == pytest.approx(0.1 * np.sqrt(30 / 29) / 5.0)


def test_sample_figures_fail_on_count_or_garbled(tmp_path):
    with pytest.raises(records.RecordError, match="29 samples"):
        records.sample_figures(sample_tree(tmp_path / "a", count=29), "data_slope_mv_per_ps",
                               "tt_sample_*")
    with pytest.raises(records.RecordError, match="0 values"):
        records.sample_figures(sample_tree(tmp_path / "b", garble=4), "data_slope_mv_per_ps",
                               "tt_sample_*")


def test_draw_changes_only_mismatch_names():
    nominal = params.nominal()
    spread = {"cell": 0.05, "ref_cell": 0.04, "offset_mv": 10.0, "margin_mv": 5.0}
    drawn = records.draw(nominal, spread, np.random.default_rng(1))
    assert sorted(drawn) == sorted(params.names())
    changed = {name for name in drawn if drawn[name] != nominal[name]}
    assert changed == ({f"offset_mv_{b}" for b in range(8)} | {"margin_threshold_mv", "ref_cell_factor"}
                       | {f"cell_factor_{w}_{b}" for w in range(32) for b in range(8)})
    cells = np.array([drawn[f"cell_factor_{w}_{b}"] for w in range(32) for b in range(8)])
    assert cells.std() == pytest.approx(0.05, rel=0.2)
    again = records.draw(nominal, spread, np.random.default_rng(1))
    assert again == drawn


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.corner_params(tmp_path, "tt")
