"""The sizing study."""

import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from clue import design as design_reader, spice
from clue.design import CELL, PORTS, DesignError
from clue.devices.tables import TableError
from clue.layout import check as layout_check, ota as layout_ota
from clue.layout.geometry import LayoutError
from clue.layout.plan import PlanError
from clue.netlist import jinja_ota
from clue.sizing import design_file, targets as targets_file
from clue.sizing.run import PM_MARGIN, PM_TARGET, both, summary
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

# Layout columns: the project's own layout check, then signoff's DRC and LVS
LAYOUT_CHECK = "layout check"
SIGNOFF_CHECKS = ("drc", "lvs")
LAYOUT_COLUMNS = (LAYOUT_CHECK, *SIGNOFF_CHECKS)
AREA_FIGURE = f"{CELL}.area_um2"

# The specification's kind, kit and corners, which every study configuration includes
LIMITS = "signoff/ota.limits.toml"
MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"

# Magic reports a bad command and goes on, so its log is searched for these as the Makefile does
MAGIC_ERRORS = re.compile(r"cannot be parsed|unrecognized|unknown|no such|not found|error|problems occurred", re.I)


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


@dataclass(frozen=True)
class Check:
    passed: bool
    text: str
    ran: bool = True


@dataclass
class Case:
    name: str
    path: Path
    targets: object = None
    refusal: str = ""
    sized: bool = False
    choice: tuple = ()
    fom_s: float | None = None
    mim_pf: float = 0.0
    least_load: float | None = None
    predicted: tuple = (None, None)
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    verdicts: list = field(default_factory=list)
    layout: dict = field(default_factory=dict)
    area: float | None = None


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


def corner_label(corner):
    """A sizing corner such as ("ss", -40, 3.0), named as the study's corners are (ss_3v0_m40c)."""
    process, temp, vdd = corner
    return f"{process}_{vdd:.1f}".replace(".", "v") + (f"_m{-temp:g}c" if temp < 0 else f"_{temp:g}c")


def least_margin(poles):
    """The corner and the least phase margin that the sizing predicts, or the corner of a garbled one and None."""
    if not poles:
        return None, None
    return worst({corner_label(corner): found.phase_margin for corner, found in poles.items()}, "min")


def simulated_margin(verdicts):
    """The corner and the ac bench's worst phase margin over the study's corners."""
    for verdict in verdicts:
        if verdict.row.name == "phase_margin":
            return verdict.corner, verdict.value
    return None, None


def clean(case):
    """Whether the layout passed the layout check, DRC and LVS; a column that is absent never passes."""
    return case.sized and all(column in case.layout and case.layout[column].passed for column in LAYOUT_COLUMNS)


def incomplete(case):
    """The texts of a design's layout columns that could not run or have no result, each once."""
    if not case.sized:
        return []
    texts = [case.layout[column].text if column in case.layout else f"{column}: no result"
             for column in LAYOUT_COLUMNS if column not in case.layout or not case.layout[column].ran]
    return list(dict.fromkeys(texts))


# Signoff's report

