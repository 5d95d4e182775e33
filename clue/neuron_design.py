"""Neuron sizes, read from design/neuron.toml."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from clue import design as ota_design
from clue.design import MIM_SIDE, MIN_L, MIN_W, Design, DesignError, Device

ROOT = Path(__file__).resolve().parents[1]

# Every sized device and its type
DEVICES = {
    "MSN": "nfet", "MSP": "pfet", "MLK": "nfet", "MLR": "nfet",
    "MC1": "nfet", "MC2": "nfet", "MC3": "pfet", "MC4": "pfet", "MC5": "pfet", "MC6": "pfet",
    "MC7": "nfet", "MC8": "nfet", "MC9": "nfet", "MC10": "pfet", "MC11": "nfet",
    "MT1": "nfet", "MT2": "nfet", "MT3": "pfet", "MT4": "pfet", "MT5": "pfet", "MT6": "nfet", "MT7": "nfet",
    "INV_N": "nfet", "INV_P": "pfet", "NOR_N": "nfet", "NOR_P": "pfet",
}
DEVICE_KEYS = ("type", "w", "l", "fingers", "units")
LEVELS = ("v_reset", "v_threshold", "ibias_ua", "icmp_ua", "itimer_ua", "ileak_na")
CAPACITORS = ("membrane", "timer_cap")
CAPACITOR_KEYS = ("units", "w", "l")
TABLES = ("ota", "ports", *CAPACITORS, "device")

# Subcircuits of the neuron, which the OTA's cell must not shadow
CELLS = ("inv", "nor2", "integrator", "comparator", "timer", "neuron")
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Capacitor:
    units: int
    w: float
    l: float


@dataclass(frozen=True)
class Neuron:
    path: Path
    ota_source: str
    ota: Design
    cell: str
    ports: dict
    membrane: Capacitor
    timer_cap: Capacitor
    devices: dict

    def __getitem__(self, name):
        return self.devices[name]


def _table(path, data, where):
    table = data.get(where)
    if table is None:
        raise DesignError(f"{path}: no [{where}] table")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: {where} must be a table, not {table!r}")
    return table


def _keys(path, table, where, keys):
    missing = [key for key in keys if key not in table]
    if missing:
        raise DesignError(f"{path}: {where}.{missing[0]} is missing")
    unknown = [key for key in table if key not in keys]
    if unknown:
        raise DesignError(f"{path}: unknown key {where}.{unknown[0]}")


def _whole(path, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{path}: {key} must be a whole number of 1 or more, not {value!r}")
    return value


def _positive(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{path}: {key} must be a positive number, not {value!r}")
    return float(value)


def _least(path, key, value, least):
    value = _positive(path, key, value)
    if value < least:
        raise DesignError(f"{path}: {key} is {value:g} um, under the kit's least {least:g} um")
    return value


def _side(path, key, value):
    value = _positive(path, key, value)
    if not MIM_SIDE[0] <= value <= MIM_SIDE[1]:
        raise DesignError(f"{path}: {key} is {value:g} um, outside the kit's {MIM_SIDE[0]:g} to {MIM_SIDE[1]:g} um")
    return value


def _text(path, key, value):
    if not isinstance(value, str) or not value.strip():
        raise DesignError(f"{path}: {key} must be a name in quotes, not {value!r}")
    return value


def read_ota(path, data):
    table = _table(path, data, "ota")
    _keys(path, table, "ota", ("design", "cell"))
    source = _text(path, "ota.design", table["design"])
    cell = _text(path, "ota.cell", table["cell"])
    if not CELL_NAME.fullmatch(cell) or cell.lower() in CELLS:
        raise DesignError(f"{path}: ota.cell must be a subcircuit name other than {', '.join(CELLS)}, not {cell!r}")

    # Read a relative name from the project's root, where the Makefile runs, so that the
    # file gives the same OTA whatever folder the command starts in
    ota_path = Path(source)
    if not ota_path.is_absolute():
        ota_path = ROOT / ota_path
    if not ota_path.is_file():
        raise DesignError(f"{path}: ota.design names {source}, which is not there")
    return source, ota_design.load(ota_path), cell


def read_ports(path, data, source, ota):
    table = _table(path, data, "ports")
    _keys(path, table, "ports", LEVELS)
    ports = {key: _positive(path, f"ports.{key}", table[key]) for key in LEVELS}
    if ports["v_threshold"] >= ports["v_reset"]:
        raise DesignError(f"{path}: ports.v_threshold is {ports['v_threshold']:g} V, not under "
                          f"ports.v_reset of {ports['v_reset']:g} V")
    if not math.isclose(ports["ibias_ua"], ota.ibias_ua, rel_tol=1e-9):
        raise DesignError(f"{path}: ports.ibias_ua is {ports['ibias_ua']:g} uA, but the OTA of {source} "
                          f"is sized for {ota.ibias_ua:g} uA")
    return ports


def read_capacitor(path, data, name):
    table = _table(path, data, name)
    _keys(path, table, name, CAPACITOR_KEYS)
    return Capacitor(
        _whole(path, f"{name}.units", table["units"]),
        _side(path, f"{name}.w", table["w"]),
        _side(path, f"{name}.l", table["l"]),
    )


def read_devices(path, data):
    tables = _table(path, data, "device")
    missing = [name for name in DEVICES if name not in tables]
    if missing:
        raise DesignError(f"{path}: device.{missing[0]} is missing")
    unknown = [name for name in tables if name not in DEVICES]
    if unknown:
        raise DesignError(f"{path}: unknown device device.{unknown[0]}")

    devices = {}
    for name, kind in DEVICES.items():
        where = f"device.{name}"
        table = tables[name]
        if not isinstance(table, dict):
            raise DesignError(f"{path}: {where} must be a table, not {table!r}")
        _keys(path, table, where, DEVICE_KEYS)
        if table["type"] != kind:
            raise DesignError(f"{path}: {where}.type must be {kind!r}, not {table['type']!r}")
        devices[name] = Device(
            name, kind,
            _least(path, f"{where}.w", table["w"], MIN_W),
            _least(path, f"{where}.l", table["l"], MIN_L),
            _whole(path, f"{where}.fingers", table["fingers"]),
            _whole(path, f"{where}.units", table["units"]),
        )
    return devices


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    unknown = [key for key in data if key not in TABLES]
    if unknown:
        raise DesignError(f"{path}: unknown table [{unknown[0]}]")

    source, ota, cell = read_ota(path, data)
    return Neuron(
        path, source, ota, cell,
        read_ports(path, data, source, ota),
        read_capacitor(path, data, "membrane"),
        read_capacitor(path, data, "timer_cap"),
        read_devices(path, data),
    )
