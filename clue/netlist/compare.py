"""Two MOS netlists compared device by device."""

import math
import re
from pathlib import Path

from clue.netlist import reader

REQUIRED = ("w", "l", "nf")
OPTIONAL = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CompareError(ValueError):
    pass


def number(text):
    text = text.strip("'\"{}")
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        return text
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such netlist")
    try:
        read = reader.read(path.read_text().lower())
    except reader.NetlistError as error:
        raise CompareError(f"{path}: {error}") from error
    subcircuits = {name: subcircuit.ports for name, subcircuit in read.items() if name}
    devices = {}
    for scope, subcircuit in read.items():
        for item in subcircuit.instances:
            if item.is_mos:
                devices[scope, item.name] = {"nets": list(item.nodes), "model": item.model,
                                             **{key: number(value) for key, value in item.params.items()}}
    if not devices:
        raise CompareError(f"{path}: no MOS device")
    return subcircuits, devices


def same(left, right):
    if isinstance(left, float) and isinstance(right, float):
        return math.isclose(left, right, rel_tol=1e-9, abs_tol=1e-18)
    return left == right


def compare(first, second):
    """The number of devices in the first netlist and every difference between the two."""
    problems = []
    subcircuits_first, devices_first = parse(first)
    subcircuits_second, devices_second = parse(second)

    # Compare subcircuit ports
    for name in sorted(set(subcircuits_first) | set(subcircuits_second)):
        ports = subcircuits_first.get(name), subcircuits_second.get(name)
        if ports[0] != ports[1]:
            problems.append(f"subckt {name}: ports {ports[0]} against {ports[1]}")

    # List instances in only one netlist
    for key in sorted(set(devices_first) - set(devices_second)):
        problems.append(f"{key[0]}.{key[1]}: only in {first}")
    for key in sorted(set(devices_second) - set(devices_first)):
        problems.append(f"{key[0]}.{key[1]}: only in {second}")

    # Compare each device, including any other parameter such as m or nrd
    for key in sorted(set(devices_first) & set(devices_second)):
        left, right = devices_first[key], devices_second[key]
        where = f"{key[0]}.{key[1]}"
        others = sorted((set(left) | set(right)) - {"nets", "model", *REQUIRED, *OPTIONAL})
        for field in ("nets", "model", *REQUIRED, *OPTIONAL, *others):
            if field not in left and field not in right:
                if field in REQUIRED:
                    problems.append(f"{where}: no {field} in either netlist")
                continue
            if not same(left.get(field), right.get(field)):
                problems.append(f"{where}: {field} {left.get(field)} against {right.get(field)}")
    return len(devices_first), problems
