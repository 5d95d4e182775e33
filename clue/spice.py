"""ngspice in batch mode."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAMED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
FIGURE = re.compile(rf"^{NUMBER}$")
# A .meas result with its interval or instant, as ngspice prints it
MEASURE = re.compile(rf"^{NUMBER}(?:\s+(?:at|with|from|to|targ|trig)=\s*{NUMBER})+$")
NOT_FINITE = re.compile(r"^[-+]?(?:nan|inf(?:inity)?)$", re.IGNORECASE)
# ngspice can run an error message onto the end of a number, so no word boundary leads "error"
ERROR_LINE = re.compile(r"error\b|\baborted\b|singular matrix|timestep too small", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def library(process, pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"{path}: the kit's ngspice library is missing")
    return f'.lib "{path}" {process}'


def execute(deck, folder, name="run"):
    """Run a deck with one thread in its own folder; return ngspice's exit status and output.

    A run is bounded by its own points and ngspice's iteration limits, never by the clock.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, errors="replace")
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    return result.returncode, output


def errors(output):
    # Skip the title that ngspice echoes, which may name an error that the deck measures
    return [line.strip() for line in output.splitlines()
            if ERROR_LINE.search(line) and not line.startswith("Circuit: ")]


def batch(deck, folder, name="run"):
    """Run a deck and return its output; a non-zero exit or an error line fails."""
    status, output = execute(deck, folder, name)
    where = Path(folder) / f"{name}.sp"
    if status != 0:
        raise SpiceError(f"{where}: ngspice exited with status {status}, see {name}.log")
    found = errors(output)
    if found:
        raise SpiceError(f"{where}: ngspice said '{found[0]}'")
    return output


def run(deck, folder, name="run"):
    """Run a deck and return what it printed as name = value figures."""
    return figures(batch(deck, folder, name), f"{Path(folder) / name}.log")


def figures(output, where):
    """Each name = value line of the output; a named line that is not one finite number fails."""
    found = {}
    lines = {}
    for number, line in enumerate(output.splitlines(), 1):
        match = NAMED.match(line)
        if not match:
            continue
        name, text = match.groups()

        # Skip .meas results with an interval, because the decks echo each figure they need at another precision
        if MEASURE.match(text):
            continue
        if not FIGURE.match(text) and not NOT_FINITE.match(text):
            raise SpiceError(f"{where}:{number}: cannot read '{line.strip()}' as one number")
        value = float(text)
        if not math.isfinite(value):
            raise SpiceError(f"{where}:{number}: '{line.strip()}' is not a finite number")
        if name in found and found[name] != value:
            first, earlier = lines[name]
            raise SpiceError(f"{where}:{number}: '{line.strip()}' differs from '{earlier}' on line {first}")
        found[name] = value
        lines.setdefault(name, (number, line.strip()))
    return found
