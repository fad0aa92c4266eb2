# ============================================================================
# plan.py : cycle plans and stimulus for the macro benches
# ============================================================================
"""Access plans of the march and fixed benches, their PWL stimulus and expected reads."""

import math
import sys
from pathlib import Path

PERIOD = 10e-9          # 100 MHz
FIRST_EDGE = 5e-9       # first rising clock edge
EDGE = 100e-12          # every bench edge, 0 to 100%
SETTLE = 8e-9           # inputs move this long after a rising edge, in the quiet part of the cycle
STANDBY = 40e-9         # clock stopped low at the end
STEP = 100e-12          # step cap of every plan but the fixed bench's
FIXED_STEP = 1e-9       # step cap of the fixed bench

WORDS = 32
# Distinct words at both mux columns and at each address bit set alone. Every
# pair of data bits differs in at least two of them, so a swap of two slices
# or a stuck bit changes a read.
UNIQUE = {0: 0xD8, 1: 0x8B, 2: 0x53, 4: 0xE4, 8: 0x3A, 16: 0x72}

# Rows 14 and 15 at both mux columns, read in this order. Each read after the
# first moves at least six dout bits, and every bit both rises and falls.
SLOW = {30: 0xD8, 31: 0x27, 28: 0x59, 29: 0xA6}


def row(address):
    return address >> 1


def checkerboard(address):
    """Physical checkerboard: bit i of a word lies in column 2i + addr[0]."""
    return 0xFF if (row(address) + (address & 1)) % 2 else 0x00


def toggle_order():
    """Read order in which every dout bit toggles on every checkerboard read."""
    order = []
    for base in range(0, WORDS, 4):
        order += [base, base + 1, base + 3, base + 2]
    return order


def unique_word(address):
    """Address-unique, bit-asymmetric words (37 is odd, so all 32 differ)."""
    return (address * 37 + 0x5A) & 0xFF


class Plan:
    """A list of accesses, one per rising clock edge from `start` on."""

    def __init__(self, start, ops, reset_release=None, standby=STANDBY, step=STEP):
        self.start, self.ops, self.reset_release = start, list(ops), reset_release
        self.standby, self.step = standby, step

    def edge(self, index):
        return FIRST_EDGE + index * PERIOD

    @property
    def edges(self):
        return self.start + len(self.ops) + 1

    @property
    def clock_stop(self):
        """Time of the last falling edge; the clock stays low after it."""
        return self.edge(self.edges - 1) + PERIOD / 2

    @property
    def stop(self):
        return self.clock_stop + self.standby

    def accesses(self):
        """(edge time, 'r' or 'w', address, data, tag) for every planned access."""
        return [(self.edge(self.start + k), *op) for k, op in enumerate(self.ops)]

    def expected_reads(self):
        """(edge time, address, expected word, tag) for each read."""
        memory, reads = {}, []
        for time, kind, address, data, tag in self.accesses():
            if kind == "w":
                memory[address] = data
            else:
                reads.append((time, address, memory.get(address), tag))
        return reads

    def writes(self):
        """(edge time, address, data, tag) for each write."""
        return [(t, a, d, tag) for t, kind, a, d, tag in self.accesses() if kind == "w"]

    # ------------------------------------------------------------------------
    # Stimulus
    # ------------------------------------------------------------------------

    def clock(self):
        points = [(0.0, 0)]
        for index in range(self.edges):
            rise = self.edge(index)
            points += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1),
                       (rise + PERIOD / 2 + EDGE, 0)]
        return points

    def levels(self):
        """Per-input level lists: {pin: [(time, 0 or 1)]}, each change SETTLE after an edge."""
        pins = {f"a{i}": [(0.0, 0)] for i in range(5)}
        pins.update({f"d{i}": [(0.0, 0)] for i in range(8)})
        pins["we"] = [(0.0, 0)]
        for k, (kind, address, data, _) in enumerate(self.ops):
            change = self.edge(self.start + k - 1) + SETTLE
            for i in range(5):
                pins[f"a{i}"].append((change, (address >> i) & 1))
            for i in range(8):
                pins[f"d{i}"].append((change, ((data or 0) >> i) & 1))
            pins["we"].append((change, int(kind == "w")))
        if self.ops:
            change = self.edge(self.start + len(self.ops) - 1) + SETTLE
            pins["we"].append((change, 0))
        return pins


