# ============================================================================
# test_sa_offset.py : tests of the sense amplifier offset search
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tests" / "cases" / "sa_offset_case.toml"
AMPLIFIER = ROOT / "spice" / "sense_amp.spice"

FIGURE = re.compile(r"^offset_mv = (\S+)\s*$", re.M)
SKEW = re.compile(r"^\.param input_skew=(\S+)\s*$", re.M)


def simulate(out, *options):
    assert shutil.which("signoff"), "signoff is not installed"
    command = ["signoff", "sim", "-j", "2", "--out", str(out), str(CONFIG),
               "sa_offset", "--corner", "tt", "--samples", "0", *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    runs = sorted((out / "spec" / "sa_offset").glob("*/run.log"))
    assert runs, result.stdout + result.stderr
    return result, runs


def offsets(runs):
    found = {}
    for log in runs:
        deck = log.with_name("run.sp").read_text()
        skews = SKEW.findall(deck)
        skew = float(skews[-1]) if skews else 0.0
        figures = FIGURE.findall(log.read_text())
        found[skew] = [float(value) for value in figures]
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# A source of input_skew in series with the amplifier's sbl input lifts what
# it sees by exactly that much. The search reports sblb minus sbl at the mux
# outputs, so a planted +20 mV moves the result by +20 mV and -20 mV by
# -20 mV. The nominal amplifier is symmetric and reads near 0.

# Listed miss: with the 3.0/0.5 um input pair and the 3.0/0.3 um latch N, a
# planted 20 mV moves the result by 18.9998 mV, just outside the 1 mV bound
# (design failure 2.6).
@pytest.mark.xfail(reason="planted 20 mV moves the offset by 18.9998 mV; listed as offset_window",
                   strict=False)
def test_planted_skew(tmp_path):
    result, runs = simulate(tmp_path, "--at", "input_skew=0,0.02,-0.02")
    found = offsets(runs)
    assert sorted(found) == [-0.02, 0.0, 0.02], result.stdout
    for skew, values in found.items():
        assert len(values) == 1, (skew, values)

    zero = found[0.0][0]
    assert abs(zero) < 1.0
    assert found[0.02][0] - zero == pytest.approx(20.0, abs=1.0)
    assert found[-0.02][0] - zero == pytest.approx(-20.0, abs=1.0)


# ----------------------------------------------------------------------------
# Runs that must give no figure
# ----------------------------------------------------------------------------

# A 600 mV skew put the balance point beyond the split that the trim range
# could give. Listed miss: since row 0 opens up to 50 ps earlier at the top
# of the range, the range reaches about +650 mV and this skew reads 471 mV.
@pytest.mark.xfail(reason="the widened trim range reaches a 600 mV skew; listed as offset_window",
                   strict=False)
def test_offset_out_of_range(tmp_path):
    result, runs = simulate(tmp_path, "--at", "input_skew=0.6")
    found = offsets(runs)
    assert found == {0.6: []}, result.stdout
    assert "no decision change" in runs[0].read_text()


# A 1 V skew lies beyond both ends of the widened range (about -710 to
# +650 mV at tt), so both ends read the same way.
def test_offset_beyond_the_widened_range(tmp_path):
    result, runs = simulate(tmp_path, "--at", "input_skew=1.0")
    found = offsets(runs)
    assert found == {1.0: []}, result.stdout
    assert "no decision change" in runs[0].read_text()


# An amplifier whose tail never turns on leaves both outputs low.
def test_amplifier_never_resolves(tmp_path):
    dead = tmp_path / "amplifier"
    dead.mkdir()
    text = AMPLIFIER.read_text()
    broken = re.sub(r"^(xen\s+mid\s+)sae\b", r"\1vss", text, flags=re.M)
    assert broken != text
    (dead / "sense_amp.spice").write_text(broken)

    result, runs = simulate(tmp_path / "out", "-D", f"amplifier={dead}")
    found = offsets(runs)
    assert found == {0.0: []}, result.stdout
    assert "no decision" in runs[0].read_text()
