#!/usr/bin/env python3
# ============================================================================
# decks.py : runs the model's block decks at one corner
# ============================================================================
"""Compose a block deck with the corner's header and cells, run ngspice, read its figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    pass


def environment():
    """Header, cells and run folder of the corner, from signoff's variables."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise DeckError(f"{error.args[0]} is not set") from None


def compose(deck, header, netlist, params=None):
    """The deck's text with the corner header and cells after its title line, and each
    named .param line set to the value given; a name the deck does not set is an error."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise DeckError(f"{deck}: no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value}", body,
                              flags=re.MULTILINE)
        if count != 1:
            raise DeckError(f"{deck}: sets .param {name} {count} times")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def parse(text, names=None):
    """Figures printed as 'name = number'; every name asked for must be there."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    for name in names or []:
        if name not in figures:
            raise DeckError(f"figure {name} missing")
    return figures


def run(name, names, params=None, tag=None, deck_path=None, optional=()):
    """Run benches/model/NAME.sp (or deck_path) in its own folder. Every figure named must be
    printed; those and any optional ones printed are returned."""
    header, netlist, folder = environment()
    work = folder / (tag or name)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "run.sp"
    deck.write_text(compose(deck_path or DECKS / f"{name}.sp", header, netlist, params))
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (work / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {work / 'run.log'}")
    try:
        figures = parse(text, names)
    except DeckError as error:
        raise DeckError(f"{name}: {error}, see {work / 'run.log'}") from None
    return {key: value for key, value in figures.items() if key in names or key in optional}


if __name__ == "__main__":
    try:
        for key, value in run(sys.argv[1], sys.argv[2:]).items():
            print(f"{key} = {value:.6g}")
    except DeckError as error:
        print(f"decks: {error}", file=sys.stderr)
        sys.exit(1)
