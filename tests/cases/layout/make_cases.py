"""Generates the GDS cases of tests/test_layout_check.py with KLayout's Python module.

Usage: python tests/cases/layout/make_cases.py FOLDER

Each case is a small block, cell ota, of two guarded rows drawn from plain rectangles, which is
not DRC-clean: row 1 is an n-tap row of pfets in lines 1a and 1b, row 2 a p-tap row of nfets in
line 2a, with a dummy at each end of lines 1a and 2a as plan.toml beside this script expects.
The GDS files are not committed, and the tests run this script into a temporary folder.
"""

import copy
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from clue.design import CELL, RAILS
from clue.layout.plan import RAILS as TAP_RAILS

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "label": (70, 5), "pin": (70, 16), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELLED = ("VDD", "VSS", "SIG")
IMPLANT = {"pfet": "psdm", "nfet": "nsdm", "n-tap": "nsdm", "p-tap": "psdm"}
OTHER = {"pfet": "nfet", "nfet": "pfet"}

# Device and routing sizes, um
PITCH = 1.0
GATE = 0.5
WIDTH = 2.0
DIFF_END = 0.3
POLY_END = 0.3
CUT = 0.17
STRIPE = 0.3
PAD_LOW = 0.3
PAD_HIGH = 0.7
BUS_PITCH = 0.8
BUS = 0.4
VIA1 = 0.15
VIA2 = 0.2
IMPLANT_GROW = 0.125
WELL_GROW = 0.6
DEVICE_GAP = 1.0
LINE_GAP = 1.0
RING = 0.5
RING_CLEAR = 1.0
RING_INSET = 0.4
ROW_GAP = 3.0
CUT_PITCH = 0.34
TRUNKS = {"VSS": -9.0, "VDD": -8.0, "SIG": 8.0, "NA": 9.0, "NB": 10.0}


@dataclass
class Device:
    x: float
    fingers: int
    gate: str
    stripes: list
    implant_split: float = None


@dataclass
class Line:
    devices: list


@dataclass
class Row:
    ring: str
    type: str
    lines: list
    ring_present: bool = True
    gap: float = 0.0
    bare_side: str = ""
    reach: dict = field(default_factory=dict)
    well_beside: float = None
    ring_implant: bool = True


def dummy(type, x, fingers):
    rail = RAILS[type]
    return Device(x, fingers, rail, [rail] * (fingers + 1))


def active(type, x, drain):
    return Device(x, 1, "SIG", [RAILS[type], drain])


def plain_block():
    """Rows of the clean case: 2-finger pfet dummies in line 1a, 1-finger nfet dummies in line 2a."""
    return [
        Row("n-tap", "pfet", [
            Line([dummy("pfet", -4.4, 2), active("pfet", -1.3, "NA"), active("pfet", 1.3, "NA"),
                  dummy("pfet", 4.4, 2)]),
            Line([active("pfet", -1.3, "NA"), active("pfet", 1.3, "NA")]),
        ]),
        Row("p-tap", "nfet", [
            Line([dummy("nfet", -3.9, 1), active("nfet", -1.3, "NB"), active("nfet", 1.3, "NB"),
                  dummy("nfet", 3.9, 1)]),
        ]),
    ]


class Drawing:
    def __init__(self):
        self.shapes = []
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via", x, y, VIA1)
        self.square("met1", x, y, BUS)
        self.square("met2", x, y, BUS)

    def via2(self, x, y):
        self.square("via2", x, y, VIA2)
        self.square("met2", x, y, BUS)
        self.square("met3", x, y, BUS)

    def cuts(self, x1, y1, x2, y2):
        """licon and mcon cuts along the middle of a ring side, from one end to the other."""
        horizontal = x2 - x1 > y2 - y1
        start, stop = (x1, x2) if horizontal else (y1, y2)
        middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
        along = start + RING_INSET
        while along <= stop - RING_INSET + 1e-9:
            x, y = (along, middle) if horizontal else (middle, along)
            self.square("licon", x, y, CUT)
            self.square("mcon", x, y, CUT)
            along += CUT_PITCH


