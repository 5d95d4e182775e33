"""Layout check of a GDS."""

import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from clue.design import CELL, RAILS
from clue.layout import plan as floorplan
from clue.layout.geometry import GRID

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met3_pin": (70, 16), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = ((70, 5), (70, 16), (70, 20))
IMPLANTS = {"n-tap": "nsdm", "p-tap": "psdm"}

# Every point of a ring must lie within this distance of a licon cut and of an mcon cut, um
CONTACT_REACH = 1.0

# A ring open by up to twice this is closed to find its gap and the devices it should enclose, um
GAP_CLOSING = 2.0

# A matched unit may sit off its mirror image, or a gap off the array's own, by less than one grid step, um
SYMMETRY_TOLERANCE = GRID

# Record length 6 and record type HEADER
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutCheckError(ValueError):
    pass


@dataclass
class Island:
    """One diffusion island and the devices (fingers) on it."""

    type: str
    box: db.DBox
    fingers: int
    gates: frozenset
    diffusions: frozenset
    kind: str = ""
    row: int = 0
    line: str = "?"

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y

    @property
    def top(self):
        return self.box.top

    @property
    def bottom(self):
        return self.box.bottom


@dataclass
class Ring:
    kind: str
    box: db.DBox
    holes: int
    enclosure: db.Region
    gaps: list = field(default_factory=list)
    nets: tuple = ()
    problems: list = field(default_factory=list)

    @property
    def closed(self):
        return not self.gaps

    @property
    def top(self):
        return self.box.top


@dataclass
class FoundRow:
    ring: Ring = None
    islands: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    @property
    def top(self):
        if self.ring is not None:
            return self.ring.top
        return max(island.top for island in self.islands)


@dataclass
class Result:
    rows: list
    rings: list
    dummies: list
    problems: list

    @property
    def passed(self):
        return not self.problems


def position(box):
    centre = box.center()
    return f"({centre.x:.3f}, {centre.y:.3f})"


def extent(box):
    return f"x {box.left:.3f} to {box.right:.3f}, y {box.bottom:.3f} to {box.top:.3f}"


# Reading

