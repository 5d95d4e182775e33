"""SPICE netlist reader."""

import re
from dataclasses import dataclass, field

# A parameter and its value, which may be quoted or braced and hold spaces
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict

    @property
    def is_mos(self):
        """Four nets and a model on an X or M line."""
        return self.name[0] in "xXmM" and len(self.nodes) == 4


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Statements without comments, with + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    params = {key: value for key, value in PAIR.findall(line)}
    positional = PAIR.sub(" ", line).split()
    if len(positional) < 2:
        return Instance(positional[0], (), "", params)
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], params)


def read(text):
    """Every subcircuit by its name in lower case, and the top level under ''."""
    subcircuits = {"": Subcircuit("", [])}
    stack = []
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            fields = PAIR.sub(" ", line).split()
            if len(fields) < 2:
                raise NetlistError(f"cannot parse subcircuit line: {line}")
            name = fields[1].lower()
            if name in subcircuits:
                raise NetlistError(f"netlist defines .subckt {name} twice")
            subcircuits[name] = Subcircuit(name, fields[2:])
            stack.append(name)
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt in netlist")
            stack.pop()
        elif not keyword.startswith("."):
            subcircuits[stack[-1] if stack else ""].instances.append(instance(line))
    if stack:
        raise NetlistError(f"netlist ends inside .subckt {stack[-1]}")
    return subcircuits
