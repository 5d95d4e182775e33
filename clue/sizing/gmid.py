"""The gm/ID correction."""

import math
from dataclasses import replace

import numpy as np

from clue.devices.sweep import LENGTHS
from clue.devices.tables import TableError
from clue.sizing.currents import CORNERS, corner_name
from clue.sizing.folded_cascode import (
    FINGER, Result, Sized, bias_units, currents, finger_units, headroom, order, to_devices,
)
from clue.sizing.targets import SizingError

TRIES = 60
TYPICAL = ("tt", 27, 3.3)

# Diodes and bias sinks are whole fingers of the swept width, up to this many
DIODE_FINGERS = 8
SINK_FINGERS = 8


def binding(widths):
    """The corner that needs the widest device, and that width; the first of equals wins."""
    if not widths:
        raise SizingError("no corner to choose from")
    corner = max(widths, key=lambda key: widths[key])
    return corner, widths[corner]


def settle(step, start, what):
    """Repeat value = step(value) until it moves by less than 0.1 mV."""
    value = start
    for _ in range(TRIES):
        new = step(value)
        if abs(new - value) < 1e-4:
            return new
        value = new
    raise SizingError(f"{what} did not settle in {TRIES} tries")


def inside(step, start, room, what):
    """Settle the voltage across the lower device of a stack; None when it leaves the room of the stack."""
    value = start
    for _ in range(TRIES):
        if not 0.1 <= value <= room - 0.1:
            return None
        new = step(value)
        if abs(new - value) < 1e-4:
            return new if 0.1 <= new <= room - 0.1 else None
        value = new
    raise SizingError(f"{what} did not settle in {TRIES} tries")