def read(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise LayoutCheckError(f"{path}: the GDS file is empty")
    if head != GDS_HEADER:
        raise LayoutCheckError(f"{path}: not a GDS file (it does not begin with a GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: the GDS cannot be read: {error}") from error
    top = layout.cell(cell)
    if top is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise LayoutCheckError(f"{path}: no cell {cell} in the GDS (its top cells: {tops})")
    return layout, top


def labels(layout, top):
    found = set()
    for spec in LABELS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                found.add(shapes.shape().text_string)
            shapes.next()
    return found


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


# Connectivity

@dataclass(frozen=True)
class Device:
    type: str
    x: float
    y: float
    terminals: dict


def extract(layout, top):
    """Return every gate as a Device, the names of the labelled nets and the tap shapes of each."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    texts = [l2n.make_text_layer(layout.layer(*spec), f"text_{spec[0]}_{spec[1]}") for spec in LABELS]

    # Derive gates and source/drain by implant
    diff, poly = layers["diff"], layers["poly"]
    derived = {
        "pgate": diff & poly & layers["psdm"], "ngate": diff & poly & layers["nsdm"],
        "psd": (diff & layers["psdm"]) - poly, "nsd": (diff & layers["nsdm"]) - poly,
    }
    for name, region in derived.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": derived["psd"], "G": derived["pgate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": poly})

    # Connect the stack from diffusion to metal3 and its labels
    for region in (derived["psd"], derived["nsd"], poly, layers["tap"]):
        l2n.connect(region)
        l2n.connect(region, layers["licon"])
    chain = ["licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met3_pin"])
    l2n.connect(layers["met3"], layers["met3_pin"])
    for text in texts:
        l2n.connect(layers["met3"], text)
        l2n.connect(layers["met3_pin"], text)
    l2n.extract_netlist()

    # Collect the tap of each labelled net while the hierarchy is still there
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(top.name)
    taps = {}
    for net in circuit.each_net():
        for name in net_names(net):
            taps.setdefault(name, db.Region()).insert(l2n.shapes_of_net(net, layers["tap"], True))

    # Flatten to give every device the nets of the top cell
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    devices = []
    for device in circuit.each_device():
        where = device.trans.disp
        terminals = {terminal.name: net_name(device.net_for_terminal(terminal.id()))
                     for terminal in device.device_class().terminal_definitions()}
        devices.append(Device("pfet" if device.device_class().name == "PMOS" else "nfet", where.x, where.y,
                              terminals))
    names = {name for net in circuit.each_net() for name in net_names(net)}
    return devices, names, taps


def net_names(net):
    """The label names on a net; KLayout joins several with commas."""
    return tuple(name for name in (net.name or "").split(",") if name)


def net_name(net):
    if net is None:
        return "(none)"
    names = net_names(net)
    return ",".join(names) if names else net.expanded_name()


def find_islands(layout, top, devices):
    dbu = layout.dbu
    diffusion = list(flat(layout, top, "diff").each())
    found = {}
    for device in devices:
        point = db.Point(round(device.x / dbu), round(device.y / dbu))
        index = next((k for k, polygon in enumerate(diffusion)
                      if polygon.bbox().contains(point) and polygon.inside(point)), None)
        if index is None:
            raise LayoutCheckError(f"a {device.type} at ({device.x:.3f}, {device.y:.3f}) lies on no diffusion")
        entry = found.setdefault(index, {"types": set(), "fingers": 0, "gates": set(), "diffusions": set()})
        entry["types"].add(device.type)
        entry["fingers"] += 1
        entry["gates"].add(device.terminals["G"])
        entry["diffusions"].update((device.terminals["S"], device.terminals["D"]))

    islands = []
    for index, entry in sorted(found.items()):
        box = diffusion[index].bbox().to_dtype(dbu)
        if len(entry["types"]) > 1:
            raise LayoutCheckError(f"the diffusion at {extent(box)} holds both pfets and nfets")
        islands.append(Island(entry["types"].pop(), box, entry["fingers"], frozenset(entry["gates"]),
                              frozenset(entry["diffusions"])))
    for island in islands:
        island.kind = classify(island, islands)
    return islands


def classify(island, islands=()):
    """dummy, untied, other rail, shorted or active, from the nets of the island's gates and sources/drains.

    An island with its gates on the rail whose source or drain shares a signal net with another island
    is a working device whose gate net is shorted to the rail, not a dummy.
    """
    rail = RAILS[island.type]
    other = next(name for name in RAILS.values() if name != rail)
    gates_tied = island.gates == {rail}
    diffusions_tied = island.diffusions == {rail}
    if gates_tied and diffusions_tied:
        return "dummy"
    if island.gates | island.diffusions == {other}:
        return "other rail"
    if gates_tied:
        signals = island.diffusions - {rail}
        shared = any(signals & (item.gates | item.diffusions) for item in islands if item is not island)
        return "shorted" if shared else "untied"
    if diffusions_tied:
        return "untied"
    return "active"


# Rings

def uncovered(ring, cuts, reach):
    """The part of a ring farther than reach from every cut, in the ring's own units."""
    return ring - (cuts & ring).sized(reach)


def closing(region, distance):
    return region.sized(distance).sized(-distance)


def find_rings(layout, top, islands, rail_taps):
    """Return the rings and the boxes of tap shapes that belong to no ring."""
    dbu = layout.dbu
    regions = {name: flat(layout, top, name) for name in
               ("tap", "nsdm", "psdm", "nwell", "li1", "met1", "licon", "mcon")}
    distance = round(GAP_CLOSING / dbu)

    # Close each tap loop on its own, to keep neighbouring rings apart
    rings, strips = [], db.Region()
    for polygon in regions["tap"].each():
        tap = db.Region(polygon)
        closed = closing(tap, distance)
        if closed.holes().is_empty():
            strips.insert(polygon)
        else:
            rings.append(make_ring(tap, closed, regions, rail_taps, dbu))

    # Join the pieces of a ring that is open in two places or more
    strips.merge()
    strays = []
    for polygon in closing(strips, distance).each():
        part = strips & db.Region(polygon)
        box = polygon.bbox()
        if polygon.holes():
            rings.append(make_ring(part, db.Region(polygon), regions, rail_taps, dbu))
        elif any(box.contains(db.Point(round(island.x / dbu), round(island.y / dbu))) for island in islands):
            # Take a loop open too wide to close as a ring round its own extent, and find its gap
            # against a frame of that extent no wider than its tap
            outline = db.Region(box)
            width = max(1, int(2 * part.area() / part.perimeter()))
            frame = outline - db.Region(box.enlarged(-width, -width))
            gaps = [gap.bbox().to_dtype(dbu) for gap in (frame - part).each()] or [box.to_dtype(dbu)]
            rings.append(make_ring(part, outline, regions, rail_taps, dbu, outline - part, gaps))
        else:
            strays.append(box.to_dtype(dbu))
    return rings, strays


def make_ring(tap, closed, regions, rail_taps, dbu, enclosure=None, gaps=None):
    if enclosure is None:
        enclosure = closed.holes()
    box = tap.bbox().to_dtype(dbu)
    area = tap.area()

    # Name the kind by the implant over most of the loop
    covers = {kind: (tap & regions[implant]).area() for kind, implant in IMPLANTS.items()}
    kind = max(covers, key=covers.get) if max(covers.values()) * 2 > area else "no implant"
    ring = Ring(kind, box, sum(polygon.holes() for polygon in tap.each()), enclosure)

    # Find each gap as the tap that closing adds
    if gaps is not None:
        ring.gaps = gaps
    elif not (enclosure - tap.holes()).is_empty():
        ring.gaps = [polygon.bbox().to_dtype(dbu) for polygon in (closed - tap).each()] or [box]

    def first(region):
        return position(next(region.each()).bbox().to_dtype(dbu))

    # Check implant, well, metal and contacts over the whole loop
    if kind in IMPLANTS:
        bare = tap - regions[IMPLANTS[kind]]
        if not bare.is_empty():
            ring.problems.append(f"part of the ring lacks {IMPLANTS[kind]}, near {first(bare)}")
        other = "psdm" if kind == "n-tap" else "nsdm"
        if not (tap & regions[other]).is_empty():
            ring.problems.append(f"part of the ring is under {other}, near {first(tap & regions[other])}")
    else:
        ring.problems.append("the ring is under neither nsdm nor psdm")
    if kind == "n-tap" and not (tap - regions["nwell"]).is_empty():
        ring.problems.append(f"part of the n-tap ring lies outside nwell, near {first(tap - regions['nwell'])}")
    if kind == "p-tap" and not (tap & regions["nwell"]).is_empty():
        ring.problems.append(f"part of the p-tap ring lies in nwell, near {first(tap & regions['nwell'])}")
    for metal in ("li1", "met1"):
        bare = tap - regions[metal]
        if not bare.is_empty():
            ring.problems.append(f"{metal} does not cover the ring near {first(bare)}")
    reach = round(CONTACT_REACH / dbu)
    for cut in ("licon", "mcon"):
        bare = uncovered(tap, regions[cut], reach)
        if not bare.is_empty():
            ring.problems.append(f"no {cut} within {CONTACT_REACH:g} um of the ring near {first(bare)}")

    ring.nets = tuple(sorted(name for name, shapes in rail_taps.items() if not (tap & shapes).is_empty()))
    return ring


# Rows and lines

def order_rows(rows):
    return sorted(rows, key=lambda row: -row.top)


def cluster_lines(islands):
    """Group islands that overlap in y into lines, from the top down."""
    lines = []
    bottom = None
    for island in sorted(islands, key=lambda island: (-island.top, island.x)):
        if lines and island.top > bottom:
            lines[-1].append(island)
            bottom = min(bottom, island.bottom)
        else:
            lines.append([island])
            bottom = island.bottom
    for line in lines:
        line.sort(key=lambda island: island.x)
    return lines


def build_rows(rings, islands, dbu, problems):
    rows = [FoundRow(ring) for ring in rings]
    orphans = []
    for island in islands:
        point = db.Point(round(island.x / dbu), round(island.y / dbu))
        # Take the innermost ring where one ring lies inside another
        around = [row for row in rows if any(polygon.inside(point) for polygon in row.ring.enclosure.each())]
        if around:
            row = min(around, key=lambda row: row.ring.box.area())
            row.islands.append(island)
            continue
        beside = next((row for row in rows if row.ring.box.bottom <= island.y <= row.ring.box.top), None)
        if beside is not None:
            problems.append(f"{island.type} at {position(island.box)} lies outside the ring beside it "
                            f"({beside.ring.kind}, {extent(beside.ring.box)})")
            continue
        orphans.append(island)

    # Group devices outside every ring into rows between the rings.  Two neighbouring rows that
    # both lack their rings read as one row, which fails on the row count.
    edges = sorted((ring.box.bottom for ring in rings), reverse=True)
    bands = {}
    for island in orphans:
        bands.setdefault(sum(island.y < edge for edge in edges), []).append(island)
    rows += [FoundRow(None, band) for band in bands.values()]

    rows = order_rows(rows)
    for row in rows:
        row.lines = cluster_lines(row.islands)
    return rows


# Check

def check(gds, design, cell=CELL, say=print):
    start = time.monotonic()
    expected = floorplan.load(design)
    gds = Path(gds)
    layout, top = read(gds, cell)
    rails = sorted({row.rail for row in expected.rows})
    found_labels = labels(layout, top)
    missing = [name for name in rails if name not in found_labels]
    if missing:
        raise LayoutCheckError(f"{gds}: no {' or '.join(missing)} label on metal3 in cell {cell}")

    devices, names, rail_taps = extract(layout, top)
    for name in rails:
        if name not in names:
            raise LayoutCheckError(f"{gds}: the {name} label is on no metal3 shape")
    try:
        islands = find_islands(layout, top, devices)
    except LayoutCheckError as error:
        raise LayoutCheckError(f"{gds}: {error}") from error

    problems = []

    def fail(text):
        problems.append(text)
        say(f"  FAIL {text}")

    say(f"check-layout: {gds}, cell {cell}, plan {expected.path}")
    say(f"  {len(islands)} device islands, {sum(island.fingers for island in islands)} gates")
    rings, strays = find_rings(layout, top, islands, rail_taps)
    for box in strays:
        say(f"  note: tap at {extent(box)} encloses no device and is not counted as a ring")
    setup = []
    rows = build_rows(rings, islands, layout.dbu, setup)
    for text in setup:
        fail(text)

    if len(rows) != len(expected.rows):
        fail(f"{len(rows)} rows found ({sum(row.ring is not None for row in rows)} in rings), "
             f"plan has {len(expected.rows)}")
    dummies = []
    for index, row in enumerate(rows):
        planned = expected.rows[index] if len(rows) == len(expected.rows) else None
        number = planned.number if planned else index + 1
        check_row(number, row, planned, expected, dummies, say, fail)

    ring_count = sum(row.ring is not None for row in rows)
    elapsed = f"{time.monotonic() - start:.2f} s"
    if problems:
        say(f"check-layout: FAIL in {elapsed}, {len(problems)} problem{'s' if len(problems) > 1 else ''} "
            f"in {gds}, the first: {problems[0]}")
    else:
        say(f"check-layout: PASS in {elapsed}, {ring_count} rings and {len(dummies)} dummies in {gds} "
            f"as planned in {expected.path}")
    return Result(rows, [row.ring for row in rows if row.ring], dummies, problems)


def check_row(number, row, planned, expected, dummies, say, fail):
    ring = row.ring
    where = f"row {number}"
    if ring is None:
        box = db.DBox()
        for island in row.islands:
            box += island.box
        say(f"{where}: no ring, devices at {extent(box)}")
        wanted = f", plan has a {planned.ring} ring" if planned else ""
        fail(f"{where}: no ring round the devices at {extent(box)}{wanted}")
    else:
        state = "closed" if ring.closed else "broken"
        holes = f"{ring.holes} hole{'s' if ring.holes != 1 else ''}"
        nets = ",".join(ring.nets) or "no rail"
        say(f"{where}: {ring.kind} ring, {state}, {holes}, {extent(ring.box)}, on {nets}")
        if planned and ring.kind != planned.ring:
            fail(f"{where}: the ring is {ring.kind}, plan has {planned.ring}, at {extent(ring.box)}")
        for gap in ring.gaps:
            fail(f"{where}: the {ring.kind} ring is broken, gap at {position(gap)} ({extent(gap)})")
        for text in ring.problems:
            fail(f"{where}: {text}")
        if planned and ring.nets != (planned.rail,):
            fail(f"{where}: the ring is on {nets}, plan has {planned.rail}")

    # Flag devices of the other type
    if planned:
        for island in row.islands:
            if island.type != planned.device_type:
                fail(f"{where}: {island.type} at {position(island.box)} in the {planned.ring} row "
                     f"of {planned.device_type}s")

    names = list(planned.lines) if planned else []
    if planned and len(row.lines) != len(names):
        fail(f"{where}: {len(row.lines)} lines of devices found, plan has {len(names)} ({', '.join(names)})")
    for index, line in enumerate(row.lines):
        name = names[index] if planned and len(row.lines) == len(names) else "?"
        y = sum(island.y for island in line) / len(line)
        say(f"  line {name} at y {y:.3f}: {len(line)} devices")
        check_line(number, name, line, expected, dummies, say, fail)


def check_line(number, name, line, expected, dummies, say, fail):
    where = f"row {number}"
    ends = {"left": [], "right": [], "centre": []}
    shorted = [island for island in line if island.kind == "shorted"]
    if shorted:
        rail = RAILS[shorted[0].type]
        nets = ",".join(sorted(set().union(*(island.diffusions for island in shorted)) - {rail}))
        fail(f"{where} line {name}: {len(shorted)} device{'s' if len(shorted) > 1 else ''} from "
             f"{position(shorted[0].box)} to {position(shorted[-1].box)} have their gates on {rail} and S/D on "
             f"{nets}, so their gate net is shorted to {rail}")
    for island in line:
        island.row, island.line = number, name
        if island.kind in ("active", "shorted"):
            continue

        # Place each dummy by the side of x = 0 it is on.  The block and every matched array in
        # it are centred on x = 0, so the dummies left of it close the left end of their line.
        end = "left" if island.x < 0 else "right" if island.x > 0 else "centre"
        label = f"{island.type}, {island.fingers} finger{'s' if island.fingers > 1 else ''}"
        nets = f"gates on {','.join(sorted(island.gates))}, S/D on {','.join(sorted(island.diffusions))}"
        if island.kind == "dummy":
            say(f"    dummy {where} line {name} {end}: {label} at {position(island.box)} on {RAILS[island.type]}")
        elif island.kind == "untied":
            fail(f"{where} line {name}: untied dummy at the {end} end, {label} at {position(island.box)}, {nets}")
        else:
            fail(f"{where} line {name}: dummy at the {end} end tied to the wrong rail, {label} at "
                 f"{position(island.box)}, {nets}")
        ends[end].append(island)
        dummies.append(island)

    if name == "?":
        return
    left, right = expected.dummies(name)
    for end, count in (("left", left), ("right", right)):
        found = len(ends[end])
        if found < count:
            fail(f"{where} line {name}: {found} dumm{'y' if found == 1 else 'ies'} at the {end} end, "
                 f"plan has {count} ({count - found} missing)")
        elif found > count:
            fail(f"{where} line {name}: {found} dumm{'y' if found == 1 else 'ies'} at the {end} end, "
                 f"plan has {count} ({found - count} extra)")
    for island in ends["centre"]:
        fail(f"{where} line {name}: dummy on the centre line at {position(island.box)}")
    tied = all(island.kind == "dummy" for island in dummies_of(ends))
    if (len(ends["left"]), len(ends["right"])) == (left, right) and not ends["centre"] and tied:
        if left or right:
            say(f"    line {name}: dummies {left} left, {right} right, as planned")
        else:
            say(f"    line {name}: no dummies, none planned")
    entry = expected.lines.get(name)
    if entry is not None:
        for text in symmetry(array(line, entry.left, entry.right), entry.arrangement, say):
            fail(f"{where} line {name}: {text}")


# Matched arrays

def array(line, left, right):
    """The islands of a matched line from its outer left dummy to its outer right one, where the
    plan asks for them; the tail units that flank the quad lie outside its dummies."""
    start, stop = 0, len(line)
    if left:
        start = next((k for k, island in enumerate(line) if island.kind != "active" and island.x < 0), 0)
    if right:
        stop = next((k + 1 for k in range(len(line) - 1, -1, -1)
                     if line[k].kind != "active" and line[k].x > 0), len(line))
    return line[start:stop]


def signature(island):
    """What tells the devices of a matched pair apart: nets, fingers and drawn size."""
    return (island.gates, island.diffusions, island.fingers, round(island.box.width(), 3),
            round(island.box.height(), 3))


def symmetry(islands, arrangement, say=print):
    """Problems of a matched array: each unit's mirror image about the centre of the units must be a unit
    of the same device (interleaved) or of the other device (mirrored), and every gap between neighbours,
    end dummies included, the same, each within the tolerance."""
    units = [island for island in islands if island.kind in ("active", "shorted")]
    if not units:
        return ["no units of the matched pair between its dummies"]
    centre = (min(island.box.left for island in units) + max(island.box.right for island in units)) / 2
    devices = {}
    for island in units:
        devices.setdefault(signature(island), []).append(island)
    problems = []

    # Find each unit's mirror image
    for island in units:
        target = 2 * centre - island.x
        image = min(units, key=lambda item: abs(item.x - target))
        miss = abs(image.x - target)
        if miss >= SYMMETRY_TOLERANCE - 1e-9 or abs(image.y - island.y) >= SYMMETRY_TOLERANCE - 1e-9:
            problems.append(f"unit off its mirror image, {island.type} at {position(island.box)} has none about "
                            f"x = {centre:.3f} (the nearest unit is {miss:.3f} um off)")
            continue
        if signature(image)[2:] != signature(island)[2:]:
            problems.append(f"unit unlike its mirror image, {island.type} at {position(island.box)} against "
                            f"{position(image.box)}")
            continue
        mine, theirs = signature(island), signature(image)
        if arrangement == "interleaved" and mine != theirs:
            problems.append(f"not interleaved, the mirror image of the unit at {position(island.box)} is "
                            f"a unit of the other device, at {position(image.box)}")
        elif arrangement == "mirrored" and mine == theirs:
            problems.append(f"not mirrored, the mirror image of the unit at {position(island.box)} is "
                            f"a unit of the same device, at {position(image.box)}")

    # Check the pitch: the generator puts one gap between every two neighbours of an array
    ordered = sorted(islands, key=lambda island: island.box.left)
    gaps = [(second.box.left - first.box.right, first, second) for first, second in zip(ordered, ordered[1:])]
    if gaps:
        common = sorted(gap for gap, _, _ in gaps)[len(gaps) // 2]
        for gap, first, second in gaps:
            if abs(gap - common) >= SYMMETRY_TOLERANCE - 1e-9:
                problems.append(f"unit off the array's pitch, gap of {gap:.3f} um between {position(first.box)} "
                                f"and {position(second.box)}, where the others are {common:.3f} um")
    if not problems:
        say(f"    {arrangement} about x = {centre:.3f}: {len(units)} units of {len(devices)} "
            f"device{'s' if len(devices) > 1 else ''}, each on its mirror image and the array's pitch")
    return problems


def dummies_of(ends):
    return [island for islands in ends.values() for island in islands]


def run(gds, design, cell=CELL):
    return 0 if check(gds, design, cell).passed else 1
