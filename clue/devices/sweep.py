"""ngspice sweeps of the kit's 5 V devices."""

import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clue import spice
from clue.design import MODELS

DEVICES = ("nfet", "pfet")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

WIDTH = 10.0
LENGTHS = (0.5, 0.8, 1.0, 2.0, 4.0, 8.0)
# VSB reaches 1.0 V for the input pair, whose source sits up to 0.8 V above its body at VDD/2
BODY = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
GATE_STEP = 0.01
GATE_MAX = 3.3

# Linear interpolation of ID between these VDS points stays within 2 % of a
# direct operating point; the knee of a strongly driven device needs the
# fine steps at low VDS.
DRAIN = tuple(
    [round(0.1 + 0.025 * step, 3) for step in range(9)]
    + [round(0.35 + 0.05 * step, 2) for step in range(6)]
    + [round(0.7 + 0.1 * step, 1) for step in range(6)]
    + [round(1.4 + 0.2 * step, 1) for step in range(10)]
    + [3.3]
)

QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd")
COLUMNS = ("l_um", "vsb", "vds", "vgs") + QUANTITIES
LIBRARY = "libs.tech/combined/sky130.lib.spice"


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    device: str
    process: str
    temp: int

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.device}_{self.process}_{temp}c"


def gate_points():
    return np.round(np.arange(0, round(GATE_MAX / GATE_STEP) + 1) * GATE_STEP, 3)


def all_corners():
    return [Corner(device, process, temp) for device in DEVICES for process in PROCESSES for temp in TEMPERATURES]


def kit_library(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / LIBRARY
    if not library.is_file():
        raise SweepError(f"{library}: the kit's ngspice library is missing")
    return library


def probe(index, device, quantity):
    return f"@m.x{index}.m{MODELS[device]}[{quantity}]"


def deck(corner, library):
    """Return an ngspice deck that sweeps one device at one process and temperature."""
    model = MODELS[corner.device]
    # A pfet is swept with its terminals below the grounded source
    sign = 1 if corner.device == "nfet" else -1
    lines = [
        f"* clue sweep of {model}, {corner.process}, {corner.temp} C",
        f'.lib "{library}" {corner.process}',
        f".temp {corner.temp}",
        "vg g 0 0",
        f"vd d 0 {sign * DRAIN[0]}",
        "vb b 0 0",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(f"x{index} d g 0 b {model} w={WIDTH:g} l={length:g}")

    vectors = " ".join(probe(index, corner.device, quantity)
                       for index in range(len(LENGTHS)) for quantity in QUANTITIES)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set appendwrite",
        f"save {vectors}",
    ]
    for body in BODY:
        lines.append(f"alter vb dc = {-sign * body:g}")
        for drain in DRAIN:
            lines.append(f"alter vd dc = {sign * drain:g}")
            lines.append(f"dc vg 0 {sign * GATE_MAX:g} {sign * GATE_STEP:g}")
            lines.append(f"wrdata sweep.txt {vectors}")
            lines.append("destroy all")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def to_table(raw, corner):
    """Turn ngspice's wrdata output into the rows of a table, every value a magnitude."""
    gates = gate_points()
    width = 1 + len(LENGTHS) * len(QUANTITIES)
    expected = len(BODY) * len(DRAIN) * len(gates)
    if raw.ndim != 2 or raw.shape != (expected, width):
        raise SweepError(f"{corner.name}: ngspice wrote {raw.shape} values, not {(expected, width)}")
    if not np.all(np.isfinite(raw)):
        raise SweepError(f"{corner.name}: ngspice wrote a value that is not a number")

    data = raw.reshape(len(BODY), len(DRAIN), len(gates), width)
    sweep_gates = np.abs(data[..., 0])
    if not np.allclose(sweep_gates, gates[None, None, :], atol=1e-6):
        raise SweepError(f"{corner.name}: the gate sweep is not the grid 0 V to {GATE_MAX} V")

    rows = []
    for index, length in enumerate(LENGTHS):
        block = data[..., 1 + index * len(QUANTITIES):1 + (index + 1) * len(QUANTITIES)]
        body, drain, gate = np.meshgrid(BODY, DRAIN, gates, indexing="ij")
        values = np.abs(block)
        rows.append(np.column_stack([
            np.full(body.size, length), body.ravel(), drain.ravel(), gate.ravel(),
            values.reshape(-1, len(QUANTITIES)),
        ]))
    return np.vstack(rows)


def header(corner):
    return "\n".join([
        f"# clue sweep of {MODELS[corner.device]} at {corner.process}, {corner.temp} C, W = {WIDTH:g} um",
        "# written by `clue sweep`; every value is a magnitude in SI units, as ngspice reports it for the device inside the kit's subcircuit",
        f"# device: {corner.device}",
        f"# process: {corner.process}",
        f"# temp: {corner.temp}",
        f"# w_um: {WIDTH:g}",
        "# l_um: " + " ".join(f"{value:g}" for value in LENGTHS),
        "# vsb: " + " ".join(f"{value:g}" for value in BODY),
        "# vds: " + " ".join(f"{value:g}" for value in DRAIN),
        f"# vgs: 0 to {GATE_MAX:g} step {GATE_STEP:g}",
        ",".join(COLUMNS),
    ])


def write_table(path, table, corner):
    np.savetxt(path, table, delimiter=",", fmt="%.6g", header=header(corner), comments="")


def run_corner(corner, out, library):
    """Sweep one corner in its own folder and write out/<corner>.csv."""
    folder = out / "runs" / corner.name
    shutil.rmtree(folder, ignore_errors=True)
    start = time.monotonic()
    try:
        spice.batch(deck(corner, library), folder, "sweep")
    except spice.SpiceError as error:
        raise SweepError(f"{corner.name}: {error}") from error

    raw_path = folder / "sweep.txt"
    if not raw_path.is_file():
        raise SweepError(f"{corner.name}: ngspice wrote no {raw_path}")
    try:
        raw = np.loadtxt(raw_path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{raw_path}: {error}") from error
    table = to_table(raw, corner)
    path = out / f"{corner.name}.csv"
    write_table(path, table, corner)
    raw_path.unlink()
    return path, time.monotonic() - start


def say(text):
    print(text, flush=True)


def run(out, jobs=None, corners=None, pdk_root=None, report=say):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    library = kit_library(pdk_root)
    corners = corners or all_corners()
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(corners)))
    report(f"clue sweep: {len(corners)} runs on {jobs} workers into {out}")

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_corner, corner, out, library): corner for corner in corners}
        failures = []
        for future, corner in futures.items():
            try:
                path, seconds = future.result()
                report(f"  {corner.name}: {path.name} in {seconds:.1f} s")
            except SweepError as error:
                failures.append(str(error))
                report(f"  {corner.name}: failed: {error}")
    if failures:
        raise SweepError(f"{len(failures)} of {len(corners)} sweeps failed: " + "; ".join(failures))
    report(f"clue sweep: {len(corners)} tables in {time.monotonic() - start:.0f} s")
    return [out / f"{corner.name}.csv" for corner in corners]
