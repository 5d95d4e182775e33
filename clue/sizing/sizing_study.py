"""The sizing study."""

import datetime
import math
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from clue import spice
from clue.design import DesignError
from clue.devices.tables import TableError
from clue.netlist import jinja_ota
from clue.sizing import design_file, targets as targets_file
from clue.sizing.run import both, summary
from clue.sizing.targets import SizingError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

# Name, process, supply and temperature of the specification's corners
CORNERS = (("tt_3v3_27c", "tt", 3.3, 27), ("ss_3v0_125c", "ss", 3.0, 125), ("ff_3v6_m40c", "ff", 3.6, -40))
BENCH_NAMES = ("ac", "step", "op")

# Text of the decks that the study replaces with the target's load and reference
PARAMETERS = ".param vdd=3.3 cload=3p"
REFERENCE = "ibias VDD IBIAS 10u"

# Rows: name, figure, sense, limit and unit; a limit by name is the target's own row
ROWS = (
    ("dc_gain", "ac.dc_gain_db", "min", 55.0, "dB"),
    ("ugb", "ac.ugb_mhz", "min", "gb_mhz", "MHz"),
    ("phase_margin", "ac.pm_deg", "min", 60.0, "deg"),
    ("slew_rise", "step.slew_rise_v_us", "min", "slew_v_us", "V/us"),
    ("slew_fall", "step.slew_fall_v_us", "min", "slew_v_us", "V/us"),
    ("supply_current", "op.supply_ua", "max", "supply_ua", "uA"),
    ("saturation_margin", "op.sat_margin_mv", "min", "margin_mv", "mV"),
)
TARGET_LIMITS = {
    "gb_mhz": lambda targets: targets.gb_row / 1e6,
    "slew_v_us": lambda targets: targets.slew_row / 1e6,
    "supply_ua": lambda targets: targets.supply_budget * 1e6,
    "margin_mv": lambda targets: targets.margin * 1e3,
}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    unit: str


@dataclass(frozen=True)
class Verdict:
    row: Row
    corner: str
    value: float | None
    met: bool


@dataclass
class Case:
    name: str
    path: Path
    targets: object = None
    refusal: str = ""
    sized: bool = False
    choice: tuple = ()
    fom_s: float | None = None
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    verdicts: list = field(default_factory=list)


@dataclass(frozen=True)
class Job:
    case: Case
    corner: tuple
    bench: str
    folder: Path
    netlist: Path
    load: str
    ibias: str


# Judging

def rows(targets):
    """The rows that a target is judged by, with its own limits."""
    found = []
    for name, figure, sense, limit, unit in ROWS:
        if isinstance(limit, str):
            limit = round(TARGET_LIMITS[limit](targets), 9)
        found.append(Row(name, figure, sense, limit, unit))
    return tuple(found)


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def worst(values, sense):
    """The corner of the worst figure and the figure, or the corner of a missing or garbled one and None."""
    if not values:
        raise ValueError("no corners to judge")
    for corner, value in values.items():
        if not finite(value):
            return corner, None
    pick = {"min": min, "max": max}[sense]
    corner = pick(values, key=values.get)
    return corner, values[corner]


def met(value, sense, limit):
    """Whether a figure meets its limit; a missing or garbled figure never does."""
    if not finite(value):
        return False
    if sense == "min":
        return value >= limit
    if sense == "max":
        return value <= limit
    raise ValueError(f"unknown sense {sense!r}")


def judge(figures, judged_rows, corners):
    """Each row's verdict at its worst corner, from the figures of each corner by bench.figure."""
    verdicts = []
    for row in judged_rows:
        values = {corner: figures.get(corner, {}).get(row.figure) for corner in corners}
        corner, value = worst(values, row.sense)
        verdicts.append(Verdict(row, corner, value, met(value, row.sense, row.limit)))
    return verdicts


