"""Monte Carlo offset summary."""

import math
import re
from pathlib import Path

from clue import runs, spice
from clue.sizing.offset import sample_sigma
from clue.sizing.targets import SizingError

WINDOW_MV = 3.0
FIGURE = "vos_mv"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+)_sample_(?P<number>\d+)$")


class MonteCarloError(ValueError):
    pass


def read_samples(folder, corner, count):
    """The offset of each sample, in sample order, from the run.log of each sample's folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MonteCarloError(f"{folder}: no sample folders; run `make mc500` first")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match and match["corner"] == corner:
            found[int(match["number"])] = path
    missing = [number for number in range(1, count + 1) if number not in found]
    if missing:
        raise MonteCarloError(f"{folder}: {len(missing)} of {count} samples at {corner} are missing, "
                              f"the first is {missing[0]}")
    extra = sorted(set(found) - set(range(1, count + 1)))
    if extra:
        raise MonteCarloError(f"{folder}: samples beyond {count} at {corner}, the first is {extra[0]}")

    values = []
    for number in range(1, count + 1):
        log = found[number] / "run.log"
        if not log.is_file():
            raise MonteCarloError(f"{log}: missing")
        try:
            printed = spice.figures(log.read_text(), log)
        except spice.SpiceError as error:
            raise MonteCarloError(str(error)) from error
        if FIGURE not in printed:
            raise MonteCarloError(f"{log}: no {FIGURE} printed")
        values.append(printed[FIGURE])
    return values


def summary(values, window=WINDOW_MV):
    """Sigma, mean, the sample farthest from zero and the share within the window."""
    try:
        sigma = sample_sigma(values)
    except SizingError as error:
        raise MonteCarloError(str(error)) from error
    worst = max(values, key=abs)
    within = sum(1 for value in values if abs(value) <= window)
    return {"sigma": sigma, "mean": sum(values) / len(values), "worst": worst, "within": within / len(values)}


def signoff_sigma(table):
    """The sigma that signoff itself printed for the offset row."""
    try:
        found = runs.values(table)
    except runs.RunError as error:
        raise MonteCarloError(str(error)) from error
    sigma = [value for (row, _), value in found.items() if row == "offset_sigma"]
    if not sigma:
        raise MonteCarloError(f"{table}: no offset_sigma row")
    if len(sigma) > 1:
        raise MonteCarloError(f"{table}: {len(sigma)} offset_sigma rows, not one")
    return sigma[0]


def run(folder, corner, count, report=print):
    folder = Path(folder)
    values = read_samples(folder / "offset", corner, count)
    figures = summary(values)
    report(f"clue mc-summary: {count} samples at {corner}: sigma {figures['sigma']:.3f} mV, "
           f"mean {figures['mean']:+.3f} mV, worst {figures['worst']:+.3f} mV, "
           f"{100 * figures['within']:.1f} % within {WINDOW_MV:g} mV")

    # Hold the sigma against signoff's own figure for the same samples
    theirs = signoff_sigma(folder / "values.csv")
    if not math.isclose(figures["sigma"], theirs, rel_tol=1e-3):
        report(f"clue mc-summary: FAIL, signoff printed sigma {theirs:.4f} mV for the same samples")
        return 1
    report(f"clue mc-summary: signoff printed the same sigma, {theirs:.4f} mV")
    return 0
