"""The eight-step folded-cascode procedure, by the square law.

After Design of Folded-Cascode Operational Amplifier for High Frequency Application (Section IV, design
equations 1 to 10) and Detailed design of a single stage telescopic op-amp and a single-ended folded
cascode op-amp by design equations (Section 3.3).
"""

import math
from dataclasses import dataclass, field

from clue.design import Device
from clue.sizing.targets import SizingError

# Every finger is as wide as the swept device, so that the tables hold it; a small W/L comes from length
FINGER = 10.0

TYPES = {
    "M1": "nfet", "M2": "nfet", "M3": "nfet", "M4": "pfet", "M5": "pfet", "M6": "pfet", "M7": "pfet",
    "M8": "nfet", "M9": "nfet", "M10": "nfet", "M11": "nfet", "MB1": "nfet", "MB2": "nfet",
    "MB3": "pfet", "MB4": "nfet", "MB5": "pfet", "MB6": "pfet", "MB7": "nfet", "MB8": "pfet",
}


@dataclass
class Sized:
    """One device as a sizing method leaves it, before rounding."""

    name: str
    width: float          # total, um
    length: float         # um
    units: int
    current: float        # quiescent drain current, A
    basis: str = ""
    vdsat: float = 0.0    # the saturation voltage that the method claims at that current, V

    @property
    def type(self):
        return TYPES[self.name]


@dataclass
class Result:
    method: str
    devices: dict
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def currents(targets):
    """Steps 1 and 2: the tail and folding currents, in whole reference units.

    Departs: step 1 takes I3 as the larger of SR x CL and the current that gives gm1 at a gm/ID
    that the tables reach, and clue.sizing.currents chooses the units before the steps run.
    """
    if not targets.tail_units or not targets.fold_units or not targets.ibias:
        raise SizingError("the tail and fold currents are not chosen yet")
    return targets.tail_units, targets.fold_units


def headroom(targets):
    """Steps 3 and 4: the saturation voltage of each output device, with the margin taken off its share."""
    # Departs: the margin of the saturation row comes off each device's share
    vsd_top = 0.5 * (targets.vdd - targets.vout_max) - targets.margin
    vds_bottom = 0.5 * (targets.vout_min - targets.vss) - targets.margin
    if vsd_top <= 0 or vds_bottom <= 0:
        raise SizingError(f"no headroom: the output devices get {vsd_top:.3f} V and {vds_bottom:.3f} V")
    return vsd_top, vds_bottom


def unit_of(width, units):
    """Split a total width into units of whole fingers of the swept width, rounded up, at least one."""
    return FINGER, max(1, math.ceil(width / units / FINGER - 1e-6))


def finger_units(width):
    """An even number of units of one swept finger each, enough for the width, and the width
    that they make; every device sized this way is one of a matched pair."""
    count = max(1, math.ceil(width / FINGER - 1e-6))
    count += count % 2
    return count, count * FINGER


def to_devices(result):
    """Round every device to whole fingers; devices that share a unit get the same one."""
    sized = result.devices
    shared = {"MB1": "M3", "MB2": "M3", "MB3": "M4", "MB8": "M6",
              "M2": "M1", "M5": "M4", "M7": "M6", "M9": "M8", "M11": "M10"}
    devices = {}
    for name, device in sized.items():
        owner = sized[shared.get(name, name)]
        finger, fingers = unit_of(owner.width, owner.units)
        devices[name] = Device(name, device.type, finger, device.length, fingers, device.units)
    return devices