def reason(verdict):
    row = verdict.row
    if verdict.value is None:
        return f"{row.name}: no figure {row.figure} at {verdict.corner}"
    side = "under" if row.sense == "min" else "over"
    return (f"{row.name} {verdict.value:.1f} {row.unit} at {verdict.corner}, "
            f"{side} the limit of {row.limit:g} {row.unit}")


# Runs

def deck_text(bench, corner, netlist, load, ibias, pdk_root=None):
    """A bench deck with the kit, the temperature and the netlist after its title, at a target's load and reference."""
    _, process, vdd, temp = corner
    text = (BENCHES / f"{bench}.sp").read_text()
    for old, new in ((PARAMETERS, f".param vdd={vdd:g} cload={load}"), (REFERENCE, f"ibias VDD IBIAS {ibias}")):
        if text.count(old) != 1:
            raise spice.SpiceError(f"benches/{bench}.sp: '{old}' must appear exactly once")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    head = [spice.library(process, pdk_root), f".temp {temp}", f'.include "{Path(netlist).resolve()}"']
    return "\n".join([title, *head, body])


def run_op(folder, corner, netlist, load, ibias):
    """benches/op.py on the schematic, as signoff runs it, and the figures that it printed."""
    name, process, vdd, temp = corner
    folder.mkdir(parents=True, exist_ok=True)
    header = (folder / "header.sp").resolve()
    header.write_text(f"* {name}\n{spice.library(process)}\n.temp {temp}\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(header.parent), SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_CORNER=name,
                       SIGNOFF_PROCESS=process, SIGNOFF_TEMP=str(temp), OMP_NUM_THREADS="1")
    command = [sys.executable, str(BENCHES / "op.py"), "--schematic", str(netlist), "--load", load, "--ibias", ibias]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, errors="replace")
    log = folder / "op.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise spice.SpiceError(f"{log}: op.py exited with status {result.returncode}: {last}")
    return spice.figures(result.stdout, log)


def execute(job):
    """Run one bench at one corner and return its figures by bench.figure."""
    netlist = job.netlist.resolve()
    if job.bench == "op":
        printed = run_op(job.folder, job.corner, netlist, job.load, job.ibias)
    else:
        printed = spice.run(deck_text(job.bench, job.corner, netlist, job.load, job.ibias), job.folder, job.bench)
    return {f"{job.bench}.{name}": value for name, value in printed.items()}


def size(case, tables_folder, folder, report):
    """Size one target; return the netlist, or None when the sizing refuses it or fails."""
    log = []
    try:
        case.targets = targets_file.load(case.path)
        targets, _, corrected = both(case.path, tables_folder, report=log.append)
        case.targets = targets
        log.append("clue sizing-study: the design as written")
        case.fom_s, _ = summary(corrected, targets, report=log.append)
    except SizingError as error:
        message = str(error)
        prefix = f"{case.path}: "
        case.refusal = message[len(prefix):] if message.startswith(prefix) else message
        log.append(f"refused: {message}")
        (folder / "size.log").write_text("\n".join(log) + "\n")
        report(f"  {case.name}: refused, {case.refusal}")
        return None
    except TableError as error:
        case.failures.append(f"the sizing failed: {error}")
        report(f"  {case.name}: FAILED, the sizing failed: {error}")
        return None
    (folder / "size.log").write_text("\n".join(log) + "\n")

    # Write the design file and its netlist
    case.choice = (targets.ibias, targets.tail_units * targets.ibias, targets.fold_units * targets.ibias,
                   corrected.figures["bound"], corrected.figures["supply"])
    try:
        design = design_file.write(corrected, targets, folder / "ota.toml", case.path.as_posix())
        netlist = jinja_ota.write(design, folder / "ota.spice")
    except DesignError as error:
        case.failures.append(f"the netlist failed: {error}")
        report(f"  {case.name}: FAILED, the netlist failed: {error}")
        return None
    case.sized = True
    ibias, i3, i4, bound, supply = case.choice
    report(f"  {case.name}: I3 = {i3 * 1e6:g} uA ({bound}) and I4 = {i4 * 1e6:g} uA on {ibias * 1e6:g} uA, "
           f"supply {supply * 1e6:.1f} uA, fom_s {case.fom_s:.1f}")
    return netlist


