"""The floorplan's expectations, from the [layout] table of a design file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from clue.design import RAILS as DEVICE_RAILS

RINGS = {"n-tap": "pfet", "p-tap": "nfet"}
RAILS = {ring: DEVICE_RAILS[device] for ring, device in RINGS.items()}
ARRANGEMENTS = ("interleaved", "mirrored")


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    number: int
    ring: str
    lines: tuple

    @property
    def device_type(self):
        return RINGS[self.ring]

    @property
    def rail(self):
        return RAILS[self.ring]


@dataclass(frozen=True)
class Line:
    name: str
    devices: tuple
    left: int
    right: int
    arrangement: str


@dataclass(frozen=True)
class Plan:
    path: Path
    rows: tuple
    lines: dict

    def row_of(self, line):
        return next(row for row in self.rows if line in row.lines)

    def dummies(self, line):
        """Dummies at the left and right end of a line; a line that is not listed has none."""
        entry = self.lines.get(line)
        return (entry.left, entry.right) if entry else (0, 0)


def _whole(path, where, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise PlanError(f"{path}: {where} must be a whole number of {least} or more, not {value!r}")
    return value


def _names(path, where, value):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        raise PlanError(f"{path}: {where} must be a list of names, not {value!r}")
    if len(set(value)) != len(value):
        raise PlanError(f"{path}: {where} names one line twice")
    return tuple(value)


def _entry(path, where, table, keys):
    if not isinstance(table, dict):
        raise PlanError(f"{path}: {where} is not a table")
    extra = sorted(set(table) - set(keys))
    if extra:
        raise PlanError(f"{path}: {where} has an unknown key '{extra[0]}'")
    return table


def parse(data, path):
    layout = data.get("layout")
    if not isinstance(layout, dict):
        raise PlanError(f"{path}: no [layout] table")
    unknown = sorted(set(layout) - {"row", "line"})
    if unknown:
        raise PlanError(f"{path}: unknown key layout.{unknown[0]}")
    rows_table = layout.get("row")
    if not isinstance(rows_table, list) or not rows_table:
        raise PlanError(f"{path}: no [[layout.row]] entries")

    rows = []
    for index, table in enumerate(rows_table, 1):
        where = f"layout.row {index}"
        _entry(path, where, table, ("number", "ring", "lines"))
        number = _whole(path, f"{where}.number", table.get("number"), 1)
        if number != index:
            raise PlanError(f"{path}: {where} is numbered {number}; rows run from 1 at the top down")
        ring = table.get("ring")
        if ring not in RINGS:
            raise PlanError(f"{path}: {where}.ring must be one of {', '.join(RINGS)}, not {ring!r}")
        rows.append(Row(number, ring, _names(path, f"{where}.lines", table.get("lines"))))
    all_lines = [line for row in rows for line in row.lines]
    if len(set(all_lines)) != len(all_lines):
        raise PlanError(f"{path}: a line is named in two rows")

    lines = {}
    for index, table in enumerate(layout.get("line", []), 1):
        where = f"layout.line {index}"
        _entry(path, where, table, ("name", "devices", "arrangement", "dummies"))
        name = table.get("name")
        if name not in all_lines:
            raise PlanError(f"{path}: {where} names line {name!r}, which no row holds")
        if name in lines:
            raise PlanError(f"{path}: line {name} is listed twice")
        dummies = table.get("dummies")
        if not isinstance(dummies, list) or len(dummies) != 2:
            raise PlanError(f"{path}: {where}.dummies must be [left, right], not {dummies!r}")
        left, right = (_whole(path, f"{where}.dummies", value, 0) for value in dummies)
        arrangement = table.get("arrangement")
        if arrangement not in ARRANGEMENTS:
            raise PlanError(f"{path}: {where}.arrangement must be one of {', '.join(ARRANGEMENTS)}, "
                            f"not {arrangement!r}")
        devices = _names(path, f"{where}.devices", table.get("devices"))
        if len(devices) != 2:
            raise PlanError(f"{path}: {where}.devices must name the two devices of a matched pair, not {devices!r}")
        lines[name] = Line(name, devices, left, right, arrangement)
    return Plan(Path(path), tuple(rows), lines)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: no such design file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: {error}") from error
    return parse(data, path)


def text(plan):
    """The [layout] table as TOML, for `clue size` to carry into the design file."""
    lines = []
    for row in plan.rows:
        names = ", ".join(f'"{name}"' for name in row.lines)
        lines += ["[[layout.row]]", f"number = {row.number}", f'ring = "{row.ring}"', f"lines = [{names}]", ""]
    for line in plan.lines.values():
        devices = ", ".join(f'"{name}"' for name in line.devices)
        lines += ["[[layout.line]]", f'name = "{line.name}"', f"devices = [{devices}]",
                  f'arrangement = "{line.arrangement}"', f"dummies = [{line.left}, {line.right}]", ""]
    return "\n".join(lines).rstrip() + "\n"