def draw_device(drawing, type, device, bottom):
    top = bottom + WIDTH
    half = device.fingers * PITCH / 2 + DIFF_END
    drawing.box("diff", device.x - half, bottom, device.x + half, top)
    left, right = device.x - half - IMPLANT_GROW, device.x + half + IMPLANT_GROW
    if device.implant_split is None:
        drawing.box(IMPLANT[type], left, bottom - IMPLANT_GROW, right, top + IMPLANT_GROW)
    else:
        # Give the diffusion right of the split the other type's implant
        split = device.x + device.implant_split
        drawing.box(IMPLANT[type], left, bottom - IMPLANT_GROW, split, top + IMPLANT_GROW)
        drawing.box(IMPLANT[OTHER[type]], split, bottom - IMPLANT_GROW, right, top + IMPLANT_GROW)
    gates = [device.x + (k + 0.5 - device.fingers / 2) * PITCH for k in range(device.fingers)]
    stripes = [device.x + (k - device.fingers / 2) * PITCH for k in range(device.fingers + 1)]

    # Draw the gates and their contact pad above the diffusion
    for x in gates:
        drawing.box("poly", x - GATE / 2, bottom - POLY_END, x + GATE / 2, top + PAD_HIGH)
        drawing.square("licon", x, top + (PAD_LOW + PAD_HIGH) / 2, CUT)
        drawing.square("mcon", x, top + (PAD_LOW + PAD_HIGH) / 2, CUT)
    drawing.box("poly", gates[0] - GATE / 2, top + PAD_LOW, gates[-1] + GATE / 2, top + PAD_HIGH)
    for layer in ("li1", "met1"):
        drawing.box(layer, gates[0] - STRIPE / 2, top + PAD_LOW + 0.05, gates[-1] + STRIPE / 2, top + PAD_HIGH - 0.05)

    # Draw the source and drain stripes
    for x in stripes:
        drawing.box("li1", x - STRIPE / 2, bottom + 0.1, x + STRIPE / 2, top - 0.1)
        for y in (bottom + 0.5, bottom + WIDTH / 2, top - 0.5):
            drawing.square("licon", x, y, CUT)
            drawing.square("mcon", x, y, CUT)
    return gates, stripes, top


def draw_line(drawing, type, line, y):
    """Draw a line whose top edge is at y, and return its bottom edge."""
    gate_nets = sorted({device.gate for device in line.devices})
    sd_nets = sorted({net for device in line.devices for net in device.stripes})
    bottom = y - BUS / 2 - len(gate_nets) * BUS_PITCH - PAD_HIGH - WIDTH
    gate_bus = {net: bottom + WIDTH + PAD_HIGH + (k + 1) * BUS_PITCH - BUS_PITCH / 2
                for k, net in enumerate(gate_nets)}
    sd_bus = {net: bottom - POLY_END - (k + 1) * BUS_PITCH + BUS_PITCH / 2 for k, net in enumerate(sd_nets)}
    reach = {}

    for device in line.devices:
        gates, stripes, top = draw_device(drawing, type, device, bottom)

        # Run the gate stub up to its bus
        bus = gate_bus[device.gate]
        drawing.box("met1", gates[0] - STRIPE / 2, top + PAD_LOW + 0.05, gates[0] + STRIPE / 2, bus)
        drawing.via1(gates[0], bus)
        reach.setdefault((device.gate, bus), []).append(gates[0])

        # Run the source and drain stubs down to their buses
        for net, x in zip(device.stripes, stripes):
            bus = sd_bus[net]
            drawing.box("met1", x - STRIPE / 2, bus, x + STRIPE / 2, bottom + WIDTH - 0.1)
            drawing.via1(x, bus)
            reach.setdefault((net, bus), []).append(x)

    # Join each bus on met2 to its trunk
    for (net, bus), xs in reach.items():
        trunk = TRUNKS[net]
        drawing.box("met2", min(xs + [trunk]) - BUS / 2, bus - BUS / 2, max(xs + [trunk]) + BUS / 2, bus + BUS / 2)
        drawing.via2(trunk, bus)
    return bottom - POLY_END - len(sd_nets) * BUS_PITCH