def run(cases_folder, tables_folder, out_folder, doc_path, jobs=None, report=print):
    cases_folder, out_folder = Path(cases_folder), Path(out_folder)
    paths = sorted(cases_folder.glob("*.toml"))
    if not paths:
        raise SizingError(f"{cases_folder}: no target files")
    jobs = jobs or len(os.sched_getaffinity(0))
    if jobs < 1:
        raise SizingError(f"--jobs must be 1 or more, not {jobs}")
    command = (f"clue sizing-study --cases {cases_folder} --tables {tables_folder} --out {out_folder} "
               f"--doc {doc_path} --jobs {jobs}")
    report(f"clue sizing-study: {len(paths)} targets, {jobs} ngspice runs at a time")

    lock = threading.Lock()

    def say(line):
        with lock:
            report(line)

    def finished(job, future):
        error = future.exception()
        with lock:
            if error is None:
                job.case.figures.setdefault(job.corner[0], {}).update(future.result())
                report(f"  {job.case.name} {job.corner[0]} {job.bench}: done")
            else:
                job.case.failures.append(f"{job.corner[0]} {job.bench}: {error}")
                report(f"  {job.case.name} {job.corner[0]} {job.bench}: FAILED, {error}")

    # Size each target and queue its runs while the next is sized
    cases = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for path in paths:
            case = Case(path.stem, path)
            cases.append(case)
            folder = out_folder / case.name
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            netlist = size(case, tables_folder, folder, say)
            if netlist is None:
                continue
            load = f"{case.targets.bench_load * 1e12:g}p"
            ibias = f"{case.targets.ibias * 1e6:g}u"
            for corner in CORNERS:
                for bench in BENCH_NAMES:
                    job = Job(case, corner, bench, folder / corner[0] / bench, netlist, load, ibias)
                    future = pool.submit(execute, job)
                    future.add_done_callback(lambda future, job=job: finished(job, future))

    # Judge each sized target at its worst corner
    for case in cases:
        if case.sized:
            case.verdicts = judge(case.figures, rows(case.targets), [corner[0] for corner in CORNERS])

    doc_path = Path(doc_path)
    doc_path.parent.mkdir(parents=True, exist_ok=True)
    doc_path.write_text(markdown(cases, command, datetime.date.today().isoformat()))
    meeting = sum(1 for case in cases if meets_every_row(case))
    report(f"clue sizing-study: wrote {doc_path}, where {meeting} of {len(cases)} targets meet every row "
           "at the three corners")
    failed = [case.name for case in cases if case.failures]
    if failed:
        report(f"clue sizing-study: FAIL, not every run of {', '.join(failed)} completed")
        return 1
    return 0


# Page

def meets_every_row(case):
    return case.sized and not case.failures and bool(case.verdicts) and all(verdict.met for verdict in case.verdicts)


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in items) + " |" for items in body]
    return lines


def count(number, one, many):
    return f"{number} {one if number == 1 else many}"


def figure_cell(verdict):
    state = "met" if verdict.met else "missed"
    if verdict.value is None:
        return f"no figure at {verdict.corner}, {state}"
    return f"{verdict.value:.1f} at {verdict.corner}, {state}"