def read_report(path, name, checks=SIGNOFF_CHECKS, figure=AREA_FIGURE):
    """Each check's verdict and the area from signoff's report.json; a missing or garbled report or section fails."""
    path = Path(path)

    def broken(text):
        return {check: Check(False, text, ran=False) for check in checks}, None

    if not path.is_file():
        return broken(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        return broken(f"{path}: not JSON: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        return broken(f"{path}: no checks")
    if report.get("name") != name:
        return broken(f"{path}: the report of {report.get('name')!r}, not {name!r}")

    found = {}
    for check in checks:
        section = report["checks"].get(check)
        if not isinstance(section, dict):
            found[check] = Check(False, f"{path}: no {check} section", ran=False)
            continue
        found[check] = judge_section(section)
    figures = report.get("figures")
    area = figures.get(figure) if isinstance(figures, dict) else None
    return found, float(area) if finite(area) else None


def judge_section(section):
    """A check passes when its status and every item's are pass; a failure gives its first failing item."""
    status, items = section.get("status"), section.get("items")
    if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
        return Check(False, "no items in the report", ran=False)
    failing = [item for item in items if item.get("status") != "pass"]
    if status == "pass" and items and not failing:
        return Check(True, "; ".join(str(item.get("text", "")) for item in items if item.get("name") == CELL))
    if status not in ("pass", "fail"):
        text = "; ".join(str(item.get("text", "")) for item in items)
        return Check(False, f"status {status!r}" + (f": {text}" if text else ""), ran=False)
    if not failing:
        return Check(False, f"status {status!r} with no failing item" if items else "no items in the report",
                     ran=False)
    first = failing[0]
    return Check(False, f"{first.get('name', '?')}: {first.get('text', 'no text')}")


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


# Layout

class BuildError(RuntimeError):
    pass


def magic_error(text):
    """The first line of a Magic log that the Makefile would take for an error, or None."""
    return next((line.strip() for line in text.splitlines() if MAGIC_ERRORS.search(line)), None)


def draw(folder, pdk_root=None):
    """Write the layout script of the design in folder and run batch Magic on it, as the Makefile does."""
    script, _ = layout_ota.write(folder / "ota.toml", folder / "ota.tcl", folder / "ota.layout.json")
    gds, log = folder / f"{CELL}.gds", folder / "magic.log"
    gds.unlink(missing_ok=True)
    rc = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGIC_RC
    program = shutil.which("magic")
    if program is None:
        raise BuildError("magic is not on PATH")
    command = [program, "-dnull", "-noconsole", "-rcfile", str(rc), script.name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace",
                            stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        last = (text.strip().splitlines() or ["no message"])[-1]
        raise BuildError(f"{log}: Magic exited with status {result.returncode}: {last}")
    error = magic_error(text)
    if error:
        raise BuildError(f"{log}: {error}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise BuildError(f"{log}: Magic wrote no {gds.name}")
    return gds


def check_drawn(gds, design):
    """The project's layout check of a GDS against its design file, with its log beside the GDS."""
    lines = []
    try:
        result = layout_check.check(gds, design, say=lines.append)
    except Exception as error:
        # A crash is the column's failure, so that the other targets go on
        return Check(False, f"the layout check could not run: {type(error).__name__}: {error}", ran=False)
    finally:
        (gds.parent / "check-layout.log").write_text("\n".join(lines) + "\n")
    if result.passed:
        return Check(True, f"{len(result.rings)} rings and {len(result.dummies)} dummies as planned")
    return Check(False, result.problems[0])


def project_path(path, root=ROOT):
    """A path as signoff takes it, relative to the project's root where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(root).as_posix() if path.is_relative_to(root) else path.as_posix()


def signoff_config(name, folder, root=ROOT):
    """A signoff configuration that runs DRC and LVS on the layout and netlist in folder."""
    where = project_path(folder, root)
    return "\n".join([
        "# Sizing study design: DRC and LVS of its layout",
        f"include = {json.dumps(LIMITS)}",
        f"name = {json.dumps(name)}",
        "",
        "[library]",
        f"cells = [{json.dumps(CELL)}]",
        f"layout = {json.dumps(f'{where}/{CELL}.gds')}",
        f"schematic = {json.dumps(f'{where}/{CELL}.spice')}",
        "",
        "[[cell]]",
        f"name = {json.dumps(CELL)}",
        f"ports = {json.dumps(' '.join(PORTS))}",
        "",
    ])


def sign_off(folder, name, root=ROOT):
    """signoff's own DRC and LVS on the design in folder, and the area, from its report."""
    def broken(text):
        return {check: Check(False, text, ran=False) for check in SIGNOFF_CHECKS}, None

    program = shutil.which("signoff")
    if program is None:
        return broken("signoff is not on PATH")
    config = folder / "signoff.toml"
    config.write_text(signoff_config(name, folder, root))
    log = folder / "signoff.log"
    log.write_text("")

    def call(*arguments):
        result = subprocess.run([program, *arguments], cwd=root, capture_output=True, text=True, errors="replace",
                                stdin=subprocess.DEVNULL)
        text = result.stdout + result.stderr
        with log.open("a") as stream:
            stream.write(f"$ signoff {' '.join(arguments)}\n{text}\n")
        return result.returncode, (text.strip().splitlines() or ["no message"])[-1]

    # Check the configuration before the run
    status, last = call("validate", project_path(config, root))
    if status != 0:
        return broken(f"signoff validate exited with status {status}: {last}")

    # Run DRC and LVS, with no report of an earlier run left to read
    report = root / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    status, last = call("run", project_path(config, root), "--only", ",".join(SIGNOFF_CHECKS))
    found, area = read_report(report, name)

    # Status 1 is a failed check, which the report must then hold
    if (status == 1 and all(verdict.passed for verdict in found.values())) or status not in (0, 1):
        found = {check: verdict if not verdict.passed else
                 Check(False, f"signoff exited with status {status}: {last}", ran=False)
                 for check, verdict in found.items()}
    return found, area


def lay_out(case, folder, root=ROOT):
    """Build the layout of a sized design in its folder, then run the layout check and signoff's DRC and LVS."""
    try:
        gds = draw(folder)
    except (BuildError, LayoutError, PlanError, DesignError, OSError) as error:
        broken = Check(False, f"no layout: {error}", ran=False)
        return dict.fromkeys(LAYOUT_COLUMNS, broken), None
    checks = {LAYOUT_CHECK: check_drawn(gds, folder / "ota.toml")}
    found, area = sign_off(folder, f"study-{case.name}", root)
    checks.update(found)
    return checks, area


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
    case.predicted = least_margin(corrected.figures.get("poles"))
    case.least_load = corrected.figures.get("least_load")
    try:
        design = design_file.write(corrected, targets, folder / "ota.toml", case.path.as_posix())
        netlist = jinja_ota.write(design, folder / "ota.spice")
        case.mim_pf = design_reader.load(design).output.mim_pf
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

    def laid_out(case, future):
        error = future.exception()
        with lock:
            if error is None:
                case.layout, case.area = future.result()
            else:
                crashed = Check(False, f"the layout build crashed: {type(error).__name__}: {error}", ran=False)
                case.layout = dict.fromkeys(LAYOUT_COLUMNS, crashed)
            verdicts = ", ".join(f"{column} {'pass' if case.layout[column].passed else 'FAIL'}"
                                 for column in LAYOUT_COLUMNS)
            report(f"  {case.name} layout: {verdicts}")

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
            future = pool.submit(lay_out, case, folder)
            future.add_done_callback(lambda future, case=case: laid_out(case, future))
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
    designs = [case for case in cases if case.sized]
    report(f"clue sizing-study: wrote {doc_path}, where {meeting} of {len(cases)} targets meet every row "
           f"at the three corners and {sum(1 for case in designs if clean(case))} of {len(designs)} designs build "
           "a layout clean in DRC, LVS and the layout check")
    failed = [case.name for case in cases if case.failures or incomplete(case)]
    if failed:
        report(f"clue sizing-study: FAIL, not every run of {', '.join(failed)} completed")
        return 1
    return 0


# Page

def meets_every_row(case):
    return case.sized and not case.failures and bool(case.verdicts) and all(verdict.met for verdict in case.verdicts)


def cell(text):
    return " ".join(str(text).split()).replace("|", "\\|")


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


def margin_cell(corner, value):
    if corner is None:
        return "none"
    if value is None:
        return f"no figure at {corner}"
    return f"{value:.1f} at {corner}"


def check_cell(case, column):
    found = case.layout.get(column)
    if found is None:
        return "fail: no result"
    return "pass" if found.passed else f"fail: {found.text}"


def layout_cells(case):
    """The columns of a sized design: MIM, least load, both phase margins, the three checks and the area."""
    least = "none" if case.least_load is None else f"{case.least_load * 1e12:.2f}"
    area = "none" if case.area is None else f"{case.area:.0f}"
    return (f"{round(case.mim_pf, 2):g}", least, margin_cell(*case.predicted),
            margin_cell(*simulated_margin(case.verdicts)), *[check_cell(case, column) for column in LAYOUT_COLUMNS],
            area)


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
        "The study also builds each design's layout in the same folder, as `make layout` builds the OTA's: "
        "`clue layout` writes the Magic script and batch Magic writes the GDS. `clue check-layout` then compares the "
        "GDS with the design file's floorplan, and signoff runs its own DRC and LVS on the GDS and the netlist, from "
        "a configuration (signoff.toml) that the study writes beside them and that includes "
        f"{LIMITS}. Each configuration has a name of its own (study-TARGET), so its logs and report.json are in "
        "build/signoff/study-TARGET. The area is signoff's figure "
        f"{AREA_FIGURE}. A check that cannot run, such as a layout that Magic cannot build or a report without the "
        "check's section, fails its column.",
        "",
        f"The sizing predicts the phase margin at five corners and sizes for {PM_TARGET:g} deg and {PM_MARGIN:g} deg "
        "of margin at each. Where the load alone cannot hold it, a grounded MIM capacitor (cap_mim_m3_1) is placed "
        "at OUT. The least load is the least capacitance outside the block at which the prediction still holds "
        f"{PM_TARGET:g} deg.",
        "",
        "You run the study with `make sizing-study`, which is not part of `make test`. It fails only when a run "
        "or a layout check does not complete, because a missed row, a failed layout check or a refusal by the "
        "sizing is a result of the study.",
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

    # Phase margin and layout
    lines += ["", "## Phase margin and layout", "",
              "The predicted phase margin is the least over the sizing's five corners, and the simulated one the ac "
              "bench's worst over the study's three. A failed check gives its first problem.", ""]
    body = []
    for case in cases:
        if case.sized:
            body.append((case.name, *layout_cells(case)))
        else:
            body.append((case.name, "refused" if case.refusal else "failed", *[""] * 7))
    lines += table(("Target", "MIM at OUT (pF)", "Least load (pF)", "Predicted phase margin (deg)",
                    "Simulated phase margin (deg)", "Layout check", "DRC", "LVS", "Area (um^2)"), body)

    # Count the targets and list the misses and failed runs
    meeting = [case for case in cases if meets_every_row(case)]
    refused = [case for case in cases if case.refusal]
    missing = [case for case in cases if case.sized and not meets_every_row(case)]
    designs = [case for case in cases if case.sized]
    unclean = [case for case in designs if not clean(case)]
    lines += ["", "## Result", "",
              f"{len(meeting)} of {len(cases)} targets meet every row at the three corners. Of the others, "
              f"{count(len(refused), 'is', 'are')} refused by the sizing and {count(len(missing), 'misses', 'miss')} "
              "one row or more.", "",
              f"{len(designs) - len(unclean)} of {len(designs)} designs build a layout clean in DRC, LVS and the "
              "layout check.", "", "## Misses", ""]
    for case in missing:
        lines.append(f"- {case.name}")
        lines += [f"  - {reason(verdict)}" for verdict in case.verdicts if not verdict.met]
    if not missing:
        lines.append("No sized target misses a row.")
    lines += ["", "## Layout problems", ""]
    for case in unclean:
        lines.append(f"- {case.name}")
        lines += [f"  - {column}: {check_cell(case, column)[len('fail: '):]}" for column in LAYOUT_COLUMNS
                  if check_cell(case, column) != "pass"]
    if not unclean:
        lines.append("No design has a layout problem.")
    failed = [case for case in cases if case.failures or incomplete(case)]
    if failed:
        lines += ["", "## Runs that did not complete", ""]
        lines += [f"- {case.name}: {failure}" for case in failed for failure in case.failures + incomplete(case)]
    return "\n".join(lines) + "\n"
