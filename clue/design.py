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

# cap_mim_m3_1: its model and drawn limits, um, and its capacitance per um^2 and per um of perimeter, fF
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIDE = (2.0, 30.0)
MIM_AREA = 2.0
MIM_PERIMETER = 0.19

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
class Output:
    """The grounded MIM capacitor at OUT, in units of one drawn size, and the least load that holds the
    phase margin with it."""

    mim_units: int = 0
    mim_w: float = 0.0
    mim_l: float = 0.0
    least_load_pf: float = 0.0

    @property
    def mim_pf(self):
        return self.mim_units * mim_capacitance(self.mim_w, self.mim_l) * 1e12


def mim_capacitance(w, l):
    """cap_mim_m3_1 of w x l um, in F, from the area and perimeter figures of the kit's device generator."""
    return (MIM_AREA * w * l + MIM_PERIMETER * 2 * (w + l)) * 1e-15


@dataclass(frozen=True)
class Design:
    path: Path
    ibias_ua: float
    devices: dict
    plan: object = None
    output: Output = Output()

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
    output = read_output(path, data)
    plan = None
    if "layout" in data:
        # Import here, because the plan takes its rails from this module
        from clue.layout import plan as layout_plan

        try:
            plan = layout_plan.parse(data, path)
        except layout_plan.PlanError as error:
            raise DesignError(str(error)) from error
    return Design(path, ibias, devices, plan, output)


def read_output(path, data):
    """The [output] table, which a design without a MIM at OUT may leave out."""
    table = data.get("output")
    if table is None:
        return Output()
    if not isinstance(table, dict):
        raise DesignError(f"{path}: [output] is not a table")
    unknown = sorted(set(table) - {"mim_units", "mim_w", "mim_l", "least_load_pf"})
    if unknown:
        raise DesignError(f"{path}: unknown key output.{unknown[0]}")
    units = table.get("mim_units", 0)
    if isinstance(units, bool) or not isinstance(units, int) or units < 0:
        raise DesignError(f"{path}: output.mim_units must be a whole number of 0 or more, not {units!r}")
    least = table.get("least_load_pf", 0.0)
    if isinstance(least, bool) or not isinstance(least, (int, float)) or not math.isfinite(least) or least < 0:
        raise DesignError(f"{path}: output.least_load_pf must be a number of 0 or more, not {least!r}")
    if not units:
        if "mim_w" in table or "mim_l" in table:
            raise DesignError(f"{path}: output.mim_w and mim_l need mim_units of 1 or more")
        return Output(least_load_pf=float(least))
    sides = []
    for key in ("mim_w", "mim_l"):
        value = _number(path, "output", table, key, float)
        if not MIM_SIDE[0] <= value <= MIM_SIDE[1]:
            raise DesignError(f"{path}: output.{key} is {value:g} um, outside the kit's {MIM_SIDE[0]:g} to "
                              f"{MIM_SIDE[1]:g} um")
        sides.append(value)
    return Output(units, sides[0], sides[1], float(least))
