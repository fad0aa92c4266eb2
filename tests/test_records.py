# ============================================================================
# test_records.py : reset-near-edge and power-up plans and figures
# ============================================================================

import numpy as np
import pytest

import measure
import plan as plans
import rawwriter
import reset_edge

VDD = 1.8


def step(time, at, rising=True, ramp=50e-12):
    wave = np.clip((time - at) / ramp + 0.5, 0, 1)
    return VDD * (wave if rising else 1 - wave)


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

def test_reset_plan_expects_preset_words_and_leaves_the_interrupted_one_open():
    plan = plans.reset_near_edge()
    reads = plan.expected_reads()
    kept = {address: expected for _, address, expected, tag in reads if tag == "kept"}
    rewritten = {address: expected for _, address, expected, tag in reads if tag == "rewritten"}
    assert sorted(kept) == list(range(32))
    assert kept[plans.INTERRUPTED] is None
    assert kept[5] == plans.unique_word(5) ^ 0xFF
    for address in set(range(32)) - {5, plans.INTERRUPTED}:
        assert kept[address] == plans.unique_word(address)
    assert rewritten == {a: plans.unique_word(a) ^ 0xFF for a in range(32)}
    assert all(tag != "calibration" for *_, tag in reads)


def test_reset_plan_timing():
    plan = plans.reset_near_edge()
    edge = plan.reset_edge
    kind, address, *_ = plan.ops[plan.interrupted]
    assert (kind, address) == ("w", plans.INTERRUPTED)
    assert edge == pytest.approx(plan.edge(plan.start + 1))
    # released in the low phase after the next edge, as the first reset is
    assert plan.second_release - edge == pytest.approx(1.75 * plans.PERIOD)
    first_read = min(time for time, *_, tag in plan.expected_reads() if tag == "kept")
    assert first_read - plan.second_release > 7 * plans.PERIOD


def test_power_up_plan_releases_reset_after_the_ramp():
    plan = plans.power_up()
    assert plan.reset_release > plans.RAMP + plans.PERIOD
    first_access = plan.accesses()[0][0]
    assert first_access - plan.reset_release == pytest.approx(
        plans.march().edge(10) - plans.march().reset_release)
    assert [a for _, a, _, tag in plan.expected_reads()] == list(plans.UNIQUE)


def test_stimulus_files(tmp_path):
    plans.write_power_up_stimulus(plans.power_up(), tmp_path / "p.spice", "xmacro.xcore")
    text = (tmp_path / "p.spice").read_text().lower()
    assert ".ic" not in text and "uic" not in text and ".nodeset" not in text
    assert "vmacro vdd  0 pwl(0 0 1000.0000n {vdd})" in text
    plans.write_reset_stimulus(plans.reset_near_edge(), tmp_path / "r.spice", "xmacro.xcore")
    text = (tmp_path / "r.spice").read_text()
    assert "{(115.0000-advance)*1e-9} 0 {(115.1000-advance)*1e-9} {vdd}" in text
    assert text.count(".ic ") == 32 * 8 + 1


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("advance", [1.0e-9, 0.3e-9, -0.2e-9])
def test_advance_known_answer_and_sign(advance):
    plan = plans.reset_near_edge()
    edge = plan.reset_edge
    time = np.linspace(edge - 20e-9, edge + 20e-9, 40001)
    clock = sum(step(time, e) - step(time, e + 5e-9) for e in (edge - 10e-9, edge, edge + 10e-9))
    table = {"time": time, "v(clk)": clock,
             "v(reset)": step(time, edge - advance) - step(time, plan.second_release)}
    assert reset_edge.advance(table, VDD, plan) == pytest.approx(advance, abs=2e-12)
    table["v(reset)"] = np.zeros_like(time)
    with pytest.raises(measure.Missing):
        reset_edge.advance(table, VDD, plan)


def test_window_keeps_the_span_and_fails_when_empty():
    time = np.linspace(0, 10e-9, 11)
    table = {"time": time, "v(a)": time * 2}
    part = measure.window(table, 2.5e-9, 6.5e-9)
    assert list(part["time"]) == pytest.approx([3e-9, 4e-9, 5e-9, 6e-9])
    assert list(part["v(a)"]) == pytest.approx([6e-9, 8e-9, 10e-9, 12e-9])
    with pytest.raises(measure.Missing):
        measure.window(table, 11e-9)


def test_post_each_prints_what_came_before_a_missing_figure(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 1e-9, 11)
    rawwriter.write(tmp_path / "x.raw", {"time": time, "v(a)": time})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    def figures(table, vdd):
        yield "first", 2.0
        raise measure.Missing("second is absent")

    assert measure.post_each("x", "x.raw", figures) == 1
    out = capsys.readouterr()
    assert out.out == "first = 2\n"
    assert "second is absent" in out.err

    def complete(table, vdd):
        yield "only", vdd

    assert measure.post_each("x", "x.raw", complete) == 0
    assert capsys.readouterr().out == "only = 1.8\n"