def draw_ring(drawing, row, x1, y1, x2, y2):
    """Draw the ring whose centre line runs round the box, with its gap in the top side.

    row.reach moves li1, met1 or the implant at the ring's outer right edge, by how far each
    reaches past the tap there (um), and row.well_beside draws an n-well beside that edge that
    overlaps the tap by so much.
    """
    half = RING / 2
    outer = x2 + half
    sides = [(x1 - half, y1 - half, x2 + half, y1 + half, "bottom"),
             (x1 - half, y1 - half, x1 + half, y2 + half, "left"),
             (x2 - half, y1 - half, x2 + half, y2 + half, "right")]
    if row.gap:
        sides += [(x1 - half, y2 - half, 3.0 - row.gap / 2, y2 + half, "top"),
                  (3.0 + row.gap / 2, y2 - half, x2 + half, y2 + half, "top")]
    else:
        sides += [(x1 - half, y2 - half, x2 + half, y2 + half, "top")]
    for left, low, right, high, side in sides:
        reach = row.reach if right == outer else {}
        drawing.box("tap", left, low, right, high)
        for layer in ("li1", "met1"):
            drawing.box(layer, left, low, right + reach.get(layer, 0.0), high)
        if row.ring_implant:
            drawing.box(IMPLANT[row.ring], left - IMPLANT_GROW, low - IMPLANT_GROW,
                        right + reach.get("implant", IMPLANT_GROW), high + IMPLANT_GROW)
        if row.ring == "n-tap" and row.type == "nfet":
            drawing.box("nwell", left - WELL_GROW, low - WELL_GROW, right + WELL_GROW, high + WELL_GROW)
        if side != row.bare_side:
            drawing.cuts(left, low, right, high)
    if row.well_beside is not None:
        drawing.box("nwell", outer - row.well_beside, y1 - half, outer + 1.0, y2 + half)

    # Tie the ring to its rail's trunk at the bottom and top sides
    rail = TAP_RAILS[row.ring]
    for y in (y1, y2):
        drawing.via1(TRUNKS[rail], y)
        drawing.via2(TRUNKS[rail], y)


def draw(rows):
    drawing = Drawing()
    x = max(abs(value) for value in TRUNKS.values()) + BUS + RING_CLEAR + RING / 2
    y = 0.0
    for row in rows:
        ring_top = y - RING / 2
        y -= RING + RING_CLEAR
        for index, line in enumerate(row.lines):
            if index:
                y -= LINE_GAP
            y = draw_line(drawing, row.type, line, y)
        y -= RING_CLEAR + RING / 2
        if row.ring_present:
            draw_ring(drawing, row, -x, y, x, ring_top)
        if row.type == "pfet":
            drawing.box("nwell", -x - RING / 2 - WELL_GROW, y - RING / 2 - WELL_GROW,
                        x + RING / 2 + row.reach.get("nwell", WELL_GROW), ring_top + RING / 2 + WELL_GROW)
        y -= RING / 2 + ROW_GAP

    # Run the trunks on met3 from top to bottom, labelled at the top
    for net, trunk in TRUNKS.items():
        drawing.box("met3", trunk - BUS / 2, y, trunk + BUS / 2, 2.0)
        if net in LABELLED:
            drawing.box("pin", trunk - BUS / 2, 1.0, trunk + BUS / 2, 2.0)
            drawing.texts.append((net, trunk, 1.5))
    return drawing


