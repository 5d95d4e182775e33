"""Shapes, device outlines and routing tracks for the Magic layout scripts."""

from dataclasses import dataclass, field

# Magic's internal unit with the sky130A tech file, um
GRID = 0.005

# Rules of the kit's device generator for both 5 V devices, um
GATE_TO_DIFFCONT = 0.145
CONTACT = 0.17
DIFF_SURROUND = 0.06
GATE_TO_POLYCONT = {"nfet": 0.275, "pfet": 0.32}
POLY_SURROUND = 0.08
POLY_EXTENSION = 0.13

# Own routing pitches, um
TRACK_WIDTH = 0.40
TRACK_PITCH = 0.80
TRACK_GAP = 0.60
TRUNK_WIDTH = 0.60
TRUNK_PITCH = 1.20
VIA1_CUT = 0.26
VIA1_PAD = 0.40
VIA2_CUT = 0.28
VIA2_PAD = 0.46
STUB_WIDTH = 0.40
GATE_PAD_HEIGHT = 0.23
VIA3_CUT = 0.32
METAL3_SPACING = 0.30

# Rules of the kit's cap_mim_m3_1 generator, um: the bottom plate's margin round the cap, the top plate's
# inset within it, and the column beside the cap that holds the bottom plate's contact
MIM_BOTTOM_SURROUND = 0.20
MIM_TOP_INSET = 0.195
MIM_CONTACT_COLUMN = 1.46


class LayoutError(ValueError):
    pass


def units(value):
    """A length in um as whole internal units, refusing any that is off the grid."""
    scaled = value / GRID
    whole = round(scaled)
    if abs(scaled - whole) > 1e-6:
        raise LayoutError(f"{value} um is off the {GRID} um grid")
    return whole


def snap(value):
    return round(value / GRID) * GRID


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    def grown(self, amount):
        return Rect(self.layer, self.x1 - amount, self.y1 - amount, self.x2 + amount, self.y2 + amount)


def centred(layer, x, y, width, height):
    return Rect(layer, snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))


@dataclass
class Outline:
    """Where the kit's generator puts the parts of one device, about its centre."""

    type: str
    w: float
    l: float
    fingers: int
    top: bool
    bottom: bool

    @property
    def pitch(self):
        return self.l + 2 * GATE_TO_DIFFCONT

    @property
    def half_width(self):
        return (self.fingers * self.pitch + CONTACT + 2 * DIFF_SURROUND) / 2

    def stripes(self):
        """x of each diffusion contact stripe, left to right."""
        return [(k - self.fingers / 2) * self.pitch for k in range(self.fingers + 1)]

    def gates(self):
        return [(k + 0.5 - self.fingers / 2) * self.pitch for k in range(self.fingers)]

    @property
    def gate_contact(self):
        """Distance from the centre to the poly contact rows."""
        return self.w / 2 + GATE_TO_POLYCONT[self.type]

    @property
    def shift(self):
        """How far the generator moves the gate off the cell's origin to centre the cell's outline."""
        reach = GATE_TO_POLYCONT[self.type] + CONTACT / 2 + POLY_SURROUND - POLY_EXTENSION
        return -reach / 2 if self.top else reach / 2

    @property
    def gate_pad_width(self):
        return max(CONTACT, self.l - 0.16) + 0.12


@dataclass
class Slot:
    name: str
    type: str
    w: float
    l: float
    fingers: int
    stripes: list
    gate: str
    lane: str = "top"
    dummy: bool = False
    device: str = ""
    group: str = ""
    x: float = 0.0
    y: float = 0.0

    def outline(self):
        return Outline(self.type, self.w, self.l, self.fingers, self.lane == "top", self.lane == "bottom")


@dataclass
class Mim:
    """One MIM unit where the layout places it, mirrored so that the contact column of its bottom plate
    faces left, away from the block."""

    name: str
    w: float
    l: float
    x: float = 0.0
    y: float = 0.0

    @property
    def half_width(self):
        return self.w / 2 + MIM_BOTTOM_SURROUND + MIM_CONTACT_COLUMN / 2

    @property
    def half_height(self):
        return self.l / 2 + MIM_BOTTOM_SURROUND

    def cap(self):
        # The generator centres the cap and its contact column on the origin, so the cap sits off it
        # by half the column, to the right once mirrored
        x = self.x + MIM_CONTACT_COLUMN / 2
        return Rect("mimcap", snap(x - self.w / 2), snap(self.y - self.l / 2), snap(x + self.w / 2),
                    snap(self.y + self.l / 2))

    def top_plate(self):
        cap = self.cap().grown(-MIM_TOP_INSET)
        return Rect("metal4", snap(cap.x1), snap(cap.y1), snap(cap.x2), snap(cap.y2))

    def bottom_plate(self):
        """The bottom plate's metal3 with its contact column."""
        return centred("metal3", self.x, self.y, 2 * self.half_width, 2 * self.half_height)


@dataclass
class Span:
    """One net's run on a line of tracks, and where its vias may sit."""

    net: str
    x1: float
    x2: float
    low: float
    high: float
    track: int = -1
    devices: tuple = ()
    bound: str = ""


def assign_tracks(spans, positions, gap=TRACK_GAP, where="line", inwards=True):
    """Put every span on a track at one of the given offsets, tightest first.

    Over the devices a span goes to the free track nearest the middle of its
    range; in a channel (inwards False) to the free track nearest the lane.
    """
    taken = {index: [] for index in range(len(positions))}
    order = sorted(spans, key=lambda span: (span.high - span.low, -(span.x2 - span.x1)))
    for span in order:
        target = (span.low + span.high) / 2 if inwards else span.low
        for index, offset in sorted(enumerate(positions), key=lambda item: abs(item[1] - target)):
            if not span.low - 1e-9 <= offset <= span.high + 1e-9:
                continue
            if all(span.x2 + gap <= left or right + gap <= span.x1 for left, right in taken[index]):
                taken[index].append((span.x1, span.x2))
                span.track = index
                break
        else:
            raise LayoutError(no_track(span, where))
    return spans


def no_track(span, where):
    """Name the devices on a net that found no track, and the one that narrows its range."""
    owners = f" of {', '.join(span.devices)}" if span.devices else ""
    text = f"{where}: no free track for net {span.net}{owners} over {span.x1:.2f} to {span.x2:.2f} um"
    if span.bound:
        text += (f"; the {span.bound} leave room for a track only from {span.low:.2f} to {span.high:.2f} um "
                 f"about the line's centre in y")
    return text


@dataclass
class Channel:
    """Tracks beside a lane of gate contacts, numbered outwards from the devices."""

    spans: list = field(default_factory=list)

    def count(self):
        return 1 + max((span.track for span in self.spans), default=-1)