def pwl(node, steps):
    """Step list [(t, 0/1)] into a PWL source with EDGE-long ramps."""
    points, level = [], steps[0][1]
    points.append((0.0, level))
    for time, value in steps[1:]:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    words = " ".join(f"{t * 1e9:.4f}n {'{vdd}' if v else '0'}" for t, v in points)
    body, line, out = words.split(" "), "", []
    for index in range(0, len(body), 2):
        pair = body[index] + " " + body[index + 1]
        if len(line) + len(pair) > 90:
            out.append(line)
            line = ""
        line += (" " if line else "") + pair
    out.append(line)
    return f"v{node} {node} 0 pwl(" + "\n+ ".join(out) + ")"


def clock_steps(points):
    """Clock points as steps for pwl(); each ramp starts EDGE before its point."""
    steps = [(0.0, 0)]
    for time, value in points[1:]:
        if value != steps[-1][1]:
            steps.append((time - EDGE, value))
    return steps


def initial_state(plan, core):
    """.ic cards: every data cell holds the inverse of its first write (0 if never written), the reference cell 1."""
    first = {}
    for _, address, data, _ in plan.writes():
        first.setdefault(address, data)
    lines = []
    for address in range(WORDS):
        data = first.get(address, 0xFF)
        for bit in range(8):
            cell = f"r{row(address)}c{2 * bit + (address & 1)}"
            stored = 1 - ((data >> bit) & 1)
            lines.append(f".ic v({core}.xarray.q_{cell})={{{'vdd' if stored else '0'}}} "
                         f"v({core}.xarray.qb_{cell})={{{'0' if stored else 'vdd'}}}")
    lines.append(f".ic v({core}.xarray.q_r0c16)={{vdd}} v({core}.xarray.qb_r0c16)=0")
    return lines


def saved(core, reference):
    """Nodes the post scripts read: storage nodes and word lines besides the pins."""
    nodes = [f"{core}.xarray.q_r{r}c{c}" for r in range(16) for c in range(16)]
    if reference:
        nodes += [f"{core}.xarray.q_r0c16"]
    nodes += [f"{core}.wl{r}" for r in range(16)]
    return [".save " + " ".join(f"v({node})" for node in nodes[i:i + 6])
            for i in range(0, len(nodes), 6)]


# ----------------------------------------------------------------------------
# The two plans
# ----------------------------------------------------------------------------

def march():
    """Calibration, checkerboard write and read, then distinct words at 0, 1, 2, 4, 8 and 16."""
    ops = [("w", a, checkerboard(a), "checkerboard") for a in range(WORDS)]
    ops += [("r", a, None, "checkerboard") for a in toggle_order()]
    ops += [("w", a, word, "unique") for a, word in UNIQUE.items()]
    ops += [("r", a, None, "unique") for a in UNIQUE]
    # Reset is high over edges 0 and 1 and released mid-way through the low
    # phase. cal_done rises on the falling edge after edge 8, so edge 9 takes
    # the first write, beside the code group's last load.
    return Plan(start=9, ops=ops, reset_release=FIRST_EDGE + PERIOD + 0.75 * PERIOD)


def fixed():
    """Address-unique words written to all 32 addresses, then read back."""
    ops = [("w", a, unique_word(a), "unique") for a in range(WORDS)]
    ops += [("r", a, None, "unique") for a in range(WORDS)]
    # no figure reads the stopped clock here
    return Plan(start=1, ops=ops, standby=1e-9, step=FIXED_STEP)


def short_read():
    """Calibration, then the four words of rows 14 and 15 written and read once each."""
    ops = [("w", a, word, "slow") for a, word in SLOW.items()]
    ops += [("r", a, None, "slow") for a in SLOW]
    return Plan(start=10, ops=ops, reset_release=FIRST_EDGE + PERIOD + 0.75 * PERIOD,
                standby=1e-9)


