"""Two MOS netlists compared device by device."""

import math
import re
from pathlib import Path

REQUIRED = ("w", "l", "nf")
OPTIONAL = ("ad", "as", "pd", "ps")
PAIR = r"(\w+)=('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CompareError(ValueError):
    pass


def number(text):
    text = text.strip("'\"{}")
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        return text
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def statements(path):
    """Lines in lower case, without comments, with + continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].split("$ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse(path):
    subcircuits, devices, scope = {}, {}, ""
    for statement in statements(path):
        statement = re.sub(r"\s*=\s*", "=", statement)
        tokens = statement.split()
        if tokens[0] == ".subckt":
            scope = tokens[1]
            subcircuits[scope] = [token for token in tokens[2:] if "=" not in token]
        elif tokens[0] == ".ends":
            scope = ""
        elif tokens[0][0] in "xm":
            pairs = dict(re.findall(PAIR, statement))
            positional = re.sub(PAIR, " ", statement).split()[1:]
            # Four nets and a model make a MOS
            if len(positional) != 5:
                continue
            devices[scope, tokens[0]] = {
                "nets": positional[:4],
                "model": positional[4],
                **{key: number(value) for key, value in pairs.items()},
            }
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

    # Subcircuit ports
    for name in sorted(set(subcircuits_first) | set(subcircuits_second)):
        ports = subcircuits_first.get(name), subcircuits_second.get(name)
        if ports[0] != ports[1]:
            problems.append(f"subckt {name}: ports {ports[0]} against {ports[1]}")

    # Instances in only one
    for key in sorted(set(devices_first) - set(devices_second)):
        problems.append(f"{key[0]}.{key[1]}: only in {first}")
    for key in sorted(set(devices_second) - set(devices_first)):
        problems.append(f"{key[0]}.{key[1]}: only in {second}")

    # Each device; any other parameter, such as m or nrd, must match too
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
