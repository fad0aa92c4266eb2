# ============================================================================
# test_devices.py : device count of the macro from its schematic netlists
# ============================================================================

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_macro_stays_under_3000_transistors():
    out = subprocess.run([sys.executable, ROOT / "spice/levels/count_devices.py"],
                         capture_output=True, text=True, check=True).stdout
    counts = {line.split()[0]: int(line.split()[1]) for line in out.splitlines()}
    assert 2000 < counts["sram_core"] < counts["sram32x8"] < 3000