def energy():
    """Checkerboard on words 0 to 3, then reads that toggle every dout bit three times."""
    ops = [("w", a, checkerboard(a), "checkerboard") for a in range(4)]
    ops += [("r", a, None, "checkerboard") for a in toggle_order()[:4] * 3]
    return Plan(start=1, ops=ops)


# ----------------------------------------------------------------------------
# Recorded runs
# ----------------------------------------------------------------------------

RAMP = 1e-6             # supply from 0 to vdd in the power-up run
INTERRUPTED = 31        # every address bit set, so a mix with the sequencer's 0 lands elsewhere


class ResetPlan(Plan):
    """A plan that starts from preset words and takes a second reset `advance` before one write's edge."""

    def __init__(self, start, ops, reset_release, preset, interrupted):
        super().__init__(start, ops, reset_release)
        self.preset, self.interrupted = dict(preset), interrupted

    @property
    def reset_edge(self):
        return self.edge(self.start + self.interrupted)

    @property
    def second_release(self):
        return self.reset_edge + PERIOD + 0.75 * PERIOD

    def expected_reads(self):
        """As Plan's, from the preset words; the interrupted write leaves its word open (None)."""
        memory, reads = dict(self.preset), []
        for index, (time, kind, address, data, tag) in enumerate(self.accesses()):
            if kind == "w":
                memory[address] = None if index == self.interrupted else data
            elif kind == "r":
                reads.append((time, address, memory.get(address), tag))
        return reads


def reset_near_edge():
    """Write word 5, reset ahead of the next write's edge, recalibrate, read every word, rewrite all 32."""
    preset = {a: unique_word(a) for a in range(WORDS)}
    ops = [("w", 5, preset[5] ^ 0xFF, "before"),
           ("w", INTERRUPTED, preset[INTERRUPTED] ^ 0xFF, "interrupted")]
    # idle cycles for the recalibration, with the same spacing as the march's first one
    ops += [("i", 0, None, "calibration")] * 9
    ops += [("r", a, None, "kept") for a in range(WORDS)]
    ops += [("w", a, preset[a] ^ 0xFF, "rewritten") for a in range(WORDS)]
    ops += [("r", a, None, "rewritten") for a in range(WORDS)]
    return ResetPlan(start=10, ops=ops, reset_release=FIRST_EDGE + PERIOD + 0.75 * PERIOD,
                     preset=preset, interrupted=1)


def power_up():
    """Reset held through the supply ramp and two full-supply edges, then the march's distinct words."""
    first = math.ceil((RAMP - FIRST_EDGE) / PERIOD)
    ops = [("w", a, word, "unique") for a, word in UNIQUE.items()]
    ops += [("r", a, None, "unique") for a in UNIQUE]
    release = FIRST_EDGE + (first + 1) * PERIOD + 0.75 * PERIOD
    return Plan(start=first + 10, ops=ops, reset_release=release)


def write_stimulus(plan, path, with_reset, core, saves=True):
    lines = [
        "* " + "=" * 76,
        f"* {Path(path).name} : stimulus, generated by plan.py",
        "* " + "=" * 76,
        "* Generated file: edit benches/plan.py and run it again.",
        "",
        pwl("clk_src", clock_steps(plan.clock())),
    ]
    if with_reset:
        release = plan.reset_release
        lines.append(f"vreset reset 0 pwl(0 0 0.5n 0 0.6n {{vdd}} {release * 1e9:.4f}n {{vdd}} "
                     f"{(release + EDGE) * 1e9:.4f}n 0)")
    for pin, steps in plan.levels().items():
        lines.append(pwl(pin, steps))
    lines += ["", "* initial state"] + initial_state(plan, core)
    if saves:
        lines += ["", "* saved nodes"] + saved(core, reference=with_reset)
    lines += ["", f".tran {plan.step * 1e12:g}p {plan.stop * 1e9:.4f}n"]
    Path(path).write_text("\n".join(lines) + "\n")


