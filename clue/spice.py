"""ngspice in batch mode, for the project's own checks."""

import math
import os
import re
import subprocess
from pathlib import Path

TIME_LIMIT = 600
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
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


def run(deck, folder, name="run"):
    """Run a deck in its own folder and return what it printed as name = value figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder / name}.sp: ngspice ran past {TIME_LIMIT} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{folder / name}.sp: ngspice exited with {result.returncode}, see {name}.log")
    for line in output.splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"{folder / name}.sp: ngspice said '{line.strip()}'")
    return figures(output, f"{folder / name}.log")


def figures(output, where):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SpiceError(f"{where}: {match.group(1)} is not a number")
            found[match.group(1)] = value
    return found
