"""Two netlists compared device by device and capacitor by capacitor."""

import math
import re
from pathlib import Path

from clue.netlist import reader

REQUIRED = ("w", "l", "nf")
OPTIONAL = ("ad", "as", "pd", "ps")
CAPACITOR_REQUIRED = ("w", "l")
CAPACITOR_MODELS = "sky130_fd_pr__cap_"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CompareError(ValueError):
    pass


def number(text):
    text = text.strip("'\"{}")
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        return text
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def is_capacitor(item):
    """Two nets and a kit capacitor model on an X line."""
    return item.name[0] in "xX" and len(item.nodes) == 2 and item.model.startswith(CAPACITOR_MODELS)


def parse_all(path):
    """Subcircuit ports, then the MOS devices, kit capacitors and subcircuit instances by scope and name."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such netlist")
    try:
        read = reader.read(path.read_text().lower())
    except reader.NetlistError as error:
        raise CompareError(f"{path}: {error}") from error
    subcircuits = {name: subcircuit.ports for name, subcircuit in read.items() if name}
    devices, capacitors, calls = {}, {}, {}
    for scope, subcircuit in read.items():
        for item in subcircuit.instances:
            # Take a subcircuit first, because one of four ports looks like a MOS device
            if item.name[0] in "xX" and item.model in subcircuits:
                found = calls
            elif item.is_mos:
                found = devices
            elif is_capacitor(item):
                found = capacitors
            else:
                raise CompareError(f"{path}: {scope}.{item.name} is neither a MOS device, a kit capacitor nor "
                                   f"a subcircuit of the netlist, so it cannot be compared")
            found[scope, item.name] = {"nets": list(item.nodes), "model": item.model,
                                       **{key: number(value) for key, value in item.params.items()}}
    if not devices:
        raise CompareError(f"{path}: no MOS device")
    return subcircuits, devices, capacitors, calls


def parse(path):
    """Subcircuit ports, MOS devices and kit capacitors."""
    return parse_all(path)[:3]


def same(left, right):
    if isinstance(left, float) and isinstance(right, float):
        return math.isclose(left, right, rel_tol=1e-9, abs_tol=1e-18)
    return left == right


def compare(first, second):
    """The number of devices and capacitors in the first netlist and every difference between the two."""
    problems = []
    subcircuits_first, devices_first, capacitors_first, calls_first = parse_all(first)
    subcircuits_second, devices_second, capacitors_second, calls_second = parse_all(second)

    # Compare subcircuit ports
    for name in sorted(set(subcircuits_first) | set(subcircuits_second)):
        ports = subcircuits_first.get(name), subcircuits_second.get(name)
        if ports[0] != ports[1]:
            problems.append(f"subckt {name}: ports {ports[0]} against {ports[1]}")

    # Compare the MOS devices, the capacitors and the subcircuit instances, each with any other parameter
    # such as m or nrd
    for found_first, found_second, required, optional in (
        (devices_first, devices_second, REQUIRED, OPTIONAL),
        (capacitors_first, capacitors_second, CAPACITOR_REQUIRED, ()),
        (calls_first, calls_second, (), ()),
    ):
        problems += differences(first, second, found_first, found_second, required, optional)
    return len(devices_first) + len(capacitors_first), problems


def differences(first, second, found_first, found_second, required, optional):
    problems = []

    # List instances in only one netlist
    for key in sorted(set(found_first) - set(found_second)):
        problems.append(f"{key[0]}.{key[1]}: only in {first}")
    for key in sorted(set(found_second) - set(found_first)):
        problems.append(f"{key[0]}.{key[1]}: only in {second}")

    # Compare the instances in both
    for key in sorted(set(found_first) & set(found_second)):
        left, right = found_first[key], found_second[key]
        where = f"{key[0]}.{key[1]}"
        others = sorted((set(left) | set(right)) - {"nets", "model", *required, *optional})
        for field in ("nets", "model", *required, *optional, *others):
            if field not in left and field not in right:
                if field in required:
                    problems.append(f"{where}: no {field} in either netlist")
                continue
            if not same(left.get(field), right.get(field)):
                problems.append(f"{where}: {field} {left.get(field)} against {right.get(field)}")
    return problems