def preset_state(contents, core):
    """.ic cards: each data word holds its preset value, the reference cell 1."""
    lines = []
    for address, data in sorted(contents.items()):
        for bit in range(8):
            cell = f"r{row(address)}c{2 * bit + (address & 1)}"
            stored = (data >> bit) & 1
            lines.append(f".ic v({core}.xarray.q_{cell})={{{'vdd' if stored else '0'}}} "
                         f"v({core}.xarray.qb_{cell})={{{'0' if stored else 'vdd'}}}")
    lines.append(f".ic v({core}.xarray.q_r0c16)={{vdd}} v({core}.xarray.qb_r0c16)=0")
    return lines


def inner_nodes(core, rows):
    """Reference cell, word lines and the storage nodes of the given rows."""
    nodes = [f"{core}.xarray.q_r0c16"] + [f"{core}.wl{r}" for r in range(16)]
    nodes += [f"{core}.xarray.q_r{r}c{c}" for r in rows for c in range(16)]
    return [".save " + " ".join(f"v({node})" for node in nodes[i:i + 6])
            for i in range(0, len(nodes), 6)]


def banner(path):
    return [
        "* " + "=" * 76,
        f"* {Path(path).name} : stimulus, generated by plan.py",
        "* " + "=" * 76,
        "* Generated file: edit benches/plan.py and run it again.",
        "",
    ]


def write_reset_stimulus(plan, path, core):
    """Stimulus of the reset-near-edge run; the deck's parameter advance (ns) places the second reset."""
    first, second = plan.reset_release, plan.second_release
    rise = plan.reset_edge * 1e9
    lines = banner(path) + [pwl("clk_src", clock_steps(plan.clock()))]
    # The second reset ramps exactly like the clock source, advance earlier.
    lines.append(f"vreset reset 0 pwl(0 0 0.5n 0 0.6n {{vdd}} {first * 1e9:.4f}n {{vdd}} "
                 f"{(first + EDGE) * 1e9:.4f}n 0\n"
                 f"+ {{({rise:.4f}-advance)*1e-9}} 0 {{({rise + EDGE * 1e9:.4f}-advance)*1e-9}} {{vdd}}\n"
                 f"+ {second * 1e9:.4f}n {{vdd}} {(second + EDGE) * 1e9:.4f}n 0)")
    for pin, steps in plan.levels().items():
        lines.append(pwl(pin, steps))
    lines += ["", "* initial state"] + preset_state(plan.preset, core)
    lines += ["", "* saved nodes"]
    lines += inner_nodes(core, sorted({row(5), row(INTERRUPTED)}))
    lines += ["", f".tran {plan.step * 1e12:g}p {plan.stop * 1e9:.4f}n"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_power_up_stimulus(plan, path, core):
    """Stimulus of the power-up run: both supplies ramp, reset follows them, and no cell is preset."""
    ramp = f"pwl(0 0 {RAMP * 1e9:.4f}n {{vdd}})"
    release = plan.reset_release
    lines = banner(path) + [
        "* supplies",
        f"vmacro vdd  0 {ramp}",
        f"vbench vddb 0 {ramp}",
        "",
        pwl("clk_src", clock_steps(plan.clock())),
        f"vreset reset 0 pwl(0 0 {RAMP * 1e9:.4f}n {{vdd}} {release * 1e9:.4f}n {{vdd}} "
        f"{(release + EDGE) * 1e9:.4f}n 0)",
    ]
    for pin, steps in plan.levels().items():
        lines.append(pwl(pin, steps))
    lines += ["", "* saved nodes"] + inner_nodes(core, [])
    lines += ["", f".tran {plan.step * 1e12:g}p {plan.stop * 1e9:.4f}n"]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    here = Path(__file__).parent
    write_stimulus(march(), here / "march_stimulus.spice", with_reset=True, core="xmacro.xcore")
    write_stimulus(fixed(), here / "fixed_stimulus.spice", with_reset=False, core="xcore")
    write_stimulus(short_read(), here / "short_read_stimulus.spice", with_reset=True,
                   core="xmacro.xcore", saves=False)
    write_stimulus(energy(), here / "energy_stimulus.spice", with_reset=False, core="xcore")
    write_reset_stimulus(reset_near_edge(), here / "reset_edge_stimulus.spice", core="xmacro.xcore")
    write_power_up_stimulus(power_up(), here / "power_up_stimulus.spice", core="xmacro.xcore")
    sys.exit(0)
