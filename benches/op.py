#!/usr/bin/env python3
# Operating point bench

import argparse
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

# Take the project's ngspice runner and netlist reader, since signoff runs this script by path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from clue import spice  # noqa: E402
from clue.design import CELL, PORTS  # noqa: E402
from clue.netlist import reader  # noqa: E402

BENCH_NETS = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "out", "OUT": "out", "IBIAS": "ibias"}
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
ADDRESSABLE = re.compile(r"[a-z][a-z0-9_]*")

SWEEP_START = 1.4
SWEEP_STEP = 0.05
SWEEP_HEADROOM = 0.6
BIAS_CURRENT = "10u"
LOAD_CAP = "3p"

DECLARED_DEFAULT = "build/ota/ota.layout.json"
SCHEMATIC_DEFAULT = "build/ota/ota.spice"
DECK_NAME = "op"
POINT_NAME = "op_point.txt"
SWEEP_NAME = "op_sweep.txt"


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclasses.dataclass(frozen=True)
class Margin:
    margin_mv: float
    device: Device
    inp: float


# Netlist

def parse_device(item):
    """A kit MOS device from an instance, None for other elements."""
    name = item.name
    if name[0] not in "xXmM" or not item.model:
        return None
    if not MOS_MODEL.fullmatch(item.model):
        if name[0] in "mM":
            raise BenchError(f"MOS device {name} uses model {item.model}, which is not a kit MOS model")
        return None
    if len(item.nodes) != 4:
        raise BenchError(f"cannot parse MOS device {name}: {len(item.nodes)} nodes where drain, gate, source "
                         f"and bulk are expected")
    drain, gate, source, bulk = item.nodes
    return Device(name.lower(), item.model.lower(), drain, gate, source, bulk)


def inner_mos(name, subcircuits, within=()):
    """Path to the first MOS device held in .subckt name or its children, None if it holds none."""
    if name in within:
        raise BenchError(f".subckt {name} instantiates itself")
    for item in subcircuits[name].instances:
        if item.name[0] in "mM" or (item.name[0] in "xX" and MOS_MODEL.fullmatch(item.model)):
            return item.name
        child = item.model.lower()
        if item.name[0] in "xX" and child in subcircuits:
            path = inner_mos(child, subcircuits, within + (name,))
            if path:
                return f"{item.name}.{path}"
    return None


def check_children(cell, subcircuits):
    # Fail on MOS devices in child subcircuits, since the bench sweeps and reads the cell's own alone
    for item in subcircuits[cell].instances:
        child = item.model.lower()
        if item.name[0] not in "xX" or MOS_MODEL.fullmatch(item.model) or child not in subcircuits:
            continue
        path = inner_mos(child, subcircuits, (cell,))
        if path:
            raise BenchError(f"instance {item.name} of .subckt {child} holds MOS device {item.name}.{path}, "
                             f"which the bench cannot reach; give the netlist of .subckt {cell} flat")


def parse_netlist(text, cell=CELL):
    """Return the ports of the cell and its MOS devices in netlist order."""
    try:
        subcircuits = reader.read(text)
    except reader.NetlistError as error:
        raise BenchError(str(error)) from None
    if cell not in subcircuits:
        raise BenchError(f"netlist holds no .subckt {cell}")
    check_children(cell, subcircuits)
    devices = [device for device in map(parse_device, subcircuits[cell].instances) if device is not None]
    if not devices:
        raise BenchError(f"no MOS devices found in .subckt {cell}")

    names = [device.name for device in devices]
    for device in devices:
        if not ADDRESSABLE.fullmatch(device.name):
            raise BenchError(f"device name {device.name} cannot be addressed in ngspice")
        if names.count(device.name) > 1:
            raise BenchError(f"device name {device.name} appears more than once")
    return subcircuits[cell].ports, devices


def base_net(net):
    return net.split("__", 1)[0].lower()


def is_dummy(device):
    return base_net(device.gate) == base_net(device.drain) == base_net(device.source)


def split_dummies(devices):
    active = [device for device in devices if not is_dummy(device)]
    dummies = [device for device in devices if is_dummy(device)]
    return active, dummies


