"""OTA layout for batch Magic."""

import json
from dataclasses import dataclass, field
from pathlib import Path

from clue import design as design_file
from clue.design import CELL, MIM_MODEL, PORTS, RAILS
from clue.layout.geometry import (
    GATE_PAD_HEIGHT, GRID, METAL3_SPACING, MIM_BOTTOM_SURROUND, STUB_WIDTH, TRACK_GAP, TRACK_PITCH, TRACK_WIDTH,
    TRUNK_PITCH, TRUNK_WIDTH, VIA1_CUT, VIA1_PAD, VIA2_CUT, VIA2_PAD, VIA3_CUT, Channel, LayoutError, Mim, Rect,
    Slot, Span, assign_tracks, centred, snap, units,
)

# Floorplan clearances, um
SLOT_GAP = 0.60
BLOCK_GAP = 2.00
LINE_GAP = 1.00
LANE_TO_TRACK = 0.60
POLY_END = 0.13
TRACK_EDGE = 0.30
RING_WIDTH = 0.50
RING_CLEAR = 1.00
RING_CONTACT_INSET = 0.40
WELL_ENCLOSURE = 0.60
ROW_GAP_SAME = 1.00
ROW_GAP_MIXED = 3.00
PORT_REACH = 1.50
MIM_CLEAR = 2.00
MIM_STRAP = 1.00
# Bottom plates stand well apart, since the kit keeps unrelated metal3 1.34 um from a cap and so 1.14 um from
# its plate
MIM_GAP = 2.00

TAPS = {"n-tap": ("mvnsd", "mvnsc"), "p-tap": ("mvpsd", "mvpsc")}

# Trunk order from left to right; pairs of matched nets sit at equal distances from the centre line
TRUNKS = (
    "VSS", "NB38", "VNB2", "VPB1", "SRCA", "NMIR", "FOLDA", "INP",
    "TAIL",
    "INN", "FOLDB", "OUT", "SRCB", "VPB2", "IBIAS", "VDD",
)
# How the floorplan draws each matched line
ARRANGEMENTS = {"1a": "interleaved", "2": "mirrored", "3": "mirrored", "4a": "interleaved", "4b": "interleaved",
                "5a": "interleaved"}
PORT_SIDE = {"VDD": "top", "VSS": "bottom", "INP": "bottom", "INN": "bottom", "OUT": "bottom", "IBIAS": "bottom"}


@dataclass
class Line:
    name: str
    slots: list
    lane: str = "top"
    y: float = 0.0
    tracks: list = field(default_factory=list)
    offsets: list = field(default_factory=list)
    top: Channel = field(default_factory=Channel)
    bottom: Channel = field(default_factory=Channel)

    def up(self):
        return max(_reach(slot, "top") for slot in self.slots)

    def down(self):
        return max(_reach(slot, "bottom") for slot in self.slots)


def _reach(slot, side):
    """Extent of a device above (top) or below (bottom) its cell's origin."""
    outline = slot.outline()
    sign = 1 if side == "top" else -1
    edge = outline.gate_contact + GATE_PAD_HEIGHT / 2 if slot.lane == side else slot.w / 2 + POLY_END
    return edge + sign * outline.shift


@dataclass
class Row:
    number: int
    type: str
    lines: list
    ring: tuple = ()
    split: bool = False
    strips: list = field(default_factory=list)
    ring_kind: str = ""


# Floorplan

def alternate(source, drain, fingers, mirrored=False):
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return nets[::-1] if mirrored else nets


def unit(device, index, source, drain, gate, mirrored=False):
    return Slot(f"{device.name}_{index}", device.type, device.w, device.l, device.fingers,
                alternate(source, drain, device.fingers, mirrored), gate, device=device.name)


def dummy(device, name):
    rail = RAILS[device.type]
    return Slot(name, device.type, device.w, device.l, device.fingers, [rail] * (device.fingers + 1), rail,
                dummy=True, device=device.name)


