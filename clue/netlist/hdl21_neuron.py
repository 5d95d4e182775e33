"""The neuron netlist written from Hdl21 modules."""

# Runs in .venv-hdl21 as hdl21_ota does; of clue it uses only the design loaders and the OTA's
# own Hdl21 module.

import argparse
import io
import re
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21.primitives import MIM_M3

from clue import neuron_design
from clue.design import RAILS, DesignError
from clue.netlist import hdl21_ota

PORTS = {
    "inv": ("VDD", "VSS", "A", "Y"),
    "nor2": ("VDD", "VSS", "A", "B", "Y"),
    "integrator": ("VDD", "VSS", "VRST", "VTH", "INN", "MEM", "OUT", "SW", "SWB", "IBIAS", "ILEAK"),
    "comparator": ("VDD", "VSS", "VTH", "IN", "IB", "CMP", "HOLD"),
    "timer": ("VDD", "VSS", "RSTB", "CLR", "IT", "DONE"),
    "neuron": ("VDD", "VSS", "MEM", "VRST", "VTH", "IBIAS", "IBCMP", "ITIMER", "ILEAK", "SPIKE"),
}

# Device, size, drain, gate and source, in the order of the Jinja2 template; the body is the type's rail
DEVICES = {
    "inv": (
        ("MP", "INV_P", "Y", "A", "VDD"),
        ("MN", "INV_N", "Y", "A", "VSS"),
    ),
    "nor2": (
        ("MPA", "NOR_P", "MID", "A", "VDD"),
        ("MPB", "NOR_P", "Y", "B", "MID"),
        ("MNA", "NOR_N", "Y", "A", "VSS"),
        ("MNB", "NOR_N", "Y", "B", "VSS"),
    ),
    "integrator": (
        ("MSN", "MSN", "OUT", "SW", "MEM"),
        ("MSP", "MSP", "OUT", "SWB", "MEM"),
        ("MLK", "MLK", "MEM", "ILEAK", "OUT"),
        ("MLR", "MLR", "ILEAK", "ILEAK", "VTH"),
    ),
    "comparator": (
        ("MC1", "MC1", "IB", "IB", "VSS"),
        ("MC2", "MC2", "PC", "IB", "VSS"),
        ("MC3", "MC3", "PC", "PC", "VDD"),
        ("MC4", "MC4", "TAIL", "PC", "VDD"),
        ("MC5", "MC5", "D1", "VTH", "TAIL"),
        ("MC6", "MC6", "D2", "IN", "TAIL"),
        ("MC7", "MC7", "D1", "D1", "VSS"),
        ("MC8", "MC8", "D2", "D1", "VSS"),
        ("MC9", "MC9", "CMPB", "D2", "VSS"),
        ("MC10", "MC10", "CMPB", "PC", "VDD"),
        ("MC11", "MC11", "CMPB", "HOLD", "VSS"),
    ),
    "timer": (
        ("MT1", "MT1", "IT", "IT", "VSS"),
        ("MT2", "MT2", "PT", "IT", "VSS"),
        ("MT3", "MT3", "PT", "PT", "VDD"),
        ("MT4", "MT4", "SRC", "PT", "VDD"),
        ("MT5", "MT5", "CT", "RSTB", "SRC"),
        ("MT6", "MT6", "CT", "CLR", "SINK"),
        ("MT7", "MT7", "SINK", "IT", "VSS"),
    ),
}

# Capacitor, its table, top plate and bottom plate
CAPACITORS = {
    "integrator": (("CM", "membrane", "MEM", "OUT"),),
    "timer": (("CT", "timer_cap", "CT", "VSS"),),
}

# Instance, cell and the nets on the cell's ports in order; None stands for the OTA's cell
CALLS = {
    "integrator": (
        ("XOTA", None, ("VDD", "VSS", "VRST", "INN", "OUT", "IBIAS")),
    ),
    "comparator": (
        ("XINV", "inv", ("VDD", "VSS", "CMPB", "CMP")),
    ),
    "timer": (
        ("XI1", "inv", ("VDD", "VSS", "CT", "CTB")),
        ("XI2", "inv", ("VDD", "VSS", "CTB", "DONE")),
    ),
    "neuron": (
        ("XINT", "integrator", ("VDD", "VSS", "VRST", "VTH", "MEM", "MEM", "OUT", "SW", "SWB", "IBIAS", "ILEAK")),
        ("XCMP", "comparator", ("VDD", "VSS", "VTH", "OUT", "IBCMP", "CMP", "HOLD")),
        ("XHOLD", "nor2", ("VDD", "VSS", "RSTB", "DONE", "HOLD")),
        ("XSET", "nor2", ("VDD", "VSS", "CMP", "Q", "QB")),
        ("XCLR", "nor2", ("VDD", "VSS", "RES", "QB", "Q")),
        ("XRSTB", "inv", ("VDD", "VSS", "Q", "RSTB")),
        ("XSWB", "inv", ("VDD", "VSS", "Q", "SWB")),
        ("XSW", "inv", ("VDD", "VSS", "SWB", "SW")),
        ("XD1", "inv", ("VDD", "VSS", "RSTB", "RSTD")),
        ("XD2", "inv", ("VDD", "VSS", "RSTD", "CLR")),
        ("XT", "timer", ("VDD", "VSS", "RSTB", "CLR", "ITIMER", "DONE")),
        ("XDB", "inv", ("VDD", "VSS", "DONE", "DONEB")),
        ("XR", "nor2", ("VDD", "VSS", "DONEB", "CMP", "RES")),
        ("XO", "inv", ("VDD", "VSS", "RSTB", "SPIKE")),
    ),
}