def write(drawing, path, reverse=False, labels=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    shapes = list(reversed(drawing.shapes)) if reverse else drawing.shapes
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
    if labels:
        for name, x, y in drawing.texts:
            cell.shapes(layout.layer(*LAYERS["label"])).insert(db.DText(name, db.DTrans(x, y)))
    # Name this script as the GDS library, so a stray case says where it came from
    options = db.SaveLayoutOptions()
    options.gds2_libname = "tests/cases/layout/make_cases.py"
    layout.write(str(path), options)


def cases():
    """Each case as its name, rows and options of write."""
    clean = plain_block()
    made = {"clean": (clean, {}), "clean_reversed": (clean, {"reverse": True})}

    rows = copy.deepcopy(clean)
    rows[0].gap = 1.0
    made["ring_gap"] = (rows, {})

    # Open the ring wider than the check's gap closing (twice 2 um)
    rows = copy.deepcopy(clean)
    rows[0].gap = 4.5
    made["ring_gap_wide"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[1].ring_present = False
    made["ring_missing"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[1].ring = "n-tap"
    made["ring_wrong_kind"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[1].bare_side = "left"
    made["ring_no_contacts"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[0].lines[0].devices[-1].gate = "SIG"
    made["dummy_gate_on_signal"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[1].lines[0].devices.pop()
    made["dummy_missing"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[1].lines[0].devices.insert(0, dummy("nfet", -6.5, 1))
    made["dummy_extra"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[0].lines[1].devices.append(dummy("pfet", 4.4, 2))
    made["dummy_in_unlisted_line"] = (rows, {})

    # Move the right-hand unit of line 2a off its mirror image: far, by one grid step, and by less
    for name, shift in (("unit_moved", 0.2), ("unit_moved_one_grid", 0.005), ("unit_moved_under_grid", 0.004)):
        rows = copy.deepcopy(clean)
        rows[1].lines[0].devices[2].x += shift
        made[name] = (rows, {})

    # Put the gates of both units of line 2a on VSS, which shorts their gate net to the rail
    rows = copy.deepcopy(clean)
    for device in rows[1].lines[0].devices[1:3]:
        device.gate = "VSS"
    made["gate_shorted_to_rail"] = (rows, {})

    # Pull the n-well of row 1 back to the outer edge of its n-tap ring, then one grid step past it
    for name, margin in (("ntap_well_flush", 0.0), ("ntap_outside_well", -0.005)):
        rows = copy.deepcopy(clean)
        rows[0].reach["nwell"] = margin
        made[name] = (rows, {})

    # Put an n-well beside the p-tap ring of row 2, touching it, then overlapping it by one grid step
    for name, overlap in (("ptap_well_abutting", 0.0), ("ptap_inside_well", 0.005)):
        rows = copy.deepcopy(clean)
        rows[1].well_beside = overlap
        made[name] = (rows, {})

    # Stop li1, met1 or the implant of ring 1 one grid step short of its outer right edge
    for name, layer in (("li1_short", "li1"), ("met1_short", "met1"), ("ring_implant_short", "implant")):
        rows = copy.deepcopy(clean)
        rows[0].reach[layer] = -0.005
        made[name] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[0].reach["implant"] = 0.0
    made["ring_implant_flush"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[0].ring_implant = False
    made["ring_no_implant"] = (rows, {})

    # Tie an end dummy to the other type's rail, in either row
    rows = copy.deepcopy(clean)
    rows[0].lines[0].devices[-1] = dummy("nfet", 4.4, 2)
    made["dummy_pfet_on_vss"] = (rows, {})

    rows = copy.deepcopy(clean)
    rows[1].lines[0].devices[0] = dummy("pfet", -3.9, 1)
    made["dummy_nfet_on_vdd"] = (rows, {})

    # Move the units of line 1b apart and put a dummy on x = 0 between them, then one grid step right of it
    for name, x in (("dummy_on_centre", 0.0), ("dummy_beside_centre", 0.005)):
        rows = copy.deepcopy(clean)
        first, second = rows[0].lines[1].devices
        first.x, second.x = -2.3, 2.3
        rows[0].lines[1].devices.insert(1, dummy("pfet", x, 1))
        made[name] = (rows, {})

    # Put a unit of line 1b outside the right side of its ring
    rows = copy.deepcopy(clean)
    rows[0].lines[1].devices.append(active("pfet", 14.0, "NA"))
    made["device_outside_ring"] = (rows, {})

    # Give the right-hand finger of the left dummy of line 1a nsdm, then only the edge of its diffusion
    for name, split in (("mixed_island", 0.0), ("other_implant_abutting", 1.3)):
        rows = copy.deepcopy(clean)
        rows[0].lines[0].devices[0].implant_split = split
        made[name] = (rows, {})

    made["no_labels"] = (clean, {"labels": False})
    return made


def main(argv):
    if len(argv) != 2:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, (rows, options) in cases().items():
        path = folder / f"{name}.gds"
        write(draw(rows), path, **options)
        print(f"make_cases: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