def procedure(targets, kn, kp, vt1):
    """Size the OTA by the eight steps.  kn(l) and kp(l) give K in A/V^2 at a length in um, vt1 is VT of M1."""
    notes = []
    tail_units, fold_units = currents(targets)
    i3 = tail_units * targets.ibias
    i4 = fold_units * targets.ibias
    quiescent = i4 - i3 / 2
    length = targets.length

    # Size S5 and S7 for the maximum output voltage (step 3)
    vsd_top, vds_bottom = headroom(targets)
    s5 = 2 * i4 / (kp(length("M4")) * vsd_top ** 2)
    s7 = 2 * i4 / (kp(length("M6")) * vsd_top ** 2)

    # Size S9 and S11 for the minimum output voltage (step 4)
    # Departs: the printed heading names S3 to S6; the equations size S8 to S11
    s11 = 2 * i4 / (kn(length("M10")) * vds_bottom ** 2)
    s9 = 2 * i4 / (kn(length("M8")) * vds_bottom ** 2)

    # Size S1 = S2 for the gain-bandwidth product (step 5)
    gm1 = 2 * math.pi * targets.gb * targets.load
    s1 = gm1 ** 2 / (kn(length("M1")) * i3)

    # Size S3 for the minimum input common mode (step 6)
    # Departs: the square root covers I3/(KN S1) alone, and the margin comes off VDS3
    vgs1 = math.sqrt(i3 / (kn(length("M1")) * s1)) + vt1
    vds3 = targets.vin_min - targets.vss - vgs1 - targets.margin
    if vds3 <= 0:
        raise SizingError(f"step 6: VGS1 of {vgs1:.3f} V leaves no room for M3 above {targets.vin_min} V")
    s3 = 2 * i3 / (kn(length("M3")) * vds3 ** 2)

    # Size S4 = S5 for the maximum input common mode, no smaller than S5 of step 3 (step 7)
    # Departs: the paper prints Vin(min) where Vin(max) belongs
    s4_ceiling = 2 * i4 / (kp(length("M4")) * (targets.vdd - targets.vin_max + vt1) ** 2)
    if s4_ceiling > s5:
        notes.append(f"step 7 widens M4 and M5 from S = {s5:.1f} to {s4_ceiling:.1f}")
    s4 = max(s5, s4_ceiling)

    # Add up the dissipation, with I10 = I11 at their quiescent current (step 8)
    supply = i3 + 2 * quiescent + 4 * targets.ibias
    pdiss = (targets.vdd - targets.vss) * (i3 + 2 * quiescent)

    # Size the bias network as units of the devices it biases and two diodes of reduced aspect
    cascode_units, _ = finger_units(s7 * length("M6"))
    mb8_units = max(1, round(cascode_units * targets.ibias / quiescent))
    vdsat7 = vsd_top * math.sqrt(quiescent / i4)
    vdsat9 = vds_bottom * math.sqrt(quiescent / i4)
    # Set VSG of MB5 = VSD5 + VSG7 and VGS of MB7 = VDS11 + VGS9, each share with its margin back
    s_mb5 = 2 * targets.ibias / (kp(length("MB5")) * (vsd_top + targets.margin + vdsat7) ** 2)
    s_mb7 = 2 * targets.ibias / (kn(length("MB7")) * (vds_bottom + targets.margin + vdsat9) ** 2)

    def sized(name, aspect, units, current, vdsat, basis):
        return Sized(name, aspect * length(name), length(name), units, current, basis, vdsat)

    def fingered(name, aspect, current, vdsat, basis):
        units, width = finger_units(aspect * length(name))
        return Sized(name, width, length(name), units, current, basis, vdsat * math.sqrt(aspect * length(name) / width))

    # Carry the saturation voltage that each step claims to the quiescent current by the square law
    at_quiescent = math.sqrt(quiescent / i4)
    units = targets.units
    devices = {
        "M1": sized("M1", s1, units["M1"], i3 / 2, vgs1 - vt1, f"gm1 = {gm1 * 1e6:.0f} uS for {targets.gb / 1e6:g} MHz"),
        "M3": sized("M3", s3, tail_units, i3, vds3, f"input floor {targets.vin_min} V"),
        "M4": sized("M4", s4, fold_units, i4, vsd_top * math.sqrt(s5 / s4), f"VSD(sat) {vsd_top:.3f} V"),
        "M6": fingered("M6", s7, quiescent, vsd_top * at_quiescent, f"VSD(sat) {vsd_top:.3f} V at I4"),
        "M8": fingered("M8", s9, quiescent, vds_bottom * at_quiescent, f"VDS(sat) {vds_bottom:.3f} V at I4"),
        "M10": fingered("M10", s11, quiescent, vds_bottom * at_quiescent, f"VDS(sat) {vds_bottom:.3f} V at I4"),
        "MB5": sized("MB5", s_mb5, 1, targets.ibias, vsd_top + targets.margin + vdsat7, "diode for VPB2"),
        "MB7": sized("MB7", s_mb7, 1, targets.ibias, vds_bottom + targets.margin + vdsat9, "diode for VNB2"),
    }
    devices.update(bias_units(devices, targets, mb8_units))
    return Result("square law", order(devices), {
        "i3": i3, "i4": i4, "quiescent": quiescent, "gm1": gm1, "slew": i3 / targets.load,
        "pdiss": pdiss, "supply": supply,
    }, notes)


def bias_units(devices, targets, mb8_units):
    """The matched partners and the bias devices that are units of M3, M4 and M6."""
    def copy(name, owner, units, current, basis):
        source = devices[owner]
        # Scale the claimed saturation voltage with the current per unit, because the unit is the same
        density = (current / units) / (source.current / source.units)
        return Sized(name, source.width / source.units * units, source.length, units, current, basis,
                     source.vdsat * math.sqrt(density))

    ibias = targets.ibias
    return {
        "M2": copy("M2", "M1", devices["M1"].units, devices["M1"].current, "matches M1"),
        "M5": copy("M5", "M4", devices["M4"].units, devices["M4"].current, "matches M4"),
        "M7": copy("M7", "M6", devices["M6"].units, devices["M6"].current, "matches M6"),
        "M9": copy("M9", "M8", devices["M8"].units, devices["M8"].current, "matches M8"),
        "M11": copy("M11", "M10", devices["M10"].units, devices["M10"].current, "matches M10"),
        "MB1": copy("MB1", "M3", 1, ibias, "reference, one unit of M3"),
        "MB2": copy("MB2", "M3", 1, ibias, "one unit of M3"),
        "MB4": copy("MB4", "M3", 1, ibias, "one unit of M3"),
        "MB3": copy("MB3", "M4", 1, ibias, "wide-swing reference, one unit of M4"),
        "MB6": copy("MB6", "M4", 1, ibias, "one unit of M4"),
        "MB8": copy("MB8", "M6", mb8_units, ibias, f"{mb8_units} units of M6, near its current density"),
    }


def order(devices):
    names = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11",
             "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8")
    return {name: devices[name] for name in names}
