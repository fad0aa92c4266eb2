# ============================================================================
# test_model_bench.py : tests of the model bench's deck and figure handling
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "model", ROOT / "benches" / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import decks  # noqa: E402
import params  # noqa: E402
import model_run as bench  # noqa: E402


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_parse_reads_named_figures():
    text = "Circuit: x\ntrip_ps_4 = 7.6712e+01\n  lead_ps = 132.02\nnoise 3 = 4\n"
    assert decks.parse(text, ["trip_ps_4", "lead_ps"]) == {"trip_ps_4": 76.712, "lead_ps": 132.02}


def test_parse_fails_on_missing_or_garbled_figure():
    with pytest.raises(decks.DeckError, match="lead_ps missing"):
        decks.parse("trip_ps_4 = 76.7\n", ["trip_ps_4", "lead_ps"])
    with pytest.raises(decks.DeckError, match="lead_ps missing"):
        decks.parse("lead_ps = 13x.0\n", ["lead_ps"])


def test_compose_puts_corner_after_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param margin     = 0\n.include $ROOT/spice/x.spice\n")
    text = decks.compose(deck, "/h/header.spice", "/h/cells.spice", {"margin": 1})
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", ".include /h/cells.spice"]
    assert ".param margin = 1" in lines and f".include {decks.ROOT}/spice/x.spice" in lines


def test_compose_fails_on_unknown_param_or_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param trim = 0\n")
    with pytest.raises(decks.DeckError, match="margin"):
        decks.compose(deck, "h", "c", {"margin": 1})
    deck.write_text("\n.param trim = 0\n")
    with pytest.raises(decks.DeckError, match="title"):
        decks.compose(deck, "h", "c")


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(decks.DeckError, match="SIGNOFF_HEADER"):
        decks.environment()


# ----------------------------------------------------------------------------
# Latch law and error
# ----------------------------------------------------------------------------

def law(base, at, tau, split):
    return base + tau * math.log(at / split)


@pytest.mark.parametrize("order", [1, -1])
def test_latch_law_known_answer_in_either_order(order):
    points = [(split, law(250.0, 100.0, 15.0, split)) for split in (100.0, 280.0, 560.0)][::order]
    base, at, tau = bench.latch_law(points, 20.0)
    assert (base, at) == (pytest.approx(250.0), pytest.approx(100.0))
    assert tau == pytest.approx(15.0)


def test_latch_law_skips_points_below_floor_and_needs_two():
    points = [(5.0, 900.0), (100.0, 250.0), (400.0, 229.2)]
    base, at, _ = bench.latch_law(points, 20.0)
    assert at == 100.0 and base == 250.0
    with pytest.raises(bench.BenchError):
        bench.latch_law([(5.0, 900.0), (100.0, 250.0)], 20.0)


def test_error_pct():
    assert bench.error_pct(1.5, 1.2) == pytest.approx(25.0)
    assert bench.error_pct(0.9, 1.2) == pytest.approx(25.0)
    with pytest.raises(bench.BenchError):
        bench.error_pct(1.0, 0.0)


def block_figures():
    figures = {"clock_q_ps": 200.0, "decode_ps": 470.0, "lead_ps": 130.0,
               "data_slope_mv_per_ps": 4.9, "data_lag_ps": 27.0,
               "ref_slope_mv_per_ps": 3.9, "ref_lag_ps": 24.0,
               "out_rise_ps": 113.0, "out_fall_ps": 147.0, "margin_mv": 93.0,
               "threshold_mv": 111.0, "threshold_trim_um": 3.2}
    for code in range(8):
        figures.update({f"trip_ps_{code}": 100.0 - code, f"sae_ps_{code}": 230.0,
                        f"cut_ps_{code}": 200.0 - 20.0 * code})
        # straight-line splits with lags of 35 and 40 ps; code 0 saturates
        close = 100.0 - code + 200.0 - 20.0 * code - 130.0
        figures[f"column_split_mv_{code}"] = 4.9 * (close - 35.0) if code else 900.0
        figures[f"column_ref_split_mv_{code}"] = 3.9 * (close - 40.0) if code else 850.0
    for run, split in enumerate((10.0, 50.0, 280.0, 560.0)):
        figures[f"split_mv_{run}"] = split
        figures[f"resolve_ps_{run}"] = law(250.0, 50.0, 15.0, split)
        figures[f"margin_split_mv_{run}"] = split
        if split > 93.0:
            figures[f"margin_resolve_ps_{run}"] = law(440.0, 280.0 - 93.0, 35.0, split - 93.0)
    return figures


def test_derive_gives_every_parameter():
    values = bench.derive(block_figures())
    assert sorted(values) == sorted(params.names())
    assert values["resolve_tau_ps"] == pytest.approx(15.0)
    assert values["margin_overdrive_mv"] == pytest.approx(187.0)
    assert values["margin_tau_ps"] == pytest.approx(35.0)
    assert values["margin_threshold_mv"] == 111.0 and values["trip_ps_3"] == 97.0


def test_lags_fitted_from_the_column_splits():
    values = bench.derive(block_figures())
    assert values["data_lag_ps"] == pytest.approx(35.0)
    assert values["ref_lag_ps"] == pytest.approx(40.0)


