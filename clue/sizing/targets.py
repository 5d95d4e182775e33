"""Sizing targets."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from clue.devices.sweep import LENGTHS
from clue.layout import plan


class SizingError(ValueError):
    pass


SPECIFICATION = (
    "slew_v_us", "slew_margin_pct", "gb_mhz", "gb_margin_pct", "load_pf", "own_pf", "supply_ua",
    "vdd", "vss", "vout_min", "vout_max", "vin_min", "vin_max", "margin_mv", "fold_ratio", "ibias_ua", "offset_mv",
)
# Keys that a neuron's targets work out from their [neuron] table instead
NEURON_KEYS = ("slew_v_us", "gb_mhz", "load_pf", "supply_ua")
LENGTH_KEYS = ("M1", "M3", "M4", "M6", "M8", "M10", "MB5", "MB7")
UNIT_KEYS = ("M1",)
# I4 = I5 over I3, the range of step 2
FOLD_RATIOS = (1.2, 1.5)


@dataclass(frozen=True)
class Targets:
    path: Path
    slew: float          # V/s, the slew row with its margin
    load: float          # F, the bench's load and the output node's own
    gb: float            # Hz, the UGB row with its margin
    vdd: float
    vss: float
    vout_min: float
    vout_max: float
    vin_min: float
    vin_max: float
    margin: float        # V
    fold_ratio: float
    offset: float        # V
    lengths: dict        # um
    units: dict
    layout: plan.Plan    # the floorplan, carried into the design file
    slew_row: float = 0.0        # V/s
    gb_row: float = 0.0          # Hz
    bench_load: float = 0.0      # F
    supply_budget: float = 0.0   # A
    ibias_choices: tuple = ()    # A, the reference currents allowed
    # Chosen by clue.sizing.currents
    ibias: float = 0.0           # A
    tail_units: int = 0
    fold_units: int = 0
    # Chosen by clue.sizing.run where the load alone cannot hold the phase margin
    mim: float = 0.0             # F, a grounded MIM at OUT, counted in load
    # Set by clue.sizing.neuron: the pole of the closed reset switch into the inverting input, (corner, Hz)
    feedback: tuple = ()

    def length(self, name):
        """The channel length of a device, from the device that sets it for its group."""
        return self.lengths[GROUP.get(name, name)]


# Devices that take the length of another
GROUP = {
    "M2": "M1", "MB1": "M3", "MB2": "M3", "M5": "M4", "MB3": "M4",
    "M7": "M6", "MB8": "M6", "M9": "M8", "M11": "M10",
}


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}: specification.{key} must be a number, not {value!r}")
    return float(value)


def read(path):
    """The parsed targets file."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such targets file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from error


def load(path, derived=None):
    """The targets; a file with a [neuron] table needs derived, its values of NEURON_KEYS."""
    path = Path(path)
    data = read(path)

    # Read the specification
    table = data.get("specification", {})
    if not isinstance(table, dict):
        raise SizingError(f"{path}: [specification] is not a table")
    unknown = set(table) - set(SPECIFICATION)
    if unknown:
        raise SizingError(f"{path}: unknown key specification.{sorted(unknown)[0]}")
    if "neuron" in data:
        if derived is None:
            raise SizingError(f"{path}: holds a [neuron] table, so it sizes a neuron; give `clue size` the "
                              "--neuron file to write")
        given = [key for key in NEURON_KEYS if key in table]
        if given:
            raise SizingError(f"{path}: specification.{given[0]} is given as well as [neuron], which works it "
                              f"out; leave {', '.join(given)} out of [specification]")
        table = {**table, **derived}
    elif derived is not None:
        raise SizingError(f"{path}: no [neuron] table, so --neuron has nothing to size")
    numbers = {}
    for key in SPECIFICATION:
        if key not in table:
            raise SizingError(f"{path}: specification.{key} is missing")
        if key == "ibias_ua":
            continue
        numbers[key] = _number(path, key, table[key])
    choices = table["ibias_ua"]
    if not isinstance(choices, list) or not choices:
        raise SizingError(f"{path}: specification.ibias_ua must be a list of reference currents, not {choices!r}")
    choices = [_number(path, "ibias_ua", value) for value in choices]
    if any(value <= 0 for value in choices) or len(set(choices)) != len(choices):
        raise SizingError(f"{path}: specification.ibias_ua must list positive currents, each once")

    # Read the lengths, units and floorplan
    lengths = {}
    for key in LENGTH_KEYS:
        value = data.get("length", {}).get(key)
        if not isinstance(value, (int, float)) or not any(math.isclose(value, swept) for swept in LENGTHS):
            raise SizingError(f"{path}: length.{key} must be one of the swept lengths "
                              f"{', '.join(f'{swept:g}' for swept in LENGTHS)} um, not {value!r}")
        lengths[key] = float(value)
    units = {}
    for key in UNIT_KEYS:
        value = data.get("units", {}).get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"{path}: units.{key} must be a whole number of 1 or more, not {value!r}")
        units[key] = value
    if units["M1"] % 4:
        raise SizingError(f"{path}: units.M1 must be a multiple of four for the common-centroid quad")
    try:
        layout = plan.parse(data, path)
    except plan.PlanError as error:
        raise SizingError(str(error)) from error

    # Check the ranges
    if not numbers["vss"] < numbers["vout_min"] < numbers["vout_max"] < numbers["vdd"]:
        raise SizingError(f"{path}: the output range must lie between vss and vdd")
    if not numbers["vss"] < numbers["vin_min"] < numbers["vin_max"] <= numbers["vdd"]:
        raise SizingError(f"{path}: the input range must lie between vss and vdd")
    for key in ("slew_v_us", "load_pf", "gb_mhz", "margin_mv", "offset_mv", "supply_ua"):
        if numbers[key] <= 0:
            raise SizingError(f"{path}: specification.{key} must be positive")
    for key in ("slew_margin_pct", "gb_margin_pct", "own_pf"):
        if numbers[key] < 0:
            raise SizingError(f"{path}: specification.{key} must be zero or more")
    if not FOLD_RATIOS[0] <= numbers["fold_ratio"] <= FOLD_RATIOS[1]:
        raise SizingError(f"{path}: specification.fold_ratio must lie in 1.2 to 1.5, the range of step 2")

    return Targets(
        path=path,
        slew=numbers["slew_v_us"] * 1e6 * (1 + numbers["slew_margin_pct"] / 100),
        load=(numbers["load_pf"] + numbers["own_pf"]) * 1e-12,
        gb=numbers["gb_mhz"] * 1e6 * (1 + numbers["gb_margin_pct"] / 100),
        vdd=numbers["vdd"],
        vss=numbers["vss"],
        vout_min=numbers["vout_min"],
        vout_max=numbers["vout_max"],
        vin_min=numbers["vin_min"],
        vin_max=numbers["vin_max"],
        margin=numbers["margin_mv"] * 1e-3,
        fold_ratio=numbers["fold_ratio"],
        offset=numbers["offset_mv"] * 1e-3,
        lengths=lengths,
        units=units,
        layout=layout,
        slew_row=numbers["slew_v_us"] * 1e6,
        gb_row=numbers["gb_mhz"] * 1e6,
        bench_load=numbers["load_pf"] * 1e-12,
        supply_budget=numbers["supply_ua"] * 1e-6,
        ibias_choices=tuple(value * 1e-6 for value in choices),
    )
