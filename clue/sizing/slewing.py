"""The slewing check."""

from pathlib import Path

from clue import spice
from clue.design import MODELS
from clue.netlist import jinja_ota
from clue.sizing.predict import netlist_devices
from clue.sizing.targets import SizingError

CORNERS = (("tt", 27, 3.3), ("ss", 125, 3.0), ("ff", -40, 3.6))
LOW, HIGH = 1.4, 2.4
LEVEL = 1e-6
EDGE = 1e-9
FLOOR = 0.20
CASCODES = ("M6", "M7")


def deck(netlist, corner, pdk_root=None):
    process, temp, vdd = corner
    units = {name: [instance for instance, _ in netlist_devices(netlist) if instance.rsplit("_", 1)[0] == f"x{name.lower()}"]
             for name in CASCODES}
    for name, found in units.items():
        if not found:
            raise SizingError(f"{netlist}: no unit of {name}")
    probes = {name: [f"@m.xdut.{instance}.m{MODELS['pfet']}[id]" for instance in found] for name, found in units.items()}
    lines = [
        f"* cascode currents while slewing, {process}, {temp} C, {vdd} V",
        spice.library(process, pdk_root),
        f".temp {temp}",
        f'.include "{Path(netlist).resolve()}"',
        "xdut vdd 0 inp out out ibias ota",
        f"vdd vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        f"vinp inp 0 pulse({LOW} {HIGH} {LEVEL} {EDGE} {EDGE} {LEVEL} {2 * LEVEL})",
        "cload out 0 3p",
        ".control",
        "set num_threads=1",
        "save v(out) " + " ".join(probe for found in probes.values() for probe in found),
        f"tran 1n {3 * LEVEL}",
    ]
    # Judge the cascodes while the output slews between 20 % and 80 % of the step. The input edge
    # itself kicks the folding nodes through the tail for a few ns before that, which is reported but not judged.
    low = LOW + 0.2 * (HIGH - LOW)
    high = LOW + 0.8 * (HIGH - LOW)
    lines += [
        f"meas tran rise_from when v(out)={low} rise=1",
        f"meas tran rise_to when v(out)={high} rise=1",
        f"meas tran fall_from when v(out)={high} fall=1",
        f"meas tran fall_to when v(out)={low} fall=1",
    ]
    for name, found in probes.items():
        label = name.lower()
        lines += [
            f"let {label} = abs({' + '.join(found)})",
            f"meas tran {label}_quiescent avg {label} from={0.9 * LEVEL} to={LEVEL}",
            f"meas tran {label}_rising min {label} from=$&rise_from to=$&rise_to",
            f"meas tran {label}_falling min {label} from=$&fall_from to=$&fall_to",
            f"meas tran {label}_edges min {label} from={LEVEL} to={3 * LEVEL}",
        ]
        for figure in ("quiescent", "rising", "falling", "edges"):
            lines.append(f'echo "{label}_{figure} = $&{label}_{figure}"')
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def verdict(printed, cascode, where):
    """The cascode's currents and its least share of the quiescent current over both slewing edges."""
    label = cascode.lower()
    try:
        quiescent, rising, falling, edges = (printed[f"{label}_{figure}"]
                                             for figure in ("quiescent", "rising", "falling", "edges"))
    except KeyError as error:
        raise SizingError(f"{where}: no {error.args[0]} was printed") from error
    if quiescent <= 0:
        raise SizingError(f"{where}: {cascode} carries no quiescent current")
    return quiescent, rising, falling, edges, min(rising, falling) / quiescent


def run(design_path, out, pdk_root=None, report=print):
    out = Path(out)
    netlist = jinja_ota.write(design_path, out / "ota.spice")
    failures = []
    for corner in CORNERS:
        process, temp, vdd = corner
        name = f"{process}_{temp}c".replace("-", "m")
        printed = spice.run(deck(netlist, corner, pdk_root), out / name, "step")
        for cascode in CASCODES:
            quiescent, rising, falling, edges, share = verdict(printed, cascode, out / name / "step.log")
            state = "ok" if share >= FLOOR else "FAIL"
            report(f"  {process}, {temp} C, {vdd} V: {cascode} quiescent {quiescent * 1e6:.1f} uA, least while slewing "
                   f"{rising * 1e6:.1f} uA rising and {falling * 1e6:.1f} uA falling ({share:.0%}) {state}; "
                   f"least over the input edges {edges * 1e6:.1f} uA")
            if share < FLOOR:
                failures.append(f"{cascode} at {process}, {temp} C falls to {share:.0%} of its quiescent current")
    if failures:
        report("clue check-slewing: FAIL, " + "; ".join(failures))
        return 1
    report(f"clue check-slewing: I6 and I7 stay above {FLOOR:.0%} of their quiescent current at every corner")
    return 0
