"""The `clue size` command."""

from clue.devices.tables import Tables
from clue.sizing import design_file, folded_cascode, gmid, offset
from clue.sizing.targets import load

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
    report("clue size: the eight steps by the square law")
    square = folded_cascode.procedure(targets, *square_law_constants(tables, targets))
    report("clue size: the gm/ID correction and the offset budget")
    corrected = gmid.correct(tables, targets, grow=offset.grower(report=report))
    for note in square.notes + corrected.notes:
        report(f"  {note}")
    return targets, square, corrected


def size(targets_path, tables_folder, out, square_law_out):
    targets, square, corrected = both(targets_path, tables_folder)
    return [
        design_file.write(corrected, targets, out, targets.path.as_posix()),
        design_file.write(square, targets, square_law_out, targets.path.as_posix()),
    ]
