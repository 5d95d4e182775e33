"""The `clue size` command."""

from clue.devices.tables import Tables
from clue.sizing import currents, design_file, folded_cascode, gmid, offset
from clue.sizing.targets import SizingError, load

# The procedure's KN and KP are fitted at tt, 27 C and VDS = 1 V, as the Device tables page gives them
SQUARE_LAW_CORNER = ("tt", 27)
FIT_DRAIN = 1.0


def square_law_constants(tables, targets):
    nfet = tables.get("nfet", *SQUARE_LAW_CORNER)
    pfet = tables.get("pfet", *SQUARE_LAW_CORNER)

    def kn(length):
        return nfet.fit_k(length, FIT_DRAIN)[0]

    def kp(length):
        return pfet.fit_k(length, FIT_DRAIN)[0]

    return kn, kp, nfet.fit_k(targets.length("M1"), FIT_DRAIN)[1]


def both(targets_path, tables_folder, report=print):
    targets = load(targets_path)
    tables = Tables(tables_folder)
    report("clue size: the tail and fold currents")
    targets, bound = currents.choose(targets, tables, report=report)
    report("clue size: the eight steps by the square law")
    square = folded_cascode.procedure(targets, *square_law_constants(tables, targets))
    report("clue size: the gm/ID correction and the offset budget")
    corrected = gmid.correct(tables, targets, grow=offset.grower(report=report))
    corrected.figures["bound"] = bound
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
    return fom_s, fom_l


def size(targets_path, tables_folder, out, square_law_out):
    targets, square, corrected = both(targets_path, tables_folder)
    report = print
    report("clue size: the design as written")
    summary(corrected, targets, report)
    return [
        design_file.write(corrected, targets, out, targets.path.as_posix()),
        design_file.write(square, targets, square_law_out, targets.path.as_posix()),
    ]