def bank(device, source, drain, gate, mirrored=False):
    return [unit(device, k + 1, source, drain, gate, mirrored) for k in range(device.units)]


def interdigitate(a_units, b_units, pattern="ABBA"):
    if len(a_units) != len(b_units) or len(a_units) % 2:
        raise LayoutError(f"{a_units[0].device} has {len(a_units)} units and {b_units[0].device} {len(b_units)}; "
                          f"interleaving them {pattern} needs equal, even numbers")
    a_units, b_units, order = list(a_units), list(b_units), []
    while a_units:
        for letter in pattern:
            order.append((a_units if letter == "A" else b_units).pop(0))
    return order


def grouped(slots, name):
    for slot in slots:
        slot.group = name
    return slots


def ends(plan, line, left_device, right_device, core):
    """The dummies that the plan asks for at each end of a matched line, around its core."""
    left, right = plan.dummies(line)

    def named(side, count, device):
        stem = f"DUMMY_{line.upper()}{side}"
        return [dummy(device, stem if count == 1 else f"{stem}{k + 1}") for k in range(count)]

    return named("L", left, left_device) + core + named("R", right, right_device)


def floorplan(design):
    d = design.devices
    plan = design.plan
    if plan is None:
        raise LayoutError(f"{design.path}: no [layout] table, so the floorplan has no rows, rings or dummies")
    for name in ("M1", "M2"):
        if d[name].units % 4:
            raise LayoutError(f"{name} has {d[name].units} units; the common-centroid quad needs a multiple of four")
    for device in d.values():
        for key in ("w", "l"):
            value = getattr(device, key)
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise LayoutError(f"{device.name}: {key} = {value:g} um is off the {GRID} um grid")

    # Put the folding sources in row 1 and the PMOS bias devices below its tap strip, which keeps the
    # folding line within the block's width
    folding = interdigitate(bank(d["M4"], "VDD", "FOLDA", "VPB1"), bank(d["M5"], "VDD", "FOLDB", "VPB1"))
    row1 = Row(1, "pfet", [
        Line("1a", grouped(ends(plan, "1a", d["M4"], d["M5"], folding), "M4M5")),
        Line("1b", bank(d["MB3"], "VDD", "NB38", "VPB1") + bank(d["MB8"], "NB38", "VPB1", "VPB2")
             + bank(d["MB5"], "VDD", "VPB2", "VPB2") + bank(d["MB6"], "VDD", "VNB2", "VPB1"), lane="bottom"),
    ], split=True)

    # Mirror the PMOS cascodes in row 2
    cascodes = bank(d["M6"], "FOLDA", "NMIR", "VPB2") + bank(d["M7"], "FOLDB", "OUT", "VPB2", mirrored=True)
    row2 = Row(2, "pfet", [Line("2", grouped(ends(plan, "2", d["M6"], d["M7"], cascodes), "M6M7"))])

    # Mirror the NMOS cascodes in row 3
    cascodes = bank(d["M8"], "SRCA", "NMIR", "VNB2") + bank(d["M9"], "SRCB", "OUT", "VNB2", mirrored=True)
    row3 = Row(3, "nfet", [Line("3", grouped(ends(plan, "3", d["M8"], d["M9"], cascodes), "M8M9"))])

    # Build the input quad, tail and reference of row 4
    quarter = d["M1"].units // 4
    pair_a = bank(d["M1"], "TAIL", "FOLDA", "INP")
    pair_b = bank(d["M2"], "TAIL", "FOLDB", "INN")
    upper = interdigitate(pair_a[:2 * quarter], pair_b[:2 * quarter], "ABBA")
    lower = interdigitate(pair_a[2 * quarter:], pair_b[2 * quarter:], "BAAB")
    # Flank the quad with the tail units, four beside the upper line and the rest beside the lower,
    # with MB1, which shares their unit, among the lower right ones
    tail = bank(d["M3"], "VSS", "TAIL", "IBIAS")
    if len(tail) < 5:
        raise LayoutError(f"M3 has {len(tail)} units; it needs five or more to flank both lines of the quad")
    upper_tail, lower_tail = tail[:4], tail[4:]
    half = (len(lower_tail) + 1) // 2
    lower_left, lower_right = lower_tail[:half], lower_tail[half:]
    middle = len(lower_right) // 2
    lower_right = lower_right[:middle] + bank(d["MB1"], "VSS", "IBIAS", "IBIAS") + lower_right[middle:]
    row4 = Row(4, "nfet", [
        Line("4a", grouped(upper_tail[:2], "left")
             + grouped(ends(plan, "4a", d["M1"], d["M2"], upper), "quad")
             + grouped(upper_tail[2:], "right")),
        Line("4b", grouped(lower_left, "left")
             + grouped(ends(plan, "4b", d["M2"], d["M1"], lower), "quad")
             + grouped(lower_right, "right"), lane="bottom"),
    ])

    # Interleave the bottom mirror in row 5, above the NMOS bias devices
    mirror = interdigitate(bank(d["M10"], "VSS", "SRCA", "NMIR"), bank(d["M11"], "VSS", "SRCB", "NMIR"))
    row5 = Row(5, "nfet", [
        Line("5a", grouped(ends(plan, "5a", d["M10"], d["M11"], mirror), "M10M11")),
        Line("5b", bank(d["MB2"], "VSS", "VPB1", "IBIAS") + bank(d["MB4"], "VSS", "VPB2", "IBIAS")
             + bank(d["MB7"], "VSS", "VNB2", "VNB2"), lane="bottom"),
    ])

    rows = [row1, row2, row3, row4, row5]
    check_plan(plan, rows)
    for row in rows:
        for line in row.lines:
            for slot in line.slots:
                slot.lane = line.lane
    return rows


