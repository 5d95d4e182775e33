"""Device sizes of a block, read from design/*.toml."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

CELL = "ota"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
# The rail that each device type's body, dummies and guard ring sit on
RAILS = {"pfet": "VDD", "nfet": "VSS"}

# Drawn limits of both 5 V devices in the kit
MIN_W = 0.42
MIN_L = 0.5

OTA_DEVICES = (
    "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11",
    "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8",
)


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    fingers: int
    units: int

    @property
    def model(self):
        return MODELS[self.type]

    @property
    def unit_width(self):
        return self.w * self.fingers

    @property
    def total_width(self):
        return self.w * self.fingers * self.units


@dataclass(frozen=True)
class Design:
    path: Path
    ibias_ua: float
    devices: dict
    plan: object = None

    def __getitem__(self, name):
        return self.devices[name]


def _number(path, where, table, key, kind):
    if key not in table:
        raise DesignError(f"{path}: {where} has no '{key}'")
    value = table[key]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"{path}: {where}.{key} must be a whole number of 1 or more, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{path}: {where}.{key} must be a positive number, not {value!r}")
    return float(value)


def load(path, names=OTA_DEVICES):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error

    reference = data.get("reference")
    if not isinstance(reference, dict):
        raise DesignError(f"{path}: no [reference] table")
    ibias = _number(path, "reference", reference, "ibias_ua", float)

    tables = data.get("device")
    if not isinstance(tables, dict):
        raise DesignError(f"{path}: no [device.*] tables")
    missing = [name for name in names if name not in tables]
    if missing:
        raise DesignError(f"{path}: no size for {', '.join(missing)}")
    unknown = [name for name in tables if name not in names]
    if unknown:
        raise DesignError(f"{path}: unknown device {', '.join(unknown)}")

    devices = {}
    for name in names:
        table = tables[name]
        where = f"device.{name}"
        kind = table.get("type")
        if kind not in MODELS:
            raise DesignError(f"{path}: {where}.type must be one of {', '.join(MODELS)}, not {kind!r}")
        w = _number(path, where, table, "w", float)
        l = _number(path, where, table, "l", float)
        if w < MIN_W or l < MIN_L:
            raise DesignError(f"{path}: {where} is {w}/{l} um, under the kit's {MIN_W}/{MIN_L} um")
        devices[name] = Device(
            name, kind, w, l,
            _number(path, where, table, "fingers", int),
            _number(path, where, table, "units", int),
        )
    plan = None
    if "layout" in data:
        # Import here, because the plan takes its rails from this module
        from clue.layout import plan as layout_plan

        try:
            plan = layout_plan.parse(data, path)
        except layout_plan.PlanError as error:
            raise DesignError(str(error)) from error
    return Design(path, ibias, devices, plan)
