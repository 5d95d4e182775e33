"""The `clue size` command."""

from dataclasses import replace

from clue.devices.tables import Tables
from clue.sizing import currents, design_file, folded_cascode, gmid, offset, poles
from clue.sizing.targets import FOLD_RATIOS, SizingError, load

# The procedure's KN and KP are fitted at tt, 27 C and VDS = 1 V, as the Device tables page gives them
SQUARE_LAW_CORNER = ("tt", 27)
FIT_DRAIN = 1.0

# The phase margin that every corner must hold, and the margin over it that the prediction is sized for, deg
PM_TARGET = 60.0
PM_MARGIN = 5.0
# Each attempt raises I4/I3 by this, then the load at OUT by this factor, up to this many times
FOLD_STEP = 0.1
LOAD_STEP = 1.25
LOAD_STEPS = 8


def square_law_constants(tables, targets):
    nfet = tables.get("nfet", *SQUARE_LAW_CORNER)
    pfet = tables.get("pfet", *SQUARE_LAW_CORNER)

    def kn(length):
        return nfet.fit_k(length, FIT_DRAIN)[0]

    def kp(length):
        return pfet.fit_k(length, FIT_DRAIN)[0]

    return kn, kp, nfet.fit_k(targets.length("M1"), FIT_DRAIN)[1]


def attempts(targets):
    """The fold ratio, mirror and MIM of each attempt to hold the phase margin: the targets' own, then
    more cascode current up to the top of the ratio range, then the mirror kept at its shortest length
    (the offset budget widens it instead), then more load at OUT."""
    ratios = [targets.fold_ratio]
    while ratios[-1] < FOLD_RATIOS[1] - 1e-9:
        ratios.append(min(round(ratios[-1] + FOLD_STEP, 2), FOLD_RATIOS[1]))
    found = [(ratio, (), 0.0) for ratio in ratios]
    found += [(ratio, ("M10",), 0.0) for ratio in ratios]
    found += [(ratios[-1], ("M10",), targets.load * (LOAD_STEP ** step - 1)) for step in range(1, LOAD_STEPS + 1)]
    return found


def stable(targets, tables, kit, report=print):
    """Size until the predicted phase margin holds PM_TARGET and PM_MARGIN at every corner."""
    seen, best, last = set(), None, None
    for ratio, fixed, mim in attempts(targets):
        trial = replace(targets, fold_ratio=ratio, load=targets.load + mim, mim=mim)
        try:
            chosen, bound = currents.choose(trial, tables, report=lambda text: None)
        except SizingError as error:
            if mim:
                last = str(error)
                break
            raise
        key = (chosen.ibias, chosen.tail_units, chosen.fold_units, fixed, mim)
        if key in seen:
            continue
        seen.add(key)
        try:
            corrected = gmid.correct(tables, chosen, grow=offset.grower(widened=fixed))
        except SizingError as error:
            last = str(error)
            report(f"  I4/I3 = {chosen.fold_units / chosen.tail_units:.2f}{', mirror widened' if fixed else ''}"
                   f"{f' with {mim * 1e12:.2f} pF of MIM at OUT' if mim else ''}: {error}")
            continue
        devices = folded_cascode.to_devices(corrected)
        correction = gmid.Correction(tables, chosen)
        found = poles.margins(correction, devices, poles.device_currents(corrected), chosen.load, kit,
                              currents.CORNERS, chosen.feedback)
        corner = min(found, key=lambda key: found[key].phase_margin)
        margin = found[corner].phase_margin
        mirror = f", mirror at L = {devices['M10'].l:g} um"
        report(f"  I4/I3 = {chosen.fold_units / chosen.tail_units:.2f}{mirror} with {mim * 1e12:.2f} pF of MIM at OUT: "
               f"phase margin {margin:.1f} deg at {currents.corner_name(corner)}, UGB {found[corner].ugb / 1e6:.1f} MHz, "
               f"fold {found[corner].fold / 1e6:.0f} MHz, mirror {found[corner].mirror / 1e6:.0f} MHz")
        if best is None or margin > best[0]:
            best = margin, corner
        if margin >= PM_TARGET + PM_MARGIN:
            return chosen, bound, fixed, corrected, found
    if best is None:
        raise SizingError(f"{targets.path}: no attempt to hold the phase margin could be sized, the last "
                          f"because {last}")
    raise SizingError(f"{targets.path}: the predicted phase margin reaches {best[0]:.1f} deg at best, at "
                      f"{currents.corner_name(best[1])}, under the {PM_TARGET:g} deg and {PM_MARGIN:g} deg of margin "
                      f"with I4/I3 up to {FOLD_RATIOS[1]} and up to {targets.load * (LOAD_STEP ** LOAD_STEPS - 1) * 1e12:.1f} "
                      f"pF of MIM at OUT; lower gb_mhz or raise load_pf")


