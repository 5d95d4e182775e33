"""Bench decks run by the tests, on a stand-in or on the schematic netlist."""

import re
from pathlib import Path

from clue import spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "ota" / "ota.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def deck(bench, head=(), changes=()):
    """A bench deck with lines put after its title and text replaced where asked."""
    text = (ROOT / "benches" / bench).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    return "\n".join([title, *head, body])


def standin(path):
    return [f'.include "{path}"']


def schematic():
    """The kit at tt and the OTA's schematic netlist."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make netlist"
    return [spice.library("tt"), f'.include "{NETLIST}"']


def run(folder, name, text):
    """Run a deck with ngspice in folder and return its exit status, its output and the figures it printed."""
    status, output = spice.execute(text, folder, Path(name).stem)
    found = {name: float(value) for name, value in FIGURE.findall(output)}
    print(f"{name}: {found}")
    return status, output, found
