"""Lookups in the sweep tables by interpolation."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from clue.devices.sweep import COLUMNS, QUANTITIES, Corner

# Quantities that grow exponentially with VGS and VSB in weak inversion
EXPONENTIAL = ("id", "gm", "gds")
HEADER_KEYS = ("device", "process", "temp", "w_um", "l_um", "vsb", "vds", "vgs")
GRID_TOLERANCE = 1e-6


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One bias point of one device, per 10 um of width as swept."""

    l: float
    vgs: float
    vds: float
    vsb: float
    width: float
    values: dict = field(repr=False)

    def __getitem__(self, name):
        return self.values[name]

    @property
    def gm_id(self):
        return self.values["gm"] / self.values["id"]

    @property
    def id_w(self):
        return self.values["id"] / self.width

    @property
    def gm_ro(self):
        return self.values["gm"] / self.values["gds"]

    @property
    def ft(self):
        return self.values["gm"] / (2 * math.pi * self.values["cgg"])


def _numbers(path, number, text):
    try:
        return tuple(float(word) for word in text.split())
    except ValueError as error:
        raise TableError(f"{path}:{number}: cannot read '{text}' as numbers") from error


def _gate_axis(path, number, text):
    match = re.fullmatch(r"\s*(\S+)\s+to\s+(\S+)\s+step\s+(\S+)\s*", text)
    if not match:
        raise TableError(f"{path}:{number}: the vgs line must read 'A to B step S', not '{text}'")
    start, stop, step = _numbers(path, number, " ".join(match.groups()))
    if step <= 0 or stop < start:
        raise TableError(f"{path}:{number}: the vgs axis {start} to {stop} step {step} is empty")
    count = int(round((stop - start) / step)) + 1
    return tuple(np.round(start + step * np.arange(count), 6))


def _axis(path, number, values, name):
    if not values or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TableError(f"{path}:{number}: the {name} axis must rise strictly, not {values}")
    return values