TITLE = "* Leaky integrate-and-fire neuron"
BLOCK = re.compile(r"^\.SUBCKT (\S+)\n.*?^\.ENDS\n", re.M | re.S)


def nets(cell):
    """Every net of a cell in the order of first use, ports first."""
    found = list(PORTS[cell])
    for _, _, drain, gate, source in DEVICES.get(cell, ()):
        found += [drain, gate, source]
    for _, _, top, bottom in CAPACITORS.get(cell, ()):
        found += [top, bottom]
    for _, _, connected in CALLS.get(cell, ()):
        found += connected
    return list(dict.fromkeys(found))


def build(neuron):
    """Every module by its cell name, the OTA's first."""
    modules = {neuron.cell: hdl21_ota.build(neuron.ota, neuron.cell)}
    for cell, ports in PORTS.items():
        module = h.Module(name=cell)
        for net in nets(cell):
            setattr(module, net, h.Port() if net in ports else h.Signal())

        # Place one instance per unit rather than a multiplier
        for name, size, drain, gate, source in DEVICES.get(cell, ()):
            device = neuron[size]
            primitive = hdl21_ota.DEVICES[device.type](hdl21_ota.params(device))
            for unit in range(device.units):
                instance = primitive(d=getattr(module, drain), g=getattr(module, gate), s=getattr(module, source),
                                     b=getattr(module, RAILS[device.type]))
                setattr(module, f"{name}_{unit + 1}", instance)

        # Place one MIM per unit, top plate first
        for name, table, top, bottom in CAPACITORS.get(cell, ()):
            capacitor = getattr(neuron, table)
            params = sky130.Sky130MimParams(w=hdl21_ota.rounded(capacitor.w), l=hdl21_ota.rounded(capacitor.l))
            for unit in range(capacitor.units):
                setattr(module, f"{name}_{unit + 1}", MIM_M3(params)(p=getattr(module, top), n=getattr(module, bottom)))

        # Connect the subcircuits by port name
        for name, child, connected in CALLS.get(cell, ()):
            child = modules[child or neuron.cell]
            ports = PORTS.get(child.name, hdl21_ota.PORTS)
            setattr(module, name, child(**{port: getattr(module, net) for port, net in zip(ports, connected)}))
        modules[cell] = module
    return modules


def render(neuron):
    """The netlist text and the number of instances."""
    modules = build(neuron)
    names = {name for module in modules.values() for name in module.instances}
    buffer = io.StringIO()
    h.netlist(modules["neuron"], buffer, fmt="spice")
    header = [TITLE, f"* Generated by `clue netlist` with Hdl21 from {neuron.path.as_posix()} and "
                     f"{neuron.ota_source}; edit those files, not this one."]
    text = hdl21_ota.tidy(buffer.getvalue(), names, [])

    # Write the subcircuits in the order of the template, whatever order Hdl21 gives them in
    blocks = {match[1]: match[0] for match in BLOCK.finditer(text)}
    order = list(modules)
    if sorted(blocks) != sorted(order):
        raise DesignError(f"Hdl21 wrote subcircuits {', '.join(blocks)}, not {', '.join(order)}")
    text = "\n".join(header) + "\n\n" + "\n".join(blocks[cell] for cell in order)
    return re.sub(r"\n{3,}", "\n\n", text), len(names)


def write(neuron_path, out_path):
    text, count = render(neuron_design.load(neuron_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the neuron netlist with Hdl21.")
    parser.add_argument("--neuron", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        path, count = write(args.neuron, args.out)
    except DesignError as error:
        print(f"hdl21_neuron: {error}", file=sys.stderr)
        return 2
    print(f"hdl21_neuron: wrote {path}, {count} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