def check_plan(plan, rows):
    """The plan's rows, lines and rings against the rows that the floorplan builds."""
    built = [(row.number, row.type, tuple(line.name for line in row.lines)) for row in rows]
    planned = [(row.number, row.device_type, row.lines) for row in plan.rows]
    if built != planned:
        raise LayoutError(f"{plan.path}: the [layout] rows {planned} differ from the floorplan's {built}")
    for name in plan.lines:
        if name not in ARRANGEMENTS:
            raise LayoutError(f"{plan.path}: line {name} has no matched array to put dummies beside")
    for name, arrangement in ARRANGEMENTS.items():
        entry = plan.lines.get(name)
        if entry is None:
            raise LayoutError(f"{plan.path}: line {name} holds a matched array, so the [layout] table must list it")
        if entry.arrangement != arrangement:
            raise LayoutError(f"{plan.path}: line {name} is {entry.arrangement} in the [layout] table, "
                              f"but the floorplan draws it {arrangement}")
    for row, entry in zip(rows, plan.rows):
        row.ring_kind = entry.ring


# Placement

def place_line(line):
    """Put the slots side by side, with the quad or main array centred on x = 0."""
    x = 0.0
    positions = []
    previous = None
    for slot in line.slots:
        half = slot.outline().half_width
        if previous is not None:
            gap = SLOT_GAP if _same_group(previous, slot) else BLOCK_GAP
            x += previous.outline().half_width + gap + half
        positions.append(x)
        previous = slot
    core = [k for k, slot in enumerate(line.slots) if slot.dummy] or [0, len(line.slots) - 1]
    centre = (positions[core[0]] + positions[core[-1]]) / 2
    for slot, position in zip(line.slots, positions):
        slot.x = snap(position - centre)


def _same_group(left, right):
    return (left.group or left.device) == (right.group or right.device)


def trunk_positions():
    centre = TRUNKS.index("TAIL")
    return {net: snap((k - centre) * TRUNK_PITCH) for k, net in enumerate(TRUNKS)}


