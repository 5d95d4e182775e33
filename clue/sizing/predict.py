"""Predicted operating point against ngspice."""

import math
from dataclasses import dataclass
from pathlib import Path

from clue import spice
from clue.design import CELL, MODELS
from clue.netlist import jinja_ota, reader
from clue.sizing.folded_cascode import TYPES, to_devices
from clue.sizing.targets import SizingError

SUPPLY = 3.3
TEMP = 27
LIMIT = 0.30
BRANCH_LIMIT = 0.10
# I3, I4 and I6: a mirror that loses more than this is a design fault
BRANCHES = (("M3", "id"), ("M4", "id"), ("M6", "id"))
# Never on the list of known misses, because the planted KN and KP swap must show there
NEVER_LISTED = {"gm1", "I3", "slew", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11"}
METHODS = {"square law": "square-law", "gm/ID": "gm-id"}
# Drain-source voltage of the devices whose drain sits mid-rail, V
MID_RAIL = 1.5


@dataclass(frozen=True)
class Item:
    name: str          # gm1, I3, slew, or a device
    quantity: str      # value, id or vdsat
    predicted: float
    simulated: float

    @property
    def error(self):
        return self.simulated / self.predicted - 1

    @property
    def key(self):
        return self.name if self.quantity == "value" else f"{self.name} {self.quantity}"


# Predictions

def square_law(result, targets):
    """What the eight steps claim: the budget's currents, each step's saturation voltage and gm1,
    carried by the square law to the width that rounding to whole fingers gives."""
    devices = to_devices(result)
    predicted = {}
    for name, sized in result.devices.items():
        scale = math.sqrt(sized.width / devices[name].total_width)
        predicted[name] = {"id": sized.current, "vdsat": sized.vdsat * scale}
    pair = result.devices["M1"]
    gm1 = result.figures["gm1"] * math.sqrt(devices["M1"].total_width / pair.width)
    return predicted, figures(result, targets, gm1)


def from_tables(result, targets, correction):
    """VDSAT and gm1 from the tt tables at each device's estimated bias."""
    devices = to_devices(result)
    corner = ("tt", TEMP, SUPPLY)
    nfet = correction.table("nfet", corner)
    pfet = correction.table("pfet", corner)
    top, bottom = correction.top, correction.bottom
    fold = SUPPLY - top
    middle = SUPPLY / 2

    def at(name, vds, vsb):
        device = devices[name]
        table = nfet if device.type == "nfet" else pfet
        return table.at_current(device.l, result.devices[name].current / device.total_width, vds, vsb)

    def diode(name):
        device = devices[name]
        table = nfet if device.type == "nfet" else pfet
        return table.diode(device.l, result.devices[name].current / device.total_width)

    source = 0.6
    for _ in range(60):
        pair = at("M1", fold - source, source)
        new = middle - pair.vgs
        if abs(new - source) < 1e-4:
            break
        source = new
    else:
        raise SizingError("the source of M1 at tt did not settle")
    mirror_gate = at("M10", bottom, 0.0).vgs

    points = {
        "M1": pair, "M2": pair,
        "M3": at("M3", source, 0.0),
        "M4": at("M4", top, 0.0), "M5": at("M5", top, 0.0),
        "M6": at("M6", fold - mirror_gate, top), "M7": at("M7", fold - middle, top),
        "M8": at("M8", mirror_gate - bottom, bottom), "M9": at("M9", middle - bottom, bottom),
        "M10": at("M10", bottom, 0.0), "M11": at("M11", bottom, 0.0),
        "MB1": diode("MB1"), "MB2": at("MB2", MID_RAIL, 0.0), "MB3": at("MB3", top, 0.0),
        "MB4": at("MB4", MID_RAIL, 0.0), "MB5": diode("MB5"), "MB6": at("MB6", MID_RAIL, 0.0),
        "MB7": diode("MB7"), "MB8": at("MB8", MID_RAIL, top),
    }
    predicted = {name: {"id": result.devices[name].current, "vdsat": point["vdsat"]} for name, point in points.items()}
    gm1 = pair["gm"] * devices["M1"].total_width / nfet.width
    return predicted, figures(result, targets, gm1)


def figures(result, targets, gm1):
    i3 = result.figures["i3"]
    return {"gm1": gm1, "I3": i3, "slew": i3 / targets.load}


# Simulation

def deck(netlist, pdk_root=None):
    design_devices = netlist_devices(netlist)
    lines = [
        "* operating point of a sized OTA, follower at VDD/2",
        spice.library("tt", pdk_root),
        f".temp {TEMP}",
        f'.include "{netlist.resolve()}"',
        "xdut vdd 0 inp out out ibias ota",
        f"vdd vdd 0 {SUPPLY}",
        "ibias vdd ibias 10u",
        f"vinp inp 0 {SUPPLY / 2}",
        "cload out 0 3p",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for instance, device_type in design_devices:
        probe = f"@m.xdut.{instance}.m{MODELS[device_type]}"
        for quantity in ("id", "vdsat", "gm"):
            lines += [f"let {instance}_{quantity} = {probe}[{quantity}]",
                      f'echo "{instance}_{quantity} = $&{instance}_{quantity}"']
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def netlist_devices(netlist):
    """Every MOS instance of the cell, lower case, with its type."""
    types = {model: device_type for device_type, model in MODELS.items()}
    try:
        cell = reader.read(Path(netlist).read_text()).get(CELL)
    except reader.NetlistError as error:
        raise SizingError(f"{netlist}: {error}") from error
    found = [(item.name.lower(), types[item.model]) for item in (cell.instances if cell else [])
             if item.is_mos and item.model in types]
    if not found:
        raise SizingError(f"{netlist}: no MOS instance")
    return found


def simulate(design_path, folder, pdk_root=None):
    folder = Path(folder)
    netlist = jinja_ota.write(design_path, folder / "ota.spice")
    printed = spice.run(deck(netlist, pdk_root), folder, "op")
    simulated = {}
    for instance, _ in netlist_devices(netlist):
        device = instance[1:].rsplit("_", 1)[0].upper()
        values = simulated.setdefault(device, {"id": 0.0, "vdsat": None, "gm": 0.0})
        try:
            values["id"] += abs(printed[f"{instance}_id"])
            values["gm"] += abs(printed[f"{instance}_gm"])
            vdsat = abs(printed[f"{instance}_vdsat"])
        except KeyError as error:
            raise SizingError(f"{folder / 'op.log'}: ngspice printed no {error.args[0]}") from error
        values["vdsat"] = vdsat if values["vdsat"] is None else values["vdsat"]
    return simulated


# Comparison

def compare(predicted, predicted_figures, simulated, load):
    items = [
        Item("gm1", "value", predicted_figures["gm1"], simulated["M1"]["gm"]),
        Item("I3", "value", predicted_figures["I3"], simulated["M3"]["id"]),
        Item("slew", "value", predicted_figures["slew"], simulated["M3"]["id"] / load),
    ]
    for name in TYPES:
        if name not in simulated:
            raise SizingError(f"the simulation has no {name}")
        for quantity in ("id", "vdsat"):
            items.append(Item(name, quantity, predicted[name][quantity], simulated[name][quantity]))
    return items


def read_misses(path):
    """The committed list of known misses: method, item and quantity, then the reason."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no list of known misses")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 3)
        if len(words) < 4 or words[0] not in METHODS.values() or words[2] not in ("value", "id", "vdsat"):
            raise SizingError(f"{path}:{number}: a miss reads 'method item quantity reason', not '{line}'")
        method, name, quantity, reason = words
        if name in NEVER_LISTED:
            raise SizingError(f"{path}:{number}: {name} may never be a known miss")
        key = name if quantity == "value" else f"{name} {quantity}"
        misses[method, key] = reason
    return misses


def judge(method, items, misses):
    """Misses over 30 %, those not on the list, and branch currents over 10 % for the gm/ID run."""
    label = METHODS[method]
    over = [item for item in items if abs(item.error) > LIMIT]
    unlisted = [item for item in over if (label, item.key) not in misses]
    branches = []
    if method == "gm/ID":
        branches = [item for item in items if (item.name, item.quantity) in BRANCHES and abs(item.error) > BRANCH_LIMIT]
    stale = [key for (listed, key) in misses if listed == label
             and not any(item.key == key for item in over)]
    return over, unlisted, branches, stale


# Loop gain against the poles

PM_LIMIT = 5.0
UGB_LIMIT = 0.15


@dataclass(frozen=True)
class Loop:
    """The predicted and simulated UGB (Hz) and phase margin (deg) at tt."""

    ugb: float
    pm: float
    simulated_ugb: float
    simulated_pm: float

    @property
    def ugb_error(self):
        return self.simulated_ugb / self.ugb - 1

    @property
    def pm_error(self):
        return self.simulated_pm - self.pm

    def misses(self):
        found = []
        if abs(self.ugb_error) > UGB_LIMIT:
            found.append(f"UGB {self.simulated_ugb / 1e6:.1f} MHz against {self.ugb / 1e6:.1f} MHz predicted, "
                         f"{self.ugb_error:+.1%}, beyond {UGB_LIMIT:.0%}")
        if abs(self.pm_error) > PM_LIMIT:
            found.append(f"phase margin {self.simulated_pm:.1f} deg against {self.pm:.1f} deg predicted, "
                         f"{self.pm_error:+.1f} deg, beyond {PM_LIMIT:g} deg")
        return found


def loop(design_path, folder, predicted, targets):
    """The ac bench at tt on the design's schematic, at the targets' load and reference, against the poles."""
    from clue.sizing.sizing_study import CORNERS as STUDY_CORNERS, deck_text

    netlist = jinja_ota.write(design_path, Path(folder) / "ota.spice")
    corner = next(item for item in STUDY_CORNERS if item[1] == "tt")
    printed = spice.run(deck_text("ac", corner, netlist, f"{targets.bench_load * 1e12:g}p",
                                  f"{targets.ibias * 1e6:g}u"), Path(folder) / "ac", "ac")
    for name in ("ugb_mhz", "pm_deg"):
        if name not in printed:
            raise SizingError(f"{Path(folder) / 'ac' / 'ac.log'}: the ac bench printed no {name}")
    return Loop(predicted.ugb, predicted.phase_margin, printed["ugb_mhz"] * 1e6, printed["pm_deg"])