def markdown(cases, command, date):
    corners = ", ".join(corner[0] for corner in CORNERS)
    lines = [
        "# Sizing study",
        "",
        "The sizing study runs `clue size` over a grid of targets and simulates each sized schematic, so that you can "
        "see how far the sizing holds beyond the OTA's own targets. Each target file in tests/cases/targets sets the "
        "load, the slew and UGB rows, the supply budget and the reference currents that the sizing may choose from. "
        "Its ranges, lengths and floorplan are those of design/ota_targets.toml, and the files are written by "
        "tests/cases/targets/make_targets.py. For each target the study writes the design file and its netlist "
        f"under build/sizing-study and runs the ac, step and op benches on the schematic at {corners}, with the "
        "target's own load and the reference current that the sizing chose. Each row is judged at its worst corner, "
        "and a missing figure counts as a miss.",
        "",
        "You run the study with `make sizing-study`, which is not part of `make test`. It fails only when a run "
        "does not complete, because a missed row or a refusal by the sizing is a result of the study.",
        "",
        f"This page was written by `{command}` on {date}. Do not edit it by hand.",
        "",
        "## Rows",
        "",
    ]
    body = []
    for name, figure, sense, limit, unit in ROWS:
        bound = "or more" if sense == "min" else "or less"
        value = f"the target's {limit}" if isinstance(limit, str) else f"{limit:g} {unit}"
        body.append((name, figure, f"{value} {bound}"))
    lines += table(("Row", "Figure", "Limit"), body)

    # Targets and the sizing's choices
    lines += ["", "## Targets and sizing", ""]
    body = []
    for case in cases:
        targets = case.targets
        given = ["", "", "", ""]
        if targets is not None:
            given = [f"{targets.bench_load * 1e12:g}", f"{targets.slew_row / 1e6:g}", f"{targets.gb_row / 1e6:g}",
                     f"{targets.supply_budget * 1e6:g}"]
        chosen = ["refused", "", "", ""] if case.refusal else ["", "", "", ""]
        if case.choice:
            ibias, i3, i4, bound, _ = case.choice
            chosen = [f"{ibias * 1e6:g}", f"{i3 * 1e6:g} / {i4 * 1e6:g}", bound, f"{case.fom_s:.1f}"]
        body.append((case.name, *given, *chosen))
    lines += table(("Target", "Load (pF)", "Slew (V/us)", "UGB (MHz)", "Supply budget (uA)", "Reference (uA)",
                    "I3 / I4 (uA)", "I3 bound by", "Guaranteed fom_s (MHz pF/mA)"), body)

    # Figures at the worst corner
    lines += ["", "## Figures at the worst corner", ""]
    body = []
    for case in cases:
        if case.refusal:
            body.append((case.name, f"refused: {case.refusal}", *[""] * (len(ROWS) - 1)))
        elif not case.sized:
            body.append((case.name, f"failed: {case.failures[0]}", *[""] * (len(ROWS) - 1)))
        else:
            body.append((case.name, *[figure_cell(verdict) for verdict in case.verdicts]))
    lines += table(("Target", *[f"{name} ({unit})" for name, _, _, _, unit in ROWS]), body)

    # Count the targets and list the misses and failed runs
    meeting = [case for case in cases if meets_every_row(case)]
    refused = [case for case in cases if case.refusal]
    missing = [case for case in cases if case.sized and not meets_every_row(case)]
    lines += ["", "## Result", "",
              f"{len(meeting)} of {len(cases)} targets meet every row at the three corners. Of the others, "
              f"{count(len(refused), 'is', 'are')} refused by the sizing and {count(len(missing), 'misses', 'miss')} "
              "one row or more.", "", "## Misses", ""]
    for case in missing:
        lines.append(f"- {case.name}")
        lines += [f"  - {reason(verdict)}" for verdict in case.verdicts if not verdict.met]
    if not missing:
        lines.append("No sized target misses a row.")
    if any(verdict.row.name == "phase_margin" and not verdict.met for case in missing for verdict in case.verdicts):
        lines += ["", "The sizing has no phase-margin row. The phase margin falls as the UGB comes near the poles "
                  "of the folding nodes and the mirror, which happens with a light load or a high UGB row, so such "
                  "targets are expected to miss it."]
    failed = [case for case in cases if case.failures]
    if failed:
        lines += ["", "## Runs that did not complete", ""]
        lines += [f"- {case.name}: {failure}" for case in failed for failure in case.failures]
    return "\n".join(lines) + "\n"