def route_line(line, trunks):
    """Give each net of the line a track over the devices and each gate net a channel track."""
    reach = max(slot.w for slot in line.slots) / 2 - TRACK_EDGE
    count = int(reach // TRACK_PITCH)
    offsets = [snap(k * TRACK_PITCH) for k in range(-count, count + 1)]

    spans = {}
    for slot in line.slots:
        outline = slot.outline()
        limit = slot.w / 2 - TRACK_EDGE
        for net, x in zip(slot.stripes, outline.stripes()):
            span = spans.setdefault(net, Span(net, trunks[net], trunks[net], -reach, reach))
            span.x1, span.x2 = min(span.x1, slot.x + x), max(span.x2, slot.x + x)
            if slot.device not in span.devices:
                span.devices += (slot.device,)
            # Note the device whose fingers narrow the range most
            low, high = outline.shift - limit, outline.shift + limit
            if high - low < span.high - span.low - 1e-9:
                span.bound = f"{slot.w:g} um fingers of {slot.device}"
            span.low, span.high = max(span.low, low), min(span.high, high)
    for span in spans.values():
        span.x1 -= VIA2_PAD / 2
        span.x2 += VIA2_PAD / 2
    line.tracks = assign_tracks(list(spans.values()), offsets, TRACK_GAP, f"line {line.name}")
    line.offsets = offsets

    for lane in ("top", "bottom"):
        gates = {}
        for slot in line.slots:
            if slot.lane != lane:
                continue
            span = gates.setdefault(slot.gate, Span(slot.gate, trunks[slot.gate], trunks[slot.gate], 0, 99))
            span.x1, span.x2 = min(span.x1, slot.x), max(span.x2, slot.x)
            if slot.device not in span.devices:
                span.devices += (slot.device,)
        for span in gates.values():
            span.x1 -= VIA2_PAD / 2
            span.x2 += VIA2_PAD / 2
        channel = getattr(line, lane)
        channel.spans = assign_tracks(list(gates.values()), list(range(100)), TRACK_GAP,
                                      f"channel {lane} of line {line.name}", inwards=False)


def channel_height(channel):
    if not channel.count():
        return 0.0
    return LANE_TO_TRACK + (channel.count() - 1) * TRACK_PITCH + TRACK_WIDTH / 2


def stack(rows):
    """Set the y of every line from the top down, and each row's ring centre line."""
    y = 0.0
    previous = None
    for row in rows:
        if previous is not None:
            y -= ROW_GAP_SAME if previous.type == row.type else ROW_GAP_MIXED + WELL_ENCLOSURE
        ring_top = snap(y - RING_WIDTH / 2)
        y -= RING_WIDTH + RING_CLEAR
        for index, line in enumerate(row.lines):
            if index and row.split:
                y -= RING_CLEAR
                row.strips.append(snap(y - RING_WIDTH / 2))
                y -= RING_WIDTH + RING_CLEAR
            elif index:
                y -= LINE_GAP
            y -= channel_height(line.top)
            line.y = snap(y - line.up())
            y = line.y - line.down() - channel_height(line.bottom)
        y -= RING_CLEAR + RING_WIDTH
        row.ring = [None, ring_top, None, snap(y + RING_WIDTH / 2)]
        previous = row


# Shapes

@dataclass
class Drawing:
    paint: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    points: dict = field(default_factory=dict)
    mims: list = field(default_factory=list)

    def via1(self, x, y):
        self.paint.append(centred("metal1", x, y, VIA1_PAD, VIA1_PAD))
        self.paint.append(centred("metal2", x, y, VIA1_PAD, VIA1_PAD))
        self.contacts.append(centred("via1", x, y, VIA1_CUT, VIA1_CUT))

    def via2(self, net, x, y):
        """A via up to the net's trunk, which must then reach y."""
        self.paint.append(centred("metal2", x, y, VIA2_PAD, VIA2_PAD))
        self.paint.append(centred("metal3", x, y, VIA2_PAD, VIA2_PAD))
        self.contacts.append(centred("via2", x, y, VIA2_CUT, VIA2_CUT))
        low, high = self.points.get(net, (y, y))
        self.points[net] = (min(low, y), max(high, y))


def track_y(line, span):
    return snap(line.y + line.offsets[span.track])


def channel_y(line, lane, index):
    if lane == "top":
        return snap(line.y + line.up() + LANE_TO_TRACK + index * TRACK_PITCH)
    return snap(line.y - line.down() - LANE_TO_TRACK - index * TRACK_PITCH)


def draw_line(drawing, line, trunks):
    for slot in line.slots:
        slot.y = line.y
        drawing.devices.append(slot)

    # Drop a via from every diffusion stripe to its net's track
    for span in line.tracks:
        y = track_y(line, span)
        drawing.paint.append(Rect("metal2", snap(span.x1), y - TRACK_WIDTH / 2, snap(span.x2), y + TRACK_WIDTH / 2))
        for slot in line.slots:
            for net, x in zip(slot.stripes, slot.outline().stripes()):
                if net == span.net:
                    drawing.via1(snap(slot.x + x), y)
        drawing.via2(span.net, trunks[span.net], y)

    # Draw the gate bars, stubs and channel tracks
    for lane in ("top", "bottom"):
        channel = getattr(line, lane)
        index = {span.net: span.track for span in channel.spans}
        for span in channel.spans:
            y = channel_y(line, lane, span.track)
            drawing.paint.append(Rect("metal2", snap(span.x1), y - TRACK_WIDTH / 2, snap(span.x2), y + TRACK_WIDTH / 2))
            drawing.via2(span.net, trunks[span.net], y)
        for slot in line.slots:
            if slot.lane != lane:
                continue
            outline = slot.outline()
            sign = 1 if lane == "top" else -1
            pad_y = snap(line.y + outline.shift + sign * outline.gate_contact)
            gates = outline.gates()
            half = outline.gate_pad_width / 2
            drawing.paint.append(Rect("metal1", snap(slot.x + gates[0] - half), pad_y - GATE_PAD_HEIGHT / 2,
                                      snap(slot.x + gates[-1] + half), pad_y + GATE_PAD_HEIGHT / 2))
            y = channel_y(line, lane, index[slot.gate])
            low, high = sorted((pad_y, y))
            drawing.paint.append(Rect("metal1", snap(slot.x - STUB_WIDTH / 2), low, snap(slot.x + STUB_WIDTH / 2), high))
            drawing.via1(slot.x, y)


def draw_ring(drawing, row, x1, x2):
    diffusion, contact = TAPS[row.ring_kind]
    _, top, _, bottom = row.ring
    row.ring = [x1, top, x2, bottom]
    half = RING_WIDTH / 2
    sides = [
        (x1 - half, top - half, x2 + half, top + half, "h"),
        (x1 - half, bottom - half, x2 + half, bottom + half, "h"),
        (x1 - half, bottom - half, x1 + half, top + half, "v"),
        (x2 - half, bottom - half, x2 + half, top + half, "v"),
    ]
    # A tall row gets a tap strip across it, to keep every diffusion within the latch-up distance of a tap
    sides += [(x1 - half, y - half, x2 + half, y + half, "h") for y in row.strips]
    for left, low, right, high, direction in sides:
        for layer in (diffusion, "locali", "metal1"):
            drawing.paint.append(Rect(layer, snap(left), snap(low), snap(right), snap(high)))
        inset = RING_CONTACT_INSET + half
        cut = 0.085
        if direction == "h":
            strip = (left + inset, (low + high) / 2 - cut, right - inset, (low + high) / 2 + cut)
        else:
            strip = ((left + right) / 2 - cut, low + inset, (left + right) / 2 + cut, high - inset)
        for layer in (contact, "mcon"):
            drawing.contacts.append(Rect(layer, *(snap(value) for value in strip)))
    return {"row": row.number, "kind": row.ring_kind.replace("-", ""), "net": RAILS[row.type],
            "centre_line": [round(value, 3) for value in (x1, top, x2, bottom)],
            "strips": [round(y, 3) for y in row.strips], "width": RING_WIDTH}


def place_mims(drawing, output):
    """Stack the MIM units in a column left of the block, from its bottom edge up."""
    if not output.mim_units:
        return

    # Refuse a side whose half is off the grid, since the generator centres the unit
    for key in ("mim_w", "mim_l"):
        value = getattr(output, key)
        if abs(value / (2 * GRID) - round(value / (2 * GRID))) > 1e-6:
            raise LayoutError(f"output.{key} = {value:g} um is not a whole number of {2 * GRID:g} um, "
                              f"so the centred MIM falls off the {GRID} um grid")

    # Stack the units upwards from the block's lowest shape, clear of its leftmost one
    left = min(rect.x1 for rect in drawing.paint)
    bottom = min(rect.y1 for rect in drawing.paint)
    for index in range(output.mim_units):
        mim = Mim(f"CM_{index + 1}", output.mim_w, output.mim_l)
        mim.x = snap(left - MIM_CLEAR - mim.half_width)
        mim.y = snap(bottom + mim.half_height + index * (2 * mim.half_height + MIM_GAP))
        drawing.mims.append(mim)


def strap_mims(drawing, trunks):
    """Tie each bottom plate to VSS on metal3 and each top plate to OUT on metal4, the straps along
    opposite edges of the unit so that they do not overlap."""
    straps = []
    for mim in drawing.mims:
        plate, top = mim.bottom_plate(), mim.top_plate()
        ground = Rect("metal3", snap(plate.x2 - MIM_BOTTOM_SURROUND / 2), plate.y1,
                      snap(trunks["VSS"] + TRUNK_WIDTH / 2), snap(plate.y1 + MIM_STRAP))
        lead = Rect("metal4", snap(top.x2 - MIM_STRAP), snap(top.y2 - MIM_STRAP),
                    snap(trunks["OUT"] + TRUNK_WIDTH / 2), top.y2)

        # Refuse a ground strap that would cross or crowd another trunk, which shares its metal3
        for net, x in trunks.items():
            if net != "VSS" and x - TRUNK_WIDTH / 2 < ground.x2 + METAL3_SPACING:
                raise LayoutError(f"{mim.name}: its metal3 strap to VSS would cross or crowd the {net} trunk")

        # Bring the VSS and OUT trunks to the straps
        for net, strap in (("VSS", ground), ("OUT", lead)):
            y = snap((strap.y1 + strap.y2) / 2)
            low, high = drawing.points.get(net, (y, y))
            drawing.points[net] = (min(low, y), max(high, y))
        straps.append((ground, lead))
    return straps


def build(design):
    rows = floorplan(design)
    trunks = trunk_positions()
    for row in rows:
        for line in row.lines:
            place_line(line)
            route_line(line, trunks)
    stack(rows)

    drawing = Drawing()
    for row in rows:
        for line in row.lines:
            draw_line(drawing, line, trunks)

    # Draw the rings, all as wide as the widest row
    extent = max(
        max(abs(slot.x) + slot.outline().half_width for line in row.lines for slot in line.slots)
        for row in rows
    )
    spans = [span for row in rows for line in row.lines for span in [*line.tracks, *line.top.spans, *line.bottom.spans]]
    extent = max(extent, max(abs(span.x1) for span in spans), max(abs(span.x2) for span in spans),
                 max(abs(x) for x in trunks.values()) + TRUNK_WIDTH)
    ring_x = snap(extent + RING_CLEAR + RING_WIDTH / 2)
    rings = [draw_ring(drawing, row, -ring_x, ring_x) for row in rows]

    # Tie every ring to its rail's trunk
    for row in rows:
        rail = RAILS[row.type]
        for y in (row.ring[1], row.ring[3]):
            drawing.via1(trunks[rail], y)
            drawing.via2(rail, trunks[rail], y)

    # Cover the PMOS rows with the well
    wells = [row for row in rows if row.type == "pfet"]
    if wells:
        outer = ring_x + RING_WIDTH / 2 + WELL_ENCLOSURE
        top = max(row.ring[1] for row in wells) + RING_WIDTH / 2 + WELL_ENCLOSURE
        bottom = min(row.ring[3] for row in wells) - RING_WIDTH / 2 - WELL_ENCLOSURE
        drawing.paint.insert(0, Rect("nwell", snap(-outer), snap(top), snap(outer), snap(bottom)))

    # Place the MIM units and bring both trunks to their straps
    place_mims(drawing, design.output)
    straps = strap_mims(drawing, trunks)

    # Run the trunks, each port to its edge of the block
    block_top = max(rect.y2 for rect in drawing.paint) + PORT_REACH
    block_bottom = min(rect.y1 for rect in drawing.paint) - PORT_REACH
    for net, x in trunks.items():
        if net not in drawing.points:
            raise LayoutError(f"trunk {net} connects nothing")
        low, high = drawing.points[net]
        if PORT_SIDE.get(net) == "top":
            high = block_top
        elif PORT_SIDE.get(net) == "bottom":
            low = block_bottom
        drawing.paint.append(Rect("metal3", snap(x - TRUNK_WIDTH / 2), snap(low - VIA2_PAD / 2),
                                  snap(x + TRUNK_WIDTH / 2), snap(high + VIA2_PAD / 2)))
        if net in PORTS:
            y = high if PORT_SIDE[net] == "top" else low
            edge = 1 if PORT_SIDE[net] == "top" else -1
            label = Rect("metal3", snap(x - TRUNK_WIDTH / 2), snap(min(y, y - edge * 1.0)),
                         snap(x + TRUNK_WIDTH / 2), snap(max(y, y - edge * 1.0)))
            drawing.labels.append((net, label))

    # Draw the MIM straps, with a via3 onto the OUT trunk
    for ground, lead in straps:
        drawing.paint += [ground, lead]
        drawing.contacts.append(centred("via3", trunks["OUT"], (lead.y1 + lead.y2) / 2, VIA3_CUT, VIA3_CUT))

    # Declare each dummy as extraction sees it, a finger each
    dummies = [
        {"name": f"{slot.name}.{finger + 1}", "row": row.number, "line": line.name, "type": slot.type,
         "rail": slot.gate, "gate_x": round(slot.x + x, 3), "y": round(line.y, 3)}
        for row in rows for line in row.lines for slot in line.slots if slot.dummy
        for finger, x in enumerate(slot.outline().gates())
    ]
    declaration = {
        "cell": CELL,
        "generator": "clue layout",
        "source": design.path.as_posix(),
        "rings": rings,
        "dummies": dummies,
        "rows": [{"row": row.number, "type": row.type, "lines": [line.name for line in row.lines]} for row in rows],
    }
    if drawing.mims:
        declaration["mims"] = [
            {"name": mim.name, "model": MIM_MODEL, "w": mim.w, "l": mim.l, "x": round(mim.x, 3),
             "y": round(mim.y, 3), "top": "OUT", "bottom": "VSS"}
            for mim in drawing.mims
        ]
    return drawing, declaration


# Magic script

def _box(rect):
    return f"box values {rect.x1:.3f}um {rect.y1:.3f}um {rect.x2:.3f}um {rect.y2:.3f}um"


def _device_cell(slot):
    top = int(slot.lane == "top")
    return f"ota_{slot.type}_w{slot.w:g}_l{slot.l:g}_nf{slot.fingers}_{'t' if top else 'b'}".replace(".", "p")


def _mim_cell(mim):
    return f"ota_mim_w{mim.w:g}_l{mim.l:g}".replace(".", "p")


# Port class and use in the LEF
PORT_CLASSES = {
    "VDD": ("inout", "power"),
    "VSS": ("inout", "ground"),
    "INP": ("input", "signal"),
    "INN": ("input", "signal"),
    "OUT": ("output", "signal"),
    "IBIAS": ("input", "signal"),
}


def script(drawing, source):
    for rect in [*drawing.paint, *drawing.contacts]:
        for value in (rect.x1, rect.y1, rect.x2, rect.y2):
            units(value)
    lines = [
        "# OTA layout for batch Magic",
        f"# Generated by `clue layout` from {source}; edit that file or the generator, not this script.",
        "drc off",
        "snap internal",
        "",
        "# Draw each device shape once with the kit's generator",
    ]
    cells = {}
    for slot in drawing.devices:
        cells.setdefault(_device_cell(slot), slot)
    for name, slot in cells.items():
        model = design_file.MODELS[slot.type]
        top = int(slot.lane == "top")
        lines += [
            f"load {name} -silent",
            "box values 0 0 0 0",
            f"sky130::{model}_draw [dict merge [sky130::{model}_defaults] "
            f"{{w {slot.w:g} l {slot.l:g} nf {slot.fingers} m 1 guard 0 topc {top} botc {1 - top}}}]",
        ]
    for name, mim in {_mim_cell(mim): mim for mim in drawing.mims}.items():
        lines += [
            f"load {name} -silent",
            "box values 0 0 0 0",
            f"sky130::{MIM_MODEL}_draw [dict merge [sky130::{MIM_MODEL}_defaults] {{w {mim.w:g} l {mim.l:g}}}]",
        ]
    lines += ["", f"# Place the devices in {CELL}", f"load {CELL} -silent", "box values 0 0 0 0"]
    for slot in drawing.devices:
        lines += [
            f"getcell {_device_cell(slot)} child 0 0 parent {slot.x:.3f}um {slot.y:.3f}um",
            f"identify {slot.name}",
        ]
    if drawing.mims:
        lines += ["", "# Place the MIM units mirrored, each bottom plate's contact column away from the block"]
    for mim in drawing.mims:
        lines += [
            f"getcell {_mim_cell(mim)} h child 0 0 parent {mim.x:.3f}um {mim.y:.3f}um",
            f"identify {mim.name}",
        ]
    lines += ["", "# Wells, rings, tracks and trunks"]
    for rect in drawing.paint:
        lines += [_box(rect), f"paint {rect.layer}"]
    lines += ["", "# Contacts and vias, after the metal they join"]
    for rect in drawing.contacts:
        lines += [_box(rect), f"paint {rect.layer}"]
    lines += ["", "# Ports on metal3"]
    for index, (net, rect) in enumerate(drawing.labels, start=1):
        direction, use = PORT_CLASSES[net]
        lines += [_box(rect), f"label {net} c metal3", f"port make {index}", f"port class {direction}",
                  f"port use {use}"]
    names = " ".join(sorted([slot.name for slot in drawing.devices] + [mim.name for mim in drawing.mims]))
    lines += [
        "",
        "# Check that every device was placed under its own name",
        "select top cell",
        "set placed [lsort [instance list children]]",
        f"set wanted [lsort {{{names}}}]",
        "if {$placed ne $wanted} {",
        '    puts stderr "layout: placed devices differ from the floorplan"',
        "    exit 1",
        "}",
        "",
        "# Write the layout",
        "select top cell",
        "box values 0 0 0 0",
        f"gds write {CELL}.gds",
        "",
        "# Write the abstract",
        "# Each pin is only its labelled metal3 (-pinonly), and the rest of every net goes under OBS.",
        f"lef write {CELL} -pinonly",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def write(design_path, out_path, declared_path):
    design = design_file.load(design_path)
    drawing, declaration = build(design)
    out_path, declared_path = Path(out_path), Path(declared_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    declared_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(script(drawing, design.path.as_posix()))
    declared_path.write_text(json.dumps(declaration, indent=2) + "\n")
    return out_path, declared_path