def test_lag_uses_only_splits_in_the_window():
    figures = block_figures()
    # a split below the window at code 7 and above it at code 0 would pull the
    # lag either way if they were used
    figures["column_ref_split_mv_7"] = 10.0
    figures["column_ref_split_mv_0"] = 1500.0
    assert bench.fitted_lag(figures, 3.9, "column_ref_split_mv") == pytest.approx(40.0)


def test_lag_sign_follows_the_split():
    figures = block_figures()
    larger = dict(figures, column_ref_split_mv_4=figures["column_ref_split_mv_4"] + 39.0)
    smaller = dict(figures, column_ref_split_mv_4=figures["column_ref_split_mv_4"] - 39.0)
    base = bench.fitted_lag(figures, 3.9, "column_ref_split_mv")
    assert bench.fitted_lag(larger, 3.9, "column_ref_split_mv") < base
    assert bench.fitted_lag(smaller, 3.9, "column_ref_split_mv") > base


def test_lag_fails_with_too_few_splits_in_the_window():
    figures = block_figures()
    for code in range(8):
        figures[f"column_ref_split_mv_{code}"] = 5.0
    figures["column_ref_split_mv_2"] = 100.0
    with pytest.raises(bench.BenchError):
        bench.fitted_lag(figures, 3.9, "column_ref_split_mv")
    del figures["column_ref_split_mv_4"]
    with pytest.raises(KeyError):
        bench.fitted_lag(figures, 3.9, "column_ref_split_mv")


def test_derive_takes_the_column_threshold_not_the_static_offset():
    figures = block_figures()
    figures["threshold_mv"], figures["margin_mv"] = 85.0, 120.0
    assert bench.derive(figures)["margin_threshold_mv"] == 85.0
    del figures["threshold_mv"]
    with pytest.raises(KeyError):
        bench.derive(figures)


def test_derive_fails_without_margin_points():
    figures = block_figures()
    del figures["margin_resolve_ps_3"]
    with pytest.raises(bench.BenchError):
        bench.derive(figures)


# ----------------------------------------------------------------------------
# Model that reads no word right
# ----------------------------------------------------------------------------

def stub_model_bench(monkeypatch, tmp_path, model):
    """Every step of the model bench replaced, the model run giving `model`."""
    monkeypatch.setattr(bench.decks, "environment", lambda: (None, None, tmp_path))
    monkeypatch.setattr(bench, "block_figures", lambda: {})
    monkeypatch.setattr(bench, "derive", lambda figures: {})
    monkeypatch.setattr(bench.model_params, "write", lambda *args: None)
    monkeypatch.setattr(bench, "write_plan", lambda *args: None)
    monkeypatch.setattr(bench, "compile_model", lambda folder: None)
    monkeypatch.setattr(bench, "run_model", lambda *args: model)


def test_missing_model_access_prints_split_and_fails(monkeypatch, capsys, tmp_path):
    stub_model_bench(monkeypatch, tmp_path, {"cal_cycles": 7, "code": 6, "words_ok": 0, "split_mv": 0.0})
    monkeypatch.setattr(bench, "short_read", lambda: {
        "code": 3, "words_ok": 4, "access_ns": 1.4, "split_mv": 240.0})
    assert bench.main([]) == 1
    out = capsys.readouterr()
    assert "split_mv = 0" in out.out
    assert "access_ns = " not in out.out.replace("transistor_access_ns", "")
    assert "access_error_pct" not in out.out
    assert "printed no access time" in out.err


def test_failed_transistor_read_still_prints_the_model_split(monkeypatch, capsys, tmp_path):
    stub_model_bench(monkeypatch, tmp_path, {"cal_cycles": 7, "code": 6, "words_ok": 0, "split_mv": 0.0})

    def broken():
        raise bench.BenchError("short_read.py failed: no slow read moved dout")

    monkeypatch.setattr(bench, "short_read", broken)
    assert bench.main([]) == 1
    out = capsys.readouterr()
    assert "split_mv = 0" in out.out
    assert "transistor_" not in out.out
    assert "no slow read moved dout" in out.err


def test_model_only_runs_no_transistor_read(monkeypatch, capsys, tmp_path):
    stub_model_bench(monkeypatch, tmp_path, {"cal_cycles": 7, "code": 6, "words_ok": 0, "split_mv": 0.0})

    def never():
        raise AssertionError("the model-only bench ran the transistor read")

    monkeypatch.setattr(bench, "short_read", never)
    assert bench.main(["--model-only"]) == 0
    out = capsys.readouterr()
    assert "split_mv = 0" in out.out
    assert "code = 6" in out.out
    assert "access_error_pct" not in out.out


def test_model_only_fails_when_the_model_fails(monkeypatch, capsys, tmp_path):
    stub_model_bench(monkeypatch, tmp_path, {"cal_cycles": 7, "code": 3, "words_ok": 4, "split_mv": 240.0})

    def broken(*_):
        raise bench.BenchError("model run failed, see model.log")

    monkeypatch.setattr(bench, "run_model", broken)
    assert bench.main(["--model-only"]) == 1
    assert "model run failed" in capsys.readouterr().err
