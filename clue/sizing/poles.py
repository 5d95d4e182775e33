"""Non-dominant poles and phase margin from the tables."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from clue.sizing.targets import SizingError

MODEL_CARDS = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{device}_g5v0d10v5__tt.pm3.spice"
# Contacted diffusion beyond the gate, um, as the kit's device generator draws it
DIFF_LENGTH = 0.29
# A junction under a reverse bias of about 1.5 V holds this share of its zero-bias capacitance
JUNCTION_SHARE = 0.6
MID_RAIL = 1.5


@dataclass(frozen=True)
class Poles:
    ugb: float       # Hz
    fold: float      # Hz, the folding node on the output side
    mirror: float    # Hz, the gate node of the bottom mirror
    source: float    # Hz, the source of the output cascode M9
    feedback: float = math.inf   # Hz, a pole in the feedback path, such as a closed switch into the input

    @property
    def phase_margin(self):
        """90 deg less each pole's phase at the UGB, with the mirror's doublet, whose zero lies at twice its pole."""
        lag = (math.atan(self.ugb / self.fold) + math.atan(self.ugb / self.source)
               + math.atan(self.ugb / self.mirror) - math.atan(self.ugb / (2 * self.mirror))
               + math.atan(self.ugb / self.feedback))
        return 90 - math.degrees(lag)


def kit_capacitances(pdk_root=None):
    """Overlap (F/m), junction area (F/m^2) and sidewall (F/m) capacitances of both 5 V devices at tt."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    found = {}
    for device in ("nfet", "pfet"):
        path = root / MODEL_CARDS.format(device=device)
        if not path.is_file():
            raise SizingError(f"{path}: the kit's model card is missing")
        text = path.read_text()
        values = {}
        for key in ("cgdo", "cgso", "cjs", "cjsws"):
            match = re.search(rf"^\+\s*{key}\s*=\s*([-+0-9.eE]+)", text, re.M)
            if not match:
                raise SizingError(f"{path}: no {key}")
            values[key] = float(match.group(1))
        found[device] = values
    return found


def junction(device, kit, drain=True):
    """Drain or source junction capacitance of a device of whole units, as the netlist draws its diffusion."""
    per_unit = (device.fingers + 1) // 2 if drain else (device.fingers + 2) // 2
    stripes = per_unit * device.units
    area = stripes * device.w * DIFF_LENGTH * 1e-12
    perimeter = 2 * stripes * (device.w + DIFF_LENGTH) * 1e-6
    values = kit[device.type]
    return JUNCTION_SHARE * (values["cjs"] * area + values["cjsws"] * perimeter)


def overlap(device, kit):
    return kit[device.type]["cgdo"] * device.total_width * 1e-6


def scaled(point, device, table):
    """A table point's gm and gate capacitance carried from the swept width to the device's."""
    scale = device.total_width / table.width
    return point["gm"] * scale, point["cgg"] * scale, point["cgd"] * scale


def points(correction, devices, currents, corner):
    """Each device's bias point at a corner: the follower at VDD/2, the folds and mirror at their shares."""
    _, _, vdd = corner
    top, bottom = correction.top, correction.bottom
    fold = vdd - top
    middle = vdd / 2

    def at(name, vds, vsb):
        device = devices[name]
        table = correction.table(device.type, corner)
        return table.at_current(device.l, currents[name] / device.total_width, vds, vsb)

    source = 0.6
    for _ in range(60):
        pair = at("M1", fold - source, source)
        new = middle - pair.vgs
        if abs(new - source) < 1e-4:
            break
        source = new
    else:
        raise SizingError(f"the source of M1 did not settle at {corner}")
    mirror_gate = at("M10", bottom, 0.0).vgs
    return {
        "M1": pair, "M2": pair, "M3": at("M3", source, 0.0),
        "M4": at("M4", top, 0.0), "M5": at("M5", top, 0.0),
        "M6": at("M6", fold - mirror_gate, top), "M7": at("M7", fold - middle, top),
        "M8": at("M8", mirror_gate - bottom, bottom), "M9": at("M9", middle - bottom, bottom),
        "M10": at("M10", bottom, 0.0), "M11": at("M11", bottom, 0.0),
    }


def predict(correction, devices, currents, corner, load, kit, feedback=math.inf):
    """The UGB into load (F) and the non-dominant poles at a corner, with a pole of the feedback path (Hz)."""
    bias = points(correction, devices, currents, corner)

    def small_signal(name):
        device = devices[name]
        return scaled(bias[name], device, correction.table(device.type, corner))

    gm1, _, _ = small_signal("M1")
    gm7, cgg7, _ = small_signal("M7")
    gm9, cgg9, _ = small_signal("M9")
    gm10, cgg10, _ = small_signal("M10")
    _, cgg11, _ = small_signal("M11")
    cgd = {name: small_signal(name)[2] + overlap(devices[name], kit) for name in devices if name in bias}
    gate = {name: cgg + 2 * overlap(devices[name], kit) for name, cgg in
            (("M7", cgg7), ("M9", cgg9), ("M10", cgg10), ("M11", cgg11))}

    # Add up each node's capacitance to AC ground
    fold = (gate["M7"] + junction(devices["M7"], kit, drain=False) + cgd["M5"] + junction(devices["M5"], kit)
            + cgd["M2"] + junction(devices["M2"], kit))
    mirror = (gate["M10"] + gate["M11"] + cgd["M6"] + junction(devices["M6"], kit) + cgd["M8"]
              + junction(devices["M8"], kit))
    source = gate["M9"] + junction(devices["M9"], kit, drain=False) + cgd["M11"] + junction(devices["M11"], kit)
    return Poles(ugb=gm1 / (2 * math.pi * load), fold=gm7 / (2 * math.pi * fold),
                 mirror=gm10 / (2 * math.pi * mirror), source=gm9 / (2 * math.pi * source), feedback=feedback)


def device_currents(result):
    """The quiescent drain current of each device of the signal path."""
    figures = result.figures
    found = {"M1": figures["i3"] / 2, "M2": figures["i3"] / 2, "M3": figures["i3"], "M4": figures["i4"],
             "M5": figures["i4"]}
    found.update({name: figures["quiescent"] for name in ("M6", "M7", "M8", "M9", "M10", "M11")})
    return found


def margins(correction, devices, currents, load, kit, corners, feedback=()):
    """The poles at each corner into a load (F), with the feedback pole that pairs of (corner, Hz) give."""
    found = dict(feedback)
    return {corner: predict(correction, devices, currents, corner, load, kit, found.get(corner, math.inf))
            for corner in corners}


def least_load(correction, devices, currents, own, kit, corners, limit, most):
    """The least load (F) outside the block at which every corner holds limit deg; own counts the
    node's own capacitance and any MIM drawn at OUT."""
    def worst(outside):
        return min(item.phase_margin for item in margins(correction, devices, currents, outside + own, kit,
                                                           corners).values())

    if worst(0.0) >= limit:
        return 0.0
    if worst(most) < limit:
        return None
    low, high = 0.0, most
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if worst(middle) < limit else (low, middle)
    return high
