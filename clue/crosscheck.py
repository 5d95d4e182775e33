"""Cross-checks of slew and UGB."""

import json
from pathlib import Path

from clue import runs, spice
from clue.sizing import predict
from clue.sizing.targets import load as load_targets

BENCH_LOAD = 3e-12
SLEW_TOLERANCE = 0.20
UGB_TOLERANCE = 0.15
TYPICAL = "tt_3v3_27c"


class CrosscheckError(ValueError):
    pass


def read_report(folder):
    """The corners of the run and the per-corner figures of the spec rows and the step bench."""
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise CrosscheckError(f"{path}: no report; run `make signoff` first") from error
    except json.JSONDecodeError as error:
        raise CrosscheckError(f"{path}: {error}") from error
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise CrosscheckError(f"{path}: no spec section")
    corners = next((item.get("text", "").split(", ") for item in spec["items"] if item.get("name") == "corners"), None)
    if not corners or not corners[0]:
        raise CrosscheckError(f"{path}: the spec section names no corners")

    table = folder / "spec" / "values.csv"
    try:
        values = runs.values(table)
    except runs.RunError as error:
        raise CrosscheckError(str(error)) from error

    figures = {}
    for corner in corners:
        for row in ("slew_rise", "slew_fall", "ugb"):
            if (row, corner) not in values:
                raise CrosscheckError(f"{table}: no {row} at {corner}")
        log = folder / "spec" / "step" / corner / "run.log"
        if not log.is_file():
            raise CrosscheckError(f"{log}: no log of the step bench at {corner}")
        printed = spice.figures(log.read_text(), log)
        if "ugb_tau_mhz" not in printed:
            raise CrosscheckError(f"{log}: the step bench printed no ugb_tau_mhz")
        figures[corner] = {row: values[row, corner] for row in ("slew_rise", "slew_fall", "ugb")}
        figures[corner]["ugb_tau"] = printed["ugb_tau_mhz"]
    return figures


def slewing_currents(simulated):
    """The output current of each edge: M7's source less the mirror's sink, and the other way."""
    i3, i4, i5 = (simulated[name]["id"] for name in ("M3", "M4", "M5"))
    return i5 - (i4 - i3), i3 + i4 - i5


def within(measured, expected, tolerance):
    ratio = measured / expected
    return ratio, abs(ratio - 1) <= tolerance


def judge(figures, rise_current, fall_current, load):
    """Each line of the cross-check as (name, measured, expected, ratio, held)."""
    typical = figures[TYPICAL] if TYPICAL in figures else None
    if typical is None:
        raise CrosscheckError(f"the run has no {TYPICAL}, where the operating point is simulated")
    lines = []
    for edge, current in (("slew_rise", rise_current), ("slew_fall", fall_current)):
        expected = current / load / 1e6
        ratio, held = within(typical[edge], expected, SLEW_TOLERANCE)
        lines.append((f"{edge} at {TYPICAL}", typical[edge], expected, ratio, held))
    for corner, values in figures.items():
        ratio, held = within(values["ugb"], values["ugb_tau"], UGB_TOLERANCE)
        lines.append((f"ugb at {corner}", values["ugb"], values["ugb_tau"], ratio, held))
    return lines


def run(folder, design_path, targets_path, out, report=print):
    figures = read_report(folder)
    targets = load_targets(targets_path)
    own = targets.load - BENCH_LOAD
    report(f"clue crosscheck: OUT carries the bench's {BENCH_LOAD * 1e12:g} pF and its own {own * 1e12:.2f} pF, "
           f"the {targets.load * 1e12:g} pF of the sizing targets")
    simulated = predict.simulate(design_path, out)
    rise_current, fall_current = slewing_currents(simulated)
    report(f"clue crosscheck: at tt, 27 C, 3.3 V on the schematic the output can source {rise_current * 1e6:.1f} uA "
           f"(I5 - I4 + I3) and sink {fall_current * 1e6:.1f} uA (I3 + I4 - I5)")
    failed = False
    for name, measured, expected, ratio, held in judge(figures, rise_current, fall_current, targets.load):
        tolerance = SLEW_TOLERANCE if name.startswith("slew") else UGB_TOLERANCE
        against = "I/CL" if name.startswith("slew") else "ugb_tau"
        report(f"  {name}: {measured:.2f} against {against} {expected:.2f}, ratio {ratio:.3f} "
               f"({'held' if held else 'FAIL'} within 1 +/- {tolerance})")
        failed = failed or not held
    if failed:
        report("clue crosscheck: FAIL")
        return 1
    report("clue crosscheck: both slew edges agree with I/CL and the UGB with the small-step time constant")
    return 0