def declared_dummies(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"layout declaration {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"cannot parse layout declaration {path}: {error}") from None
    if not isinstance(data, dict) or "dummies" not in data:
        raise BenchError(f"layout declaration {path} has no key \"dummies\"")
    if not isinstance(data["dummies"], list):
        raise BenchError(f"\"dummies\" in {path} is not a list")
    return len(data["dummies"])


def check_dummies(found, declared):
    if found != declared:
        raise BenchError(f"found {found} dummy devices in the netlist, the layout declares {declared}")


# Deck

def vector_name(device, quantity):
    if device.name.startswith("x"):
        return f"@m.xdut.{device.name}.m{device.model}[{quantity}]"
    return f"@m.xdut.{device.name}[{quantity}]"


def number(value):
    return format(value, ".12g")


def sweep_points(vdd):
    stop = vdd - SWEEP_HEADROOM
    count = round((stop - SWEEP_START) / SWEEP_STEP) + 1
    if count < 1:
        raise BenchError(f"sweep of INP from {SWEEP_START} V to {number(stop)} V holds no points")
    return [SWEEP_START + index * SWEEP_STEP for index in range(count)]


def dut_line(ports):
    upper = [port.upper() for port in ports]
    unknown = [port for port in ports if port.upper() not in PORTS]
    missing = [port for port in PORTS if port not in upper]
    if unknown or missing or len(set(upper)) != len(upper):
        raise BenchError(f"ports of .subckt ota are {' '.join(ports)}, expected {' '.join(PORTS)} in any order")
    return "xdut " + " ".join(BENCH_NETS[port] for port in upper) + " ota"


def sweep_vectors(devices):
    names = ["v(inp)"]
    for device in devices:
        names += [vector_name(device, "vds"), vector_name(device, "vdsat")]
    return names


def build_deck(header, netlist, ports, devices, vdd, ibias=BIAS_CURRENT, load=LOAD_CAP):
    """Return the deck text for the active devices."""
    points = sweep_points(vdd)
    lines = [
        "* op bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"vdd vdd 0 {number(vdd)}",
        f"vinp inp 0 {number(vdd / 2)}",
        f"ib vdd ibias {ibias}",
        dut_line(ports),
        f"cload out 0 {load}",
        "",
        ".options klu",
        ".save v(inp) i(vdd)",
    ]
    lines += [f".save {name}" for name in sweep_vectors(devices)[1:]]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata {POINT_NAME} v(inp) i(vdd)",
        f"dc vinp {number(points[0])} {number(points[-1])} {number(SWEEP_STEP)}",
        f"wrdata {SWEEP_NAME} " + " ".join(sweep_vectors(devices)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Results

def check_log(text):
    errors = spice.errors(text)
    if errors:
        raise BenchError("ngspice reported an error: " + " | ".join(errors[:5]))


def parse_table(text, names, rows=None):
    """Read a wrdata file written with one scale column and vector names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("ngspice wrote an empty data file")
    header = lines[0].split()
    expected = [name.lower() for name in names]
    if [name.lower() for name in header[1:]] != expected:
        absent = [name for name in expected if name not in [field.lower() for field in header]]
        detail = f", missing {' '.join(absent)}" if absent else ""
        raise BenchError(f"ngspice data header does not match the vectors asked for{detail}: {lines[0].strip()}")

    table = {name: [] for name in expected}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"ngspice data line has {len(fields)} columns, expected {len(header)}: {line.strip()}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"cannot parse ngspice data line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"ngspice data line holds a value that is not finite: {line.strip()}")
        for name, value in zip(expected, values[1:]):
            table[name].append(value)

    count = len(lines) - 1
    if rows is not None and count != rows:
        raise BenchError(f"ngspice returned {count} points, expected {rows}")
    return table


def check_point(table, vdd):
    if abs(table["v(inp)"][0] - vdd / 2) > 1e-9:
        raise BenchError(f"operating point at INP {number(table['v(inp)'][0])} V, expected {number(vdd / 2)} V")


def check_sweep(table, points):
    for value, point in zip(table["v(inp)"], points):
        if abs(value - point) > 1e-6:
            raise BenchError(f"sweep point at INP {number(value)} V, expected {number(point)} V")


def least_margin(devices, table):
    """Return the least |VDS| - |VDSAT| over the devices and the sweep."""
    least = None
    for device in devices:
        drain = table[vector_name(device, "vds")]
        saturation = table[vector_name(device, "vdsat")]
        for inp, vds, vdsat in zip(table["v(inp)"], drain, saturation):
            margin_mv = (abs(vds) - abs(vdsat)) * 1e3
            if least is None or margin_mv < least.margin_mv:
                least = Margin(margin_mv, device, inp)
    if least is None:
        raise BenchError("no sweep data for the active devices")
    return least


# Run

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set")
    return value


def existing_file(name):
    path = Path(environment(name))
    if not path.is_file():
        raise BenchError(f"{name} names {path}, which does not exist")
    return path.resolve()


def run_ngspice(directory, deck):
    # Remove results of an earlier run so that none is read by mistake
    for name in (POINT_NAME, SWEEP_NAME):
        (directory / name).unlink(missing_ok=True)
    try:
        spice.batch(deck, directory, DECK_NAME)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def read_result(directory, name):
    path = directory / name
    if not path.is_file():
        raise BenchError(f"ngspice did not write {path}")
    return path.read_text()


def arguments(argv):
    parser = argparse.ArgumentParser(description="Supply current and saturation margin of the OTA.")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--declared", default=DECLARED_DEFAULT, metavar="PATH",
                       help="layout declaration with the list of dummies")
    group.add_argument("--declared-count", type=int, metavar="N",
                       help="number of dummies, for a netlist without a layout")
    parser.add_argument("--schematic", default=SCHEMATIC_DEFAULT, metavar="PATH",
                        help="the cell's schematic netlist, which holds no dummies")
    return with_load_and_reference(parser).parse_args(argv)


def is_schematic(devices, path):
    """Whether the devices are those of the schematic netlist, name for name and net for net."""
    path = Path(path)
    if not path.is_file():
        return False
    _, drawn = parse_netlist(path.read_text(errors="replace"))
    return [dataclasses.astuple(device) for device in devices] == [dataclasses.astuple(device) for device in drawn]


def bench(options):
    netlist = existing_file("SIGNOFF_NETLIST")
    header = existing_file("SIGNOFF_HEADER")
    directory = Path(environment("SIGNOFF_DIR"))
    if not directory.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {directory}, which is not a folder")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD must be positive, not {number(vdd)}")

    # Sort the devices
    ports, devices = parse_netlist(netlist.read_text(errors="replace"))
    active, dummies = split_dummies(devices)
    if options.declared_count is not None:
        declared = options.declared_count
    elif is_schematic(devices, options.schematic):
        # The dummies are drawn in the layout alone
        print(f"op: the netlist is the schematic {options.schematic}, so no dummies are expected", file=sys.stderr)
        declared = 0
    else:
        declared = declared_dummies(options.declared)
    check_dummies(len(dummies), declared)
    if not active:
        raise BenchError("every MOS device in .subckt ota is a dummy")
    print(f"op: {len(active)} active devices and {len(dummies)} dummies at corner "
          f"{os.environ.get('SIGNOFF_CORNER', 'unnamed')}", file=sys.stderr)

    # Simulate the sweep
    deck = build_deck(header, netlist, ports, active, vdd, options.ibias, options.load)
    run_ngspice(directory, deck)

    # Read the operating point and the sweep
    point = parse_table(read_result(directory, POINT_NAME), ["v(inp)", "i(vdd)"], rows=1)
    check_point(point, vdd)
    points = sweep_points(vdd)
    sweep = parse_table(read_result(directory, SWEEP_NAME), sweep_vectors(active), rows=len(points))
    check_sweep(sweep, points)
    least = least_margin(active, sweep)

    print(f"supply_ua = {-point['i(vdd)'][0] * 1e6:.4f}")
    print(f"sat_margin_mv = {least.margin_mv:.3f}")
    print(f"least margin: {least.device.name} ({least.device.model}) at INP {least.inp:.2f} V")


# The load and reference options sit below the bench, so that the faults planted above keep their line numbers
SPICE_VALUE = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:f|p|n|u|m|k|meg|g)?", re.IGNORECASE)


def spice_value(text):
    if not SPICE_VALUE.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a SPICE value such as 3p or 10u")
    return text


def with_load_and_reference(parser):
    """The options that set the bench's load and reference current, which the sizing study changes."""
    parser.add_argument("--load", type=spice_value, default=LOAD_CAP, metavar="VALUE",
                        help=f"capacitance on OUT (default {LOAD_CAP})")
    parser.add_argument("--ibias", type=spice_value, default=BIAS_CURRENT, metavar="VALUE",
                        help=f"reference current into IBIAS (default {BIAS_CURRENT})")
    return parser


def main(argv=None):
    options = arguments(argv)
    try:
        bench(options)
    except BenchError as error:
        print(f"op: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