class Table:
    """The sweep of one device at one process and temperature."""

    def __init__(self, path, device, process, temp, width, lengths, body, drain, gates, data):
        self.path = Path(path)
        self.device = device
        self.process = process
        self.temp = temp
        self.width = width
        self.lengths = np.array(lengths)
        self.body = np.array(body)
        self.drain = np.array(drain)
        self.gates = np.array(gates)
        shape = (len(lengths), len(body), len(drain), len(gates))
        self.values = {name: data[:, 4 + index].reshape(shape) for index, name in enumerate(QUANTITIES)}

    @property
    def corner(self):
        return Corner(self.device, self.process, self.temp)

    def __repr__(self):
        return f"Table({self.path})"

    # Lookups

    def _length_index(self, l):
        matches = np.flatnonzero(np.isclose(self.lengths, l, rtol=0, atol=1e-9))
        if not len(matches):
            swept = ", ".join(f"{value:g}" for value in self.lengths)
            raise TableError(f"{self.path}: L = {l:g} um was not swept (swept: {swept} um)")
        return matches[0]

    def _bracket(self, axis, value, name, unit="V"):
        if not (axis[0] - GRID_TOLERANCE <= value <= axis[-1] + GRID_TOLERANCE):
            raise TableError(f"{self.path}: {name} = {value:g} {unit} is outside the swept "
                             f"{axis[0]:g} {unit} to {axis[-1]:g} {unit}")
        if len(axis) == 1:
            return 0, 0, 0.0
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        lower = upper - 1
        fraction = float(np.clip((value - axis[lower]) / (axis[upper] - axis[lower]), 0, 1))
        return lower, upper, fraction

    def curves(self, l, vds, vsb):
        """Every quantity against the swept VGS at one L, VDS and VSB."""
        index = self._length_index(l)
        body = self._bracket(self.body, vsb, "VSB")
        drain = self._bracket(self.drain, vds, "VDS")
        curves = {}
        for name, values in self.values.items():
            grid = values[index]
            # Interpolate linearly along VDS, where ID is close to linear even at the knee, and
            # exponentially along VSB, where ID follows VTH
            along_drain = [grid[b, drain[0]] * (1 - drain[2]) + grid[b, drain[1]] * drain[2] for b in body[:2]]
            if name in EXPONENTIAL and np.all(along_drain[0] > 0) and np.all(along_drain[1] > 0):
                curve = np.exp(np.log(along_drain[0]) * (1 - body[2]) + np.log(along_drain[1]) * body[2])
            else:
                curve = along_drain[0] * (1 - body[2]) + along_drain[1] * body[2]
            curves[name] = curve
        return curves

    def _at(self, curves, vgs, l, vds, vsb):
        lower, upper, fraction = self._bracket(self.gates, vgs, "VGS")
        values = {}
        for name, curve in curves.items():
            low, high = curve[lower], curve[upper]
            if name in EXPONENTIAL and low > 0 and high > 0:
                values[name] = math.exp(math.log(low) * (1 - fraction) + math.log(high) * fraction)
            else:
                values[name] = float(low * (1 - fraction) + high * fraction)
        return Point(l, float(vgs), vds, vsb, self.width, values)

    def point(self, l, vgs, vds, vsb=0.0):
        """The device at a given VGS, VDS and VSB (magnitudes)."""
        return self._at(self.curves(l, vds, vsb), vgs, l, vds, vsb)

    def at_gm_id(self, l, gm_id, vds, vsb=0.0):
        """The device at the VGS above weak inversion that gives this gm/ID."""
        curves = self.curves(l, vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = curves["gm"] / curves["id"]
        ratio = np.where(np.isfinite(ratio), ratio, -np.inf)
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not (falling[-1] <= gm_id <= falling[0]):
            raise TableError(f"{self.path}: gm/ID = {gm_id:g} /V is outside {falling[-1]:.3g} /V to "
                             f"{falling[0]:.3g} /V at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        step = int(np.argmax(falling <= gm_id))
        if step == 0:
            vgs = self.gates[peak]
        else:
            above, below = falling[step - 1], falling[step]
            fraction = (above - gm_id) / (above - below)
            vgs = self.gates[peak + step - 1] + fraction * (self.gates[peak + step] - self.gates[peak + step - 1])
        return self._at(curves, vgs, l, vds, vsb)

    def _crossing(self, curve, target, start, what, l, vds, vsb):
        """The VGS at which a rising curve first reaches target, at or above index start."""
        rising = curve[start:]
        if not (rising[0] <= target <= rising[-1]):
            raise TableError(f"{self.path}: {what} is outside {rising[0]:.4g} to {rising[-1]:.4g} "
                             f"at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        step = int(np.argmax(rising >= target))
        if step == 0:
            return float(self.gates[start])
        below, above = rising[step - 1], rising[step]
        low_gate, high_gate = self.gates[start + step - 1], self.gates[start + step]
        return float(low_gate + (target - below) / (above - below) * (high_gate - low_gate))

    def at_current(self, l, id_w, vds, vsb=0.0):
        """The device at the VGS that gives this drain current per um of width."""
        curves = self.curves(l, vds, vsb)
        current = np.maximum(curves["id"], 1e-30)
        target = id_w * self.width
        # Search on log ID, which rises with VGS and keeps the search even over decades
        vgs = self._crossing(np.log(current), math.log(target), 0, f"ID/W = {id_w:.4g} A/um", l, vds, vsb)
        return self._at(curves, vgs, l, vds, vsb)

    def at_vdsat(self, l, vdsat, vds, vsb=0.0):
        """The device at the VGS above the gm/ID peak where VDSAT reaches this value."""
        curves = self.curves(l, vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(curves["id"] > 0, curves["gm"] / curves["id"], -np.inf)
        start = int(np.argmax(ratio))
        vgs = self._crossing(curves["vdsat"], vdsat, start, f"VDSAT = {vdsat:g} V", l, vds, vsb)
        return self._at(curves, vgs, l, vds, vsb)

    def diode(self, l, id_w, vsb=0.0, tries=50):
        """A diode-connected device, VDS = VGS, at this current per um of width."""
        vds = float(np.clip(1.0, self.drain[0], self.drain[-1]))
        for _ in range(tries):
            point = self.at_current(l, id_w, vds, vsb)
            if abs(point.vgs - vds) < 1e-4:
                return point
            vds = point.vgs
        raise TableError(f"{self.path}: the diode at ID/W = {id_w:.4g} A/um did not settle in {tries} tries")

    def fit_k(self, l, vds, vsb=0.0, overdrive=(0.15, 0.35)):
        """Fit ID = K/2 (W/L) (VGS - VTH)^2 over the overdrive range; return K in A/V^2 and VTH."""
        curves = self.curves(l, vds, vsb)
        vth = float(np.median(curves["vth"]))
        over = self.gates - vth
        chosen = (over >= overdrive[0] - GRID_TOLERANCE) & (over <= overdrive[1] + GRID_TOLERANCE)
        if chosen.sum() < 3:
            raise TableError(f"{self.path}: fewer than three points between {overdrive[0]} V and "
                             f"{overdrive[1]} V of overdrive at L = {l:g} um")
        square = over[chosen] ** 2
        slope = float(np.sum(curves["id"][chosen] * square) / np.sum(square * square))
        return 2 * slope * l / self.width, vth


def load(path):
    """Read one sweep table, failing with the file and line on anything out of place."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such sweep table")
    lines = path.read_text().splitlines()

    header = {}
    number = 0
    for number, line in enumerate(lines, 1):
        if not line.startswith("#"):
            break
        match = re.match(r"#\s*(\w+):\s*(.*)$", line)
        if match and match.group(1) in HEADER_KEYS:
            header[match.group(1)] = (number, match.group(2).strip())
    else:
        raise TableError(f"{path}:{number}: the file ends inside its header")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise TableError(f"{path}: the header has no '{missing[0]}' line")
    if lines[number - 1].split(",") != list(COLUMNS):
        raise TableError(f"{path}:{number}: the column line must be '{','.join(COLUMNS)}'")

    device = header["device"][1]
    if device not in ("nfet", "pfet"):
        raise TableError(f"{path}:{header['device'][0]}: unknown device '{device}'")
    temp = _numbers(path, *header["temp"])
    width = _numbers(path, *header["w_um"])
    if len(temp) != 1 or len(width) != 1:
        raise TableError(f"{path}: temp and w_um must be single numbers")
    lengths = _axis(path, header["l_um"][0], _numbers(path, *header["l_um"]), "l_um")
    body = _axis(path, header["vsb"][0], _numbers(path, *header["vsb"]), "vsb")
    drain = _axis(path, header["vds"][0], _numbers(path, *header["vds"]), "vds")
    gates = _gate_axis(path, *header["vgs"])

    first = number + 1
    body_lines = lines[number:]
    expected = len(lengths) * len(body) * len(drain) * len(gates)
    for offset, line in enumerate(body_lines):
        if line.count(",") != len(COLUMNS) - 1:
            raise TableError(f"{path}:{first + offset}: {line.count(',') + 1} fields, not {len(COLUMNS)}")
    try:
        data = np.loadtxt(body_lines, delimiter=",", ndmin=2) if body_lines else np.empty((0, len(COLUMNS)))
    except ValueError:
        for offset, line in enumerate(body_lines):
            try:
                [float(word) for word in line.split(",")]
            except ValueError as error:
                raise TableError(f"{path}:{first + offset}: {error}") from error
        raise
    if len(data) != expected:
        raise TableError(f"{path}:{first + len(data) - 1}: the table ends after {len(data)} rows of {expected}; "
                         "it is truncated or has extra rows")
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if len(bad):
        raise TableError(f"{path}:{first + bad[0]}: a value that is not a number")

    grid = np.column_stack([axis.ravel() for axis in np.meshgrid(lengths, body, drain, gates, indexing="ij")])
    off_grid = np.flatnonzero(np.any(np.abs(data[:, :4] - grid) > GRID_TOLERANCE, axis=1))
    if len(off_grid):
        row = off_grid[0]
        raise TableError(f"{path}:{first + row}: expected l_um, vsb, vds, vgs = "
                         f"{', '.join(f'{value:g}' for value in grid[row])}")
    negative = np.flatnonzero(np.any(data[:, 4:] < 0, axis=1))
    if len(negative):
        raise TableError(f"{path}:{first + negative[0]}: a negative magnitude")

    return Table(path, device, header["process"][1], int(temp[0]), width[0], lengths, body, drain, gates, data)


class Tables:
    """The sweep tables in one folder, each read once."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self._loaded = {}

    def get(self, device, process, temp):
        corner = Corner(device, process, temp)
        if corner not in self._loaded:
            path = self.folder / f"{corner.name}.csv"
            if not path.is_file():
                raise TableError(f"{path}: no sweep table for {device} at {process}, {temp} C; run `clue sweep`")
            table = load(path)
            if (table.device, table.process, table.temp) != (device, process, temp):
                raise TableError(f"{path}: holds {table.device} at {table.process}, {table.temp} C, "
                                 f"not {device} at {process}, {temp} C")
            self._loaded[corner] = table
        return self._loaded[corner]


def extreme(values, greatest):
    """The key of the greatest or least value of a mapping; a tie at the extreme is an error."""
    if not values:
        raise TableError("no values to choose from")
    ordered = sorted(values.items(), key=lambda item: item[1], reverse=greatest)
    if len(ordered) > 1 and ordered[0][1] == ordered[1][1]:
        raise TableError(f"{ordered[0][0]} and {ordered[1][0]} tie at {ordered[0][1]:g}")
    return ordered[0][0]


def write_slice(table, out, l, body, drain, gates, command):
    """Write part of a table in the same format, for the unit tests."""
    from clue.devices.sweep import header as sweep_header

    length = table._length_index(l)
    body_index = [int(np.flatnonzero(np.isclose(table.body, value))[0]) for value in body]
    drain_index = [int(np.flatnonzero(np.isclose(table.drain, value))[0]) for value in drain]
    gate_index = np.flatnonzero((table.gates >= gates[0] - GRID_TOLERANCE) & (table.gates <= gates[1] + GRID_TOLERANCE))
    rows = []
    for b in body_index:
        for d in drain_index:
            for g in gate_index:
                rows.append([l, table.body[b], table.drain[d], table.gates[g]]
                            + [table.values[name][length, b, d, g] for name in QUANTITIES])
    step = table.gates[1] - table.gates[0]
    text = sweep_header(table.corner).splitlines()
    replaced = {
        "# l_um:": f"# l_um: {l:g}",
        "# vsb:": "# vsb: " + " ".join(f"{value:g}" for value in body),
        "# vds:": "# vds: " + " ".join(f"{value:g}" for value in drain),
        "# vgs:": f"# vgs: {table.gates[gate_index[0]]:g} to {table.gates[gate_index[-1]]:g} step {step:g}",
    }
    text = [next((new for old, new in replaced.items() if line.startswith(old)), line) for line in text]
    text.insert(1, f"# a slice of {table.path.name}, written by `{command}`")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(out, np.array(rows), delimiter=",", fmt="%.6g", header="\n".join(text), comments="")