class Correction:
    def __init__(self, tables, targets):
        self.tables = tables
        self.targets = targets
        tail_units, fold_units = currents(targets)
        self.i3 = tail_units * targets.ibias
        self.i4 = fold_units * targets.ibias
        self.quiescent = self.i4 - self.i3 / 2
        self.tail_units = tail_units
        self.fold_units = fold_units
        self.vsd_top, self.vds_bottom = headroom(targets)
        # Give each output device its saturation voltage plus the margin
        self.top = self.vsd_top + targets.margin
        self.bottom = self.vds_bottom + targets.margin
        # Corners at which M1 is at its least width, more than gm1 needs
        self.least_pair = set()

    def table(self, device, corner):
        process, temp, _ = corner
        return self.tables.get(device, process, temp)

    # Input pair and tail

    def pair_width(self, corner):
        """M1 for gm1 at the corner, with its source where the follower at VDD/2 puts it."""
        _, _, vdd = corner
        table = self.table("nfet", corner)
        gm1 = 2 * math.pi * self.targets.gb * self.targets.load
        gm_id = gm1 / (self.i3 / 2)
        fold = vdd - self.top
        length = self.targets.length("M1")
        found = {}

        def step(source):
            found["point"] = table.at_gm_id(length, gm_id, fold - source, source)
            return vdd / 2 - found["point"].vgs

        try:
            settle(step, 0.4, f"the source of M1 at {corner_name(corner)}")
        except TableError:
            # A gm/ID this low lies beyond the tables, but so far under one finger a unit that
            # rounding takes M1 to its least width anyway
            least = self.targets.units["M1"] * FINGER

            def at_least(source):
                found["point"] = table.at_current(length, (self.i3 / 2) / least, fold - source, source)
                return vdd / 2 - found["point"].vgs

            settle(at_least, 0.4, f"the source of M1 at {corner_name(corner)}")
            if found["point"].gm_id < gm_id:
                raise
            self.least_pair.add(corner)
            return least
        return (self.i3 / 2) / found["point"].id_w

    def tail_width(self, corner, pair_width, tail_length=None):
        """M3 for the input floor: VGS1 at the floor plus VDSAT3 and the margin."""
        _, _, vdd = corner
        nfet = self.table("nfet", corner)
        fold = vdd - self.top
        length = self.targets.length("M1")
        id_w = (self.i3 / 2) / pair_width

        def step(source):
            return self.targets.vin_min - nfet.at_current(length, id_w, fold - source, source).vgs

        tail = settle(step, 0.3, f"the tail node at the floor at {corner_name(corner)}")
        vdsat = tail - self.targets.margin
        if vdsat <= 0.05:
            raise SizingError(f"at {corner_name(corner)} VGS1 leaves {tail:.3f} V for M3 at the "
                              f"{self.targets.vin_min} V floor")
        return self.i3 / nfet.at_vdsat(tail_length or self.targets.length("M3"), vdsat, tail, 0.0).id_w

    # Output branches

    def saturation_width(self, name, device, corner, vdsat, vds, vsb, current, length=None):
        point = self.table(device, corner).at_vdsat(length or self.targets.length(name), vdsat, vds, vsb)
        return current / point.id_w

    def unit_length(self, name, units, width_at):
        """A unit device's length and width: at the target's length, or where a unit would be narrower
        than one swept finger, at the longest swept length at which one finger still holds it."""
        start = self.targets.length(name)
        width = width_at(start)
        if width / units >= FINGER - 1e-9:
            return start, width
        chosen = start, units * FINGER
        for length in [value for value in LENGTHS if value > start + 1e-9]:
            if width_at(length) / units > FINGER + 1e-9:
                break
            chosen = length, units * FINGER
        return chosen

    def main_devices(self):
        """Every device but the cascode diodes, each from the corner that binds it."""
        t = self.targets
        chosen = {}

        def bind(name, width_at):
            widths = {}
            for corner in CORNERS:
                widths[corner] = width_at(corner)
            corner, width = binding(widths)
            chosen[name] = corner
            return width

        pair = bind("M1", self.pair_width)

        # Keep the units of M3 and M4 whole swept fingers, reaching a small W/L by length
        tail_length, tail = self.unit_length(
            "M3", self.tail_units, lambda length: bind("M3", lambda corner: self.tail_width(corner, pair, length)))
        # Size the output devices for I4, the current they carry while slewing
        fold_length, fold = self.unit_length(
            "M4", self.fold_units, lambda length: bind("M4", lambda corner: self.saturation_width(
                "M4", "pfet", corner, self.vsd_top, self.top, 0.0, self.i4, length)))
        bind("M3", lambda corner: self.tail_width(corner, pair, tail_length))
        bind("M4", lambda corner: self.saturation_width("M4", "pfet", corner, self.vsd_top, self.top, 0.0, self.i4,
                                                        fold_length))
        self.targets = t = replace(t, lengths={**t.lengths, "M3": tail_length, "M4": fold_length})
        cascode_p = bind("M6", lambda corner: self.saturation_width("M6", "pfet", corner, self.vsd_top,
                                                                     self.top, self.top, self.i4))
        cascode_n = bind("M8", lambda corner: self.saturation_width("M8", "nfet", corner, self.vds_bottom,
                                                                     self.bottom, self.bottom, self.i4))
        mirror = bind("M10", lambda corner: self.saturation_width("M10", "nfet", corner, self.vds_bottom,
                                                                   self.bottom, 0.0, self.i4))

        def fingers(name, width):
            units, rounded = finger_units(width)
            return rounded, t.length(name), units

        gm1 = 2 * math.pi * t.gb * t.load
        devices = {
            "M1": Sized("M1", pair, t.length("M1"), t.units["M1"], self.i3 / 2,
                        f"one finger a unit, more than gm1 = {gm1 * 1e6:.0f} uS" if chosen["M1"] in self.least_pair
                        else f"gm1 = {gm1 * 1e6:.0f} uS at {corner_name(chosen['M1'])}"),
            "M3": Sized("M3", tail, tail_length, self.tail_units, self.i3,
                        f"input floor {t.vin_min} V at {corner_name(chosen['M3'])}"),
            "M4": Sized("M4", fold, fold_length, self.fold_units, self.i4,
                        f"VDSAT {self.vsd_top:.3f} V at {corner_name(chosen['M4'])}"),
            "M6": Sized("M6", *fingers("M6", cascode_p), self.quiescent,
                        f"VDSAT {self.vsd_top:.3f} V at I4, {corner_name(chosen['M6'])}"),
            "M8": Sized("M8", *fingers("M8", cascode_n), self.quiescent,
                        f"VDSAT {self.vds_bottom:.3f} V at I4, {corner_name(chosen['M8'])}"),
            "M10": Sized("M10", *fingers("M10", mirror), self.quiescent,
                         f"VDSAT {self.vds_bottom:.3f} V at I4, {corner_name(chosen['M10'])}"),
        }
        return devices

    # Cascode diodes

    def stack_margins(self, device_type, corner, room, diode, diode_width, lower_device, current, cascode, start,
                      name):
        """Margins of the lower device and the cascode of a stack whose cascode gate sits on a diode.

        room is the voltage across the stack, diode the length of the diode that biases the cascode
        and the current of its branch at each corner, and start the least voltage across the lower
        device at which the search begins.
        """
        table = self.table(device_type, corner)
        length, branch = diode
        gate = table.diode(length, branch[corner] / diode_width).vgs

        def cascode_at(lower):
            return table.at_current(cascode.l, self.quiescent / cascode.total_width, room - lower, lower)

        lower = inside(lambda lower: gate - cascode_at(lower).vgs, start, room, f"{name} at {corner_name(corner)}")
        if lower is None:
            return -1.0, -1.0
        point = table.at_current(lower_device.l, current / lower_device.total_width, lower, 0.0)
        return lower - point["vdsat"], room - lower - cascode_at(lower)["vdsat"]

    def top_margins(self, corner, devices, diode, diode_width):
        """Margins of M5 and M7 with VPB2 from MB5, M7's output at VDD - (VDD - vout_max)."""
        return self.stack_margins("pfet", corner, self.targets.vdd - self.targets.vout_max, diode, diode_width,
                                  devices["M5"], self.i4, devices["M7"], 0.3, "VSD5")

    def bottom_margins(self, corner, devices, diode, diode_width):
        """Margins of M11 and M9 with VNB2 from MB7, M9's output at vout_min."""
        return self.stack_margins("nfet", corner, self.targets.vout_min - self.targets.vss, diode, diode_width,
                                  devices["M11"], self.quiescent, devices["M9"], 0.25, "VDS11")

    def diode_width(self, margins, what):
        """The whole swept fingers whose least margin over the corners is greatest."""
        def least(width):
            try:
                return min(min(margins(corner, width)) for corner in CORNERS)
            except TableError:
                return -1.0

        widths = [FINGER * count for count in range(1, DIODE_FINGERS + 1)]
        scores = [least(width) for width in widths]
        best = int(np.argmax(scores))
        if scores[best] < self.targets.margin:
            raise SizingError(f"{what}: the best width, {widths[best]:g} um, leaves {scores[best] * 1000:.0f} mV, "
                              f"under the {self.targets.margin * 1000:.0f} mV margin")
        return widths[best], scores[best]

    # Cascode bias branches

    def sink_currents(self, device_type, width, reference_gate, length):
        """The current at each corner of a sink of this width and length whose gate sits on the reference's."""
        found = {}
        for corner in CORNERS:
            table = self.table(device_type, corner)
            vgs = reference_gate(table)
            found[corner] = table.point(length, vgs, corner[2] / 2)["id"] * width / table.width
        return found

    def branch_diode(self, diode, length, branch, margins):
        """The diode's width at a length, with the branch current of each corner."""
        return self.diode_width(lambda corner, width: margins(corner, (length, branch), width), diode)

    def sinks(self, device_type, unit, reference_gate):
        """Sinks of whole swept fingers at the unit's length or longer, each with its current at every
        corner, the least first."""
        # Keep the shortest of the sinks with one W/L, which is the smallest
        shapes = {}
        for length in [value for value in LENGTHS if value >= unit.l - 1e-9]:
            for fingers in range(1, SINK_FINGERS + 1):
                shapes.setdefault(round(fingers * FINGER / length, 6), (fingers, length))
        found = []
        for fingers, length in shapes.values():
            branch = self.sink_currents(device_type, fingers * FINGER, reference_gate, length)
            found.append((branch[TYPICAL], fingers, length, branch))
        return [item[1:] for item in sorted(found, key=lambda item: item[0])]

    def bias_branch(self, sink, owner, reference_gate, diode, margins):
        """The sink and diode of a cascode bias branch: the least current for which a diode of whole swept
        fingers keeps the margin, and of those diodes the one with the greatest margin."""
        unit = self.devices[owner]
        device_type = "nfet" if sink == "MB4" else "pfet"
        diode_lengths = [value for value in LENGTHS if value >= self.targets.length(diode) - 1e-9]
        tried = []
        for fingers, sink_length, branch in self.sinks(device_type, unit, reference_gate):
            found = []
            for diode_length in diode_lengths:
                try:
                    width, margin = self.branch_diode(diode, diode_length, branch, margins)
                except SizingError as error:
                    tried.append(f"{sink} of {fingers} x {FINGER:g}/{sink_length:g} um and {diode} at "
                                 f"L = {diode_length:g} um: {error}")
                    continue
                found.append((margin, -diode_length, width))
            if found:
                margin, negative, width = max(found)
                return fingers, sink_length, branch, -negative, width, margin
        raise SizingError(f"no bias branch for {diode} keeps the margin: " + "; ".join(tried[-3:]))