def both(targets_path, tables_folder, report=print):
    return sized(load(targets_path), Tables(tables_folder), poles.kit_capacitances(), report)


def sized(targets, tables, kit, report=print):
    """Both sizings of loaded targets, the gm/ID one with its poles and least load."""
    report("clue size: the phase margin predicted at each attempt")
    targets, bound, fixed, corrected, found = stable(targets, tables, kit, report=report)
    report("clue size: the tail and fold currents")
    currents.choose(targets, tables, report=report)
    report("clue size: the eight steps by the square law")
    square = folded_cascode.procedure(targets, *square_law_constants(tables, targets))
    report("clue size: the gm/ID correction and the offset budget")
    corrected = gmid.correct(tables, targets, grow=offset.grower(report=report, widened=fixed))
    corrected.figures["bound"] = bound
    corrected.figures["poles"] = found

    # Find the least load outside the block that holds 60 deg
    devices = folded_cascode.to_devices(corrected)
    correction = gmid.Correction(tables, targets)
    own = targets.load - targets.bench_load
    least = poles.least_load(correction, devices, poles.device_currents(corrected), own, kit, currents.CORNERS,
                             PM_TARGET, targets.bench_load)
    corrected.figures["least_load"] = least
    for note in square.notes + corrected.notes:
        report(f"  {note}")
    return targets, square, corrected


def summary(result, targets, report=print):
    """The written design's widths and its guaranteed figures, or a refusal over the supply budget."""
    supply = result.figures["supply"]
    for name, device in folded_cascode.to_devices(result).items():
        report(f"  {name}: {device.units} x {device.fingers} x {device.w:g}/{device.l:g} um, "
               f"{result.devices[name].basis}")
    if supply > targets.supply_budget * (1 + 1e-9):
        raise SizingError(f"{targets.path}: the design takes {supply * 1e6:.1f} uA, over the budget of "
                          f"supply_ua = {targets.supply_budget * 1e6:g} uA; lower the slew or the bandwidth, "
                          f"or raise supply_ua")

    # Guaranteed figures of merit: the design's UGB and slew at their binding corner, into the bench's load
    load = targets.bench_load * 1e12
    fom_s = targets.gb / 1e6 * load / (supply * 1e3)
    fom_l = result.figures["slew"] / 1e6 * load / (supply * 1e3)
    report(f"  supply {supply * 1e6:.1f} uA at the most; guaranteed fom_s {fom_s:.1f} MHz pF/mA "
           f"and fom_l {fom_l:.1f} V/us pF/mA into {load:g} pF")
    found = result.figures.get("poles")
    if found:
        corner = min(found, key=lambda key: found[key].phase_margin)
        report(f"  phase margin predicted {found[corner].phase_margin:.1f} deg at {currents.corner_name(corner)}"
               f"{f', with {targets.mim * 1e12:.2f} pF of MIM at OUT' if targets.mim else ''}")
    least = result.figures.get("least_load")
    if least is not None:
        report(f"  60 deg held with {least * 1e12:.2f} pF or more outside the block")
    return fom_s, fom_l


def size(targets_path, tables_folder, out, square_law_out, neuron_out=None):
    if neuron_out is not None:
        from clue.sizing import neuron

        return neuron.size(targets_path, tables_folder, out, square_law_out, neuron_out)
    targets, square, corrected = both(targets_path, tables_folder)
    report = print
    report("clue size: the design as written")
    summary(corrected, targets, report)
    return [
        design_file.write(corrected, targets, out, targets.path.as_posix()),
        design_file.write(square, targets, square_law_out, targets.path.as_posix()),
    ]
