#!/usr/bin/env python3
# ============================================================================
# count_devices.py : transistors of sram_core and sram32x8 from the schematics
# ============================================================================

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT_CELLS = {"sky130_fd_sc_hd__buf_2": 6}


def subckts(paths):
    cells, name = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1]
                cells[name] = []
            elif head == ".ends":
                name = None
            elif name and head.startswith("x"):
                model = [w for w in words[1:] if "=" not in w][-1]
                cells[name].append(model)
    return cells


def count(cell, cells, memo):
    if cell in memo:
        return memo[cell]
    if cell.startswith("sky130_fd_pr__"):
        return 1
    if cell in KIT_CELLS:
        return KIT_CELLS[cell]
    if cell not in cells:
        sys.exit(f"count_devices: no subcircuit {cell}")
    memo[cell] = sum(count(m, cells, memo) for m in cells[cell])
    return memo[cell]


def main():
    files = sorted((ROOT / "spice").glob("*.spice"))
    files += [ROOT / "spice/levels" / f for f in (
        "bit_slice.spice", "ref_slice.spice", "array.spice", "column.spice",
        "sram_core.spice", "sram32x8.spice")]
    cells = subckts(files)
    memo = {}
    for top in ("sram_core", "sram32x8"):
        print(f"{top:10s} {count(top, cells, memo)} transistors")


if __name__ == "__main__":
    main()