def correct(tables, targets, grow=None):
    """Size by gm/ID; grow(devices) may enlarge the loads for the offset before the diodes are sized."""
    correction = Correction(tables, targets)
    devices = correction.main_devices()
    mb8_units = max(1, round(devices["M6"].units * targets.ibias / correction.quiescent))
    devices.update(bias_units(devices, targets, mb8_units))
    notes = []
    if grow:
        devices, grown = grow(correction, devices)
        notes += grown
    rounded = to_devices(Result("gm/ID", order({**devices, **placeholders(devices, targets)})))
    correction.devices = rounded

    # Size each cascode bias branch: its sink copies the reference's gate at a longer length
    def reference_n(table):
        unit = rounded["MB1"]
        return table.diode(unit.l, targets.ibias / unit.total_width).vgs

    def reference_p(table):
        unit = rounded["MB3"]
        return table.at_current(unit.l, targets.ibias / unit.total_width, correction.top).vgs

    branches = {}
    for sink, owner, reference, diode, margins, node, pair in (
            ("MB4", "M3", reference_n, "MB5", correction.top_margins, "VPB2", "M5 and M7"),
            ("MB6", "M4", reference_p, "MB7", correction.bottom_margins, "VNB2", "M11 and M9")):
        fingers, sink_length, branch, diode_length, width, margin = correction.bias_branch(
            sink, owner, reference, diode, lambda corner, diode, width, margins=margins: margins(corner, rounded,
                                                                                                diode, width))
        typical = branch[TYPICAL]
        branches[node] = max(branch.values())
        devices[sink] = Sized(sink, fingers * FINGER, sink_length, 1, typical,
                              f"sinks {typical * 1e6:.2f} uA for {node} at tt, its gate on {owner}'s")
        devices[diode] = Sized(diode, width, diode_length, 1, typical,
                               f"diode for {node}, least margin of {pair} {margin * 1000:.0f} mV")

    gm1 = 2 * math.pi * targets.gb * targets.load
    supply = correction.i3 + 2 * correction.quiescent + 2 * targets.ibias + sum(branches.values())
    return Result("gm/ID", order(devices), {
        "i3": correction.i3, "i4": correction.i4, "quiescent": correction.quiescent, "gm1": gm1,
        "slew": correction.i3 / targets.load, "supply": supply, "branches": branches,
        "pdiss": (targets.vdd - targets.vss) * (correction.i3 + 2 * correction.quiescent),
    }, notes)


def placeholders(devices, targets):
    """Stand-ins for the diodes while the devices they bias are rounded."""
    return {name: Sized(name, 1.0, targets.length(name), 1, targets.ibias) for name in ("MB5", "MB7")
            if name not in devices}
