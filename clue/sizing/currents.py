"""Tail, fold and reference currents."""

import math
from dataclasses import dataclass, replace

import numpy as np

from clue.devices.tables import TableError
from clue.sizing.targets import FOLD_RATIOS, SizingError

# Process, temperature and supply of the sign-off corners and the crossings of the ranges
CORNERS = (("tt", 27, 3.3), ("ss", 125, 3.0), ("ff", -40, 3.6), ("ss", -40, 3.0), ("ff", 125, 3.0))

# gm1 is asked of M1 at no more than this share of the tables' peak gm/ID, which keeps the pair
# out of weak inversion, where gm/ID flattens and a small error in current costs much width
PEAK_SHARE = 0.85

# Four tail units flank the upper line of the quad and at least one the lower
TAIL_UNITS_LEAST = 5

# A choice whose I4/I3 lies this far or less from fold_ratio is taken before one with less supply
RATIO_SLACK = 0.1

# The cascode bias branches may run on a quarter of a reference unit, so the least supply counts them so
BRANCH_SHARE_LEAST = 0.25


@dataclass(frozen=True)
class Choice:
    ibias: float
    tail_units: int
    fold_units: int

    @property
    def i3(self):
        return self.tail_units * self.ibias

    @property
    def i4(self):
        return self.fold_units * self.ibias

    @property
    def ratio(self):
        return self.fold_units / self.tail_units

    def least_supply(self):
        """Both folds, the reference, the VPB1 branch and the two cascode bias branches at their least."""
        return 2 * self.i4 + 2 * self.ibias + 2 * BRANCH_SHARE_LEAST * self.ibias


def corner_name(corner):
    process, temp, _ = corner
    return f"{process} {temp} C"


def peak_gm_id(table, length, vdd, fold):
    """The greatest gm/ID of M1 with its source where the follower at VDD/2 puts it at that peak."""
    source = 0.4
    for _ in range(60):
        curves = table.curves(length, fold - source, source)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(curves["id"] > 0, curves["gm"] / curves["id"], -np.inf)
        index = int(np.argmax(ratio))
        new = vdd / 2 - float(table.gates[index])
        if abs(new - source) < 1e-3:
            return float(ratio[index]), source
        source = min(max(new, 0.0), table.body[-1])
    raise SizingError(f"the source of M1 at the peak gm/ID did not settle at {table.corner}")


def least_tail(targets, tables):
    """The least I3, what binds it and the sentence that says so."""
    slew_current = targets.slew * targets.load
    gm1 = 2 * math.pi * targets.gb * targets.load
    top = 0.5 * (targets.vdd - targets.vout_max)
    length = targets.length("M1")
    peaks = {}
    for corner in CORNERS:
        process, temp, vdd = corner
        try:
            table = tables.get("nfet", process, temp)
            peaks[corner] = peak_gm_id(table, length, vdd, vdd - top)[0]
        except TableError as error:
            raise SizingError(f"M1: the peak gm/ID at {corner_name(corner)} is out of the tables: {error}") from error
    corner = min(peaks, key=peaks.get)
    usable = PEAK_SHARE * peaks[corner]
    gm_current = 2 * gm1 / usable
    slew = (f"the slew, {targets.slew / 1e6:.3g} V/us into {targets.load * 1e12:.3g} pF, "
            f"needs {slew_current * 1e6:.1f} uA")
    bandwidth = (f"gm1 = {gm1 * 1e6:.0f} uS for {targets.gb / 1e6:.3g} MHz needs {gm_current * 1e6:.1f} uA "
                 f"at gm/ID {usable:.3g} /V, {PEAK_SHARE:.0%} of the peak at {corner_name(corner)}")
    if gm_current > slew_current:
        return gm_current, "gm1", f"I3 is bound by gm1: {bandwidth}, and {slew}"
    return slew_current, "slew", f"I3 is bound by the slew: {slew}, and {bandwidth}"


def candidates(targets, least):
    """For each reference current allowed, the whole units nearest the fold ratio."""
    found = []
    for ibias in targets.ibias_choices:
        tail = max(math.ceil(least / ibias - 1e-9), TAIL_UNITS_LEAST)
        low, high = (math.ceil(FOLD_RATIOS[0] * tail - 1e-9), math.floor(FOLD_RATIOS[1] * tail + 1e-9))
        folds = [fold for fold in range(low, high + 1) if fold % 2 == 0]
        if not folds:
            continue
        fold = min(folds, key=lambda count: (abs(count / tail - targets.fold_ratio), count))
        found.append(Choice(ibias, tail, fold))
    return found


def choose(targets, tables, report=print):
    """The targets with the reference current and the whole units of I3 and I4 chosen."""
    least, bound, sentence = least_tail(targets, tables)
    report(f"  {sentence}")
    found = candidates(targets, least)
    if not found:
        allowed = ", ".join(f"{value * 1e6:g}" for value in targets.ibias_choices)
        raise SizingError(f"{targets.path}: no reference current of ibias_ua = [{allowed}] gives an even I4 "
                          f"of {FOLD_RATIOS[0]} to {FOLD_RATIOS[1]} times I3; allow another in ibias_ua")

    # Take a ratio within RATIO_SLACK of fold_ratio, then the least supply, then the nearer ratio, then the
    # larger reference
    best = min(found, key=lambda item: (abs(item.ratio - targets.fold_ratio) > RATIO_SLACK,
                                        round(item.least_supply() * 1e9), abs(item.ratio - targets.fold_ratio),
                                        -item.ibias))
    if best.least_supply() > targets.supply_budget * (1 + 1e-9):
        floor = (f", raised to the {TAIL_UNITS_LEAST} units of {best.ibias * 1e6:g} uA that the quad's flanks take"
                 if best.tail_units == TAIL_UNITS_LEAST and least < best.i3 - 1e-12 else "")
        knob = "gb_mhz or gb_margin_pct" if bound == "gm1" else "slew_v_us, slew_margin_pct or load_pf"
        raise SizingError(
            f"{targets.path}: the least supply is {best.least_supply() * 1e6:.1f} uA, over the budget of "
            f"supply_ua = {targets.supply_budget * 1e6:g} uA: I3 of at least {least * 1e6:.1f} uA "
            f"({bound}){floor}, I4 = {best.ratio:.2f} x I3 = {best.i4 * 1e6:g} uA in each fold, and "
            f"{(best.least_supply() - 2 * best.i4) * 1e6:.1f} uA of bias; lower {knob}, or raise supply_ua")
    if not FOLD_RATIOS[0] - 1e-9 <= best.ratio <= FOLD_RATIOS[1] + 1e-9:
        raise SizingError(f"I4/I3 of {best.ratio:.3f} after rounding is outside {FOLD_RATIOS[0]} to {FOLD_RATIOS[1]}")
    report(f"  I3 = {best.tail_units} x {best.ibias * 1e6:g} uA = {best.i3 * 1e6:g} uA and "
           f"I4 = {best.fold_units} x {best.ibias * 1e6:g} uA = {best.i4 * 1e6:g} uA, I4/I3 = {best.ratio:.3f}")
    return replace(targets, ibias=best.ibias, tail_units=best.tail_units, fold_units=best.fold_units), bound


def from_design(targets, design):
    """The targets with the currents that a written design carries: its reference and the units of M3 and M4."""
    return replace(targets, ibias=design.ibias_ua * 1e-6, tail_units=design["M3"].units,
                   fold_units=design["M4"].units)
