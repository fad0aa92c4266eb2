#!/usr/bin/env python3
# ============================================================================
# energy_groups.py : read energy of each block group
# ============================================================================

import sys

import measure
import plan as plans
import rawfile

DOUT = [f"q{bit}" for bit in range(8)]

# share of the 3.9 pJ read budget, pJ
BUDGET = {
    "bitline": 0.25, "sae": 0.70, "timing": 0.95, "output": 0.50,
    "wordline": 0.40, "amp": 0.95, "register": 0.15,
}


def figures(table, vdd):
    plan = plans.energy()
    edges = rawfile.crossings(table["time"], rawfile.vector(table, "clk"), vdd / 2, True)
    results = measure.reads(table, plan, vdd, DOUT, edges)
    out = {"words_ok": measure.words_ok(results, words=4)}
    total = 0.0
    for group, budget in BUDGET.items():
        energy = measure.read_energy(table, results, vdd, f"v{group}") * 1e12
        out[f"{group}_pj"] = energy
        out[f"{group}_budget_pj"] = budget
        total += energy
    out["read_pj"] = total
    return out


if __name__ == "__main__":
    sys.exit(measure.post("energy_groups", "energy_groups.raw", figures))
