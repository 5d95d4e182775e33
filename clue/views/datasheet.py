"""The OTA datasheet."""

import csv
import datetime
import json
import math
import os
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from clue import design as ota_design
from clue import montecarlo, runs, spice

SECTIONS = ("Ports", "Operating conditions", "Specification", "Figures at every corner",
            "Figures of merit and area", "Load range", "Frequency response", "Step response", "Offset")
PORTS = {
    "VDD": ("supply", "{vdd}"),
    "VSS": ("supply", "ground and substrate"),
    "INP": ("input", "non-inverting input, 1.4 V to VDD - 0.6 V. The gain rows are taken at VDD/2, and with a 3.0 V "
                      "supply the DC gain fails 55 dB near VDD - 0.6 V."),
    "INN": ("input", "inverting input"),
    "OUT": ("output", "needs a grounded load of {least} or more, which compensates the amplifier (see Load range)"),
    "IBIAS": ("input", "{ibias} sunk from an external reference connected to VDD; with IBIAS open, "
                       "no branch carries current and OUT is undefined"),
}
MERITS = {
    "fom_s": ("MHz pF/mA", "small-signal figure of merit, UGB x CL over the supply current"),
    "fom_l": ("V/us pF/mA", "large-signal figure of merit, the slower slew edge x CL over the supply current"),
}
AREA = "ota.area_um2"
UGB_ROW = "ugb"
PHASE_ROW = "phase_margin"
SLEW_ROWS = ("slew_rise", "slew_fall")
PHASE_FIGURE = "ac.pm_deg"
BENCH_LOAD_PF = 3.0
LIGHT_COLUMNS = ("load_pf", "ugb_mhz", "pm_deg")
LIGHT_WHERE = re.compile(r"^(?P<corner>\w+) cload=(?P<load>[0-9.]+)p$")
# Printed figures of a rerun must reproduce the sign-off's own within this share
RERUN_TOLERANCE = 0.01
PLOT_SIZE = (6.0, 4.0)
PLOT_DPI = 100
WRITES = {
    "ac": ("bode.txt", ("frequency", "loop_db", "loop_deg"), "wrdata bode.txt loop_db loop_deg"),
    "step": ("step.txt", ("time", "v(inp)", "v(out)"), "wrdata step.txt v(inp) v(out)"),
}
FIGURES = {"ac": ("ugb_mhz", "pm_deg"), "step": ("slew_rise_v_us", "slew_fall_v_us")}
ROWS_OF = {"ugb_mhz": "ugb", "pm_deg": "phase_margin", "slew_rise_v_us": "slew_rise",
           "slew_fall_v_us": "slew_fall"}
# Edge window of the step plot, from before the input edge to past the settling row's limit
EDGE_BEFORE = 20e-9
EDGE_AFTER = 180e-9


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    samples: int = 0
    statistic: str = ""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rc: str = ""
    crossing: bool = False


@dataclass(frozen=True)
class Config:
    rows: tuple
    corners: tuple
    ports: tuple
    goals: dict
    limits: Path

    @property
    def typical(self):
        return next(corner.name for corner in self.corners if corner.process == "tt")

    def where(self, row):
        """Where signoff puts each figure of a row: every corner, or the typical one for a sampled row."""
        if row.samples:
            return [f"{self.typical}, {row.statistic} of {row.samples} samples"]
        return [corner.name for corner in self.corners]


@dataclass(frozen=True)
class Figure:
    row: Row
    where: str
    value: float

    @property
    def limit(self):
        return limit_of(self.row, self.value)[1]

    @property
    def margin(self):
        return limit_of(self.row, self.value)[0]

    @property
    def percent(self):
        limit = self.limit
        return None if limit == 0 else 100 * self.margin / abs(limit)

    @property
    def met(self):
        return self.margin >= 0


@dataclass(frozen=True)
class PlotRun:
    bench: str
    corner: str
    source: Path
    folder: Path

    @property
    def deck(self):
        return self.folder / "run.sp"


# Reading the sign-off configuration

def _toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def _limit(path, spec, key):
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: spec {spec.get('name')!r} has {key} = {value!r}, not a number")
    return float(value)


def _corners(path, data, crossing):
    found = []
    for entry in data.get("corner", []):
        try:
            rc = entry.get("res", "")
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                rc, crossing))
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: cannot read corner {entry.get('name')!r}") from error
    return found


def read_config(config):
    """Rows, limits and corners of the locked limits file that the configuration includes, and the
    crossings that the configuration adds."""
    config = Path(config)
    data = _toml(config)
    include = data.get("include")
    if not isinstance(include, str):
        raise DatasheetError(f"{config}: no include of a limits file")
    # signoff reads the include from the project's root, which is where clue runs
    limits = Path(include)
    locked = _toml(limits)

    rows = []
    for spec in locked.get("spec", []) + data.get("spec", []):
        name = spec.get("name")
        for key in ("name", "figure", "unit", "about"):
            if not isinstance(spec.get(key), str) or not spec[key]:
                raise DatasheetError(f"{limits}: spec {name!r} has no {key}")
        low, high = _limit(limits, spec, "min"), _limit(limits, spec, "max")
        if low is None and high is None:
            raise DatasheetError(f"{limits}: spec {name!r} has neither min nor max")
        samples = spec.get("samples", 0)
        statistic = spec.get("statistic", "")
        if samples and not statistic:
            raise DatasheetError(f"{limits}: spec {name!r} has samples but no statistic")
        rows.append(Row(name, spec["figure"], spec["unit"], spec["about"], low, high,
                        bool(spec.get("stretch", False)), int(samples), statistic))
    names = [row.name for row in rows]
    again = sorted({name for name in names if names.count(name) > 1})
    if again:
        raise DatasheetError(f"{limits}: spec {again[0]!r} twice")

    corners = _corners(limits, locked, False) + _corners(config, data, True)
    if not corners:
        raise DatasheetError(f"{limits}: no corners")
    if not any(corner.process == "tt" for corner in corners):
        raise DatasheetError(f"{limits}: no tt corner")

    cells = [cell for cell in data.get("cell", []) if cell.get("name") == ota_design.CELL]
    if len(cells) != 1 or not isinstance(cells[0].get("ports"), str):
        raise DatasheetError(f"{config}: no [[cell]] {ota_design.CELL} with its ports")
    goals = {}
    for goal in data.get("goal", []) + locked.get("goal", []):
        goals[goal.get("figure")] = goal.get("value", "")
    return Config(tuple(rows), tuple(corners), tuple(cells[0]["ports"].split()), goals, limits)


# Margins and worst corners

def limit_of(row, value):
    """The least margin of a value to the row's limits, in the row's unit, with that limit."""
    found = []
    if row.low is not None:
        found.append((value - row.low, row.low))
    if row.high is not None:
        found.append((row.high - value, row.high))
    return min(found, key=lambda item: item[0])


def worst(figures):
    """The figure of least margin; of equal margins, the first."""
    if not figures:
        raise DatasheetError("no figures to take the worst of")
    least = figures[0]
    for figure in figures[1:]:
        if figure.margin < least.margin:
            least = figure
    return least


# Reading the run

def read_values(table, config):
    """Every row's figure at each of its corners, from spec/values.csv; a missing, extra or garbled one fails."""
    table = Path(table)
    try:
        found = runs.values(table)
    except runs.RunError as error:
        raise DatasheetError(str(error)) from error

    # Check the units and netlist, which the strict reader leaves alone
    rows = {row.name: row for row in config.rows}
    lines = list(csv.DictReader(table.read_text().splitlines()))
    for number, line in enumerate(lines, 2):
        row = rows.get(line["row"])
        if row is None:
            raise DatasheetError(f"{table}:{number}: row {line['row']} is not in {config.limits}")
        if line.get("unit") != row.unit:
            raise DatasheetError(f"{table}:{number}: {row.name} is in {line.get('unit')!r}, the limits "
                                 f"give {row.unit!r}")
        if line.get("netlist") != "layout":
            raise DatasheetError(f"{table}:{number}: {row.name} at {line['where']} is on the "
                                 f"{line.get('netlist')!r} netlist, not the extracted one")

    figures = {}
    expected = set()
    for row in config.rows:
        for where in config.where(row):
            expected.add((row.name, where))
            if (row.name, where) not in found:
                raise DatasheetError(f"{table}: no {row.name} at {where}")
            figures[row.name, where] = Figure(row, where, found[row.name, where])
    extra = [key for key in found if key not in expected]
    if extra:
        raise DatasheetError(f"{table}: {extra[0][0]} at {extra[0][1]}, which is not a corner of the row")
    return figures


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip()[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def check_table(path, config, figures):
    """signoff's spec/table.md must give the same worst value and status for every row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no specification table")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = table_cells(lines[0])
    try:
        columns = {name: header.index(name) for name in ("Row", "Worst", "Status")}
    except ValueError as error:
        raise DatasheetError(f"{path}:1: no Row, Worst and Status columns") from error
    found = {}
    for number, line in enumerate(lines[2:], 3):
        cells = table_cells(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, the header has {len(header)}")
        found.setdefault(cells[columns["Row"]], []).append((number, cells))
    for row in config.rows:
        if len(found.get(row.about, [])) != 1:
            raise DatasheetError(f"{path}: {len(found.get(row.about, []))} lines for {row.name}, not one")
        number, cells = found[row.about][0]
        least = worst([figures[row.name, where] for where in config.where(row)])
        try:
            printed = float(cells[columns["Worst"]])
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: cannot read the worst {row.name}") from error
        if not math.isclose(printed, least.value, rel_tol=1e-4, abs_tol=1e-12):
            raise DatasheetError(f"{path}:{number}: worst {row.name} is {printed:g}, values.csv gives "
                                 f"{least.value:g}")
        status = cells[columns["Status"]].split()[0] if cells[columns["Status"]] else ""
        if status != ("met" if least.met else "missed"):
            raise DatasheetError(f"{path}:{number}: {row.name} is {status or 'blank'} there, "
                                 f"{'met' if least.met else 'missed'} by values.csv")


def read_report(path):
    """Verdict, version and the figures that the datasheet takes from report.json."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no report; run `signoff run signoff/ota.toml` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN"):
        left = ", ".join(report.get("not_run") or []) or "nothing"
        raise DatasheetError(f"{path}: verdict {verdict}, not that of a whole run that ended PASS or OPEN "
                             f"(not run: {left})")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures")
    found = {}
    for name in (*MERITS, AREA):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: no figure {name}" if value is None else
                                 f"{path}: figure {name} is {value!r}, not a finite number")
        found[name] = float(value)
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return {"verdict": verdict, "version": report.get("version", "unknown"), "figures": found, "written": written}


def read_design(design):
    """The sizing's least load (pF) from the design file's [output] table, and the reference current (uA)."""
    try:
        found = ota_design.load(design)
    except ota_design.DesignError as error:
        raise DatasheetError(str(error)) from error

    # A design file without the key reads as 0 pF, which is no prediction at all
    if "least_load_pf" not in _toml(design).get("output", {}):
        raise DatasheetError(f"{design}: no least_load_pf in [output]")
    return found.output.least_load_pf, found.ibias_ua


def read_light(path):
    """The light-load ac run: its source line and each load's UGB and phase margin, by load."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no light-load run; run `make light-loads`")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path}:1: no line saying how the file was made")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if tuple(header or ()) != LIGHT_COLUMNS:
        raise DatasheetError(f"{path}:2: the columns must be {', '.join(LIGHT_COLUMNS)}")
    found = {}
    for number, cells in enumerate(reader, 3):
        try:
            if len(cells) != len(LIGHT_COLUMNS):
                raise ValueError
            load, ugb, phase = (float(cell) for cell in cells)
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: cannot read the line") from error
        if not all(math.isfinite(value) for value in (load, ugb, phase)) or load <= 0:
            raise DatasheetError(f"{path}:{number}: not a positive load with finite figures")
        if load in found:
            raise DatasheetError(f"{path}:{number}: load {load:g} pF again")
        found[load] = (ugb, phase)
    if not found:
        raise DatasheetError(f"{path}: no loads")
    return lines[0][2:], dict(sorted(found.items()))


def least_holding(loads, limit):
    """The least load from which every greater simulated load holds the phase margin limit."""
    holding = None
    for load in sorted(loads, reverse=True):
        if loads[load][1] < limit:
            break
        holding = load
    if holding is None:
        raise DatasheetError(f"no simulated load holds {limit:g} deg, not even {max(loads):g} pF")
    return holding


def write_light(table, out):
    """The light-load CSV from the spec/values.csv of a `signoff sim ... --at cload=...` run of the ac bench."""
    table = Path(table)
    try:
        found = runs.values(table)
    except runs.RunError as error:
        raise DatasheetError(str(error)) from error
    loads, corners = {}, set()
    for (row, where), value in found.items():
        match = LIGHT_WHERE.match(where)
        if not match:
            raise DatasheetError(f"{table}: cannot read the load of {row} at {where!r}")
        corners.add(match["corner"])
        loads.setdefault(match["load"], {})[row] = value
    if len(corners) != 1:
        raise DatasheetError(f"{table}: {len(corners)} corners, not one")

    # Name the run by the command that gives it
    order = sorted(loads, key=float)
    command = (f"signoff sim signoff/ota.toml ac --corner {corners.pop()} --at cload="
               + ",".join(f"{load}p" for load in order))
    lines = [f"# generated by `make light-loads` (`{command}`) from {table}, {datetime.date.today().isoformat()}",
             ",".join(LIGHT_COLUMNS)]
    for load in order:
        rows = loads[load]
        if "ugb" not in rows or "phase_margin" not in rows:
            raise DatasheetError(f"{table}: no ugb and phase_margin at {float(load):g} pF")
        lines.append(f"{float(load):g},{rows['ugb']!r},{rows['phase_margin']!r}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# Bench runs for the plots

def prepare(run, bench, corner, folder):
    """A copy of the sign-off run's deck and its cells, with its waveforms written out."""
    source = Path(run) / "spec" / bench / corner
    deck = source / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no deck of the sign-off run")
    folder = Path(folder) / f"{bench}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Copy the files that the deck includes from its own folder
    lines = deck.read_text().splitlines()
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            if not (source / words[1]).is_file():
                raise DatasheetError(f"{deck}: includes {words[1]}, which is missing")
            shutil.copy(source / words[1], folder / words[1])

    # Write the waveforms just before the control section ends
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise DatasheetError(f"{deck}: no .endc")
    name, columns, command = WRITES[bench]
    lines[ends[-1]:ends[-1]] = ["set wr_singlescale", "set wr_vecnames", command]
    return PlotRun(bench, corner, source, folder), "\n".join(lines) + "\n"


def read_waves(path, columns):
    """The columns of a wrdata file as lists, by name; a short, ragged or non-finite file fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no waveforms written")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != columns:
        raise DatasheetError(f"{path}:1: the columns must be {' '.join(columns)}")
    data = [[] for _ in columns]
    for number, line in enumerate(lines[1:], 2):
        cells = line.split()
        try:
            if len(cells) != len(columns):
                raise ValueError
            values = [float(cell) for cell in cells]
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: cannot read the line") from error
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number}: not a finite number")
        for column, value in zip(data, values):
            column.append(value)
    if len(data[0]) < 10:
        raise DatasheetError(f"{path}: {len(data[0])} points, too few to plot")
    if any(later <= earlier for earlier, later in zip(data[0], data[0][1:])):
        raise DatasheetError(f"{path}: {columns[0]} does not rise at every point")
    return dict(zip(columns, data))


def crossing(scale, values, level, log=False):
    """The first point at which values fall through level, interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] >= level > values[index]:
            share = (values[index - 1] - level) / (values[index - 1] - values[index])
            if log:
                return scale[index - 1] * (scale[index] / scale[index - 1]) ** share
            return scale[index - 1] + share * (scale[index] - scale[index - 1])
    return None


def bode_figures(waves, path):
    """UGB (MHz) and phase margin (deg) of the written loop gain."""
    frequency, gain, phase = waves["frequency"], waves["loop_db"], waves["loop_deg"]
    ugb = crossing(frequency, gain, 0.0, log=True)
    if ugb is None:
        raise DatasheetError(f"{path}: the loop gain never falls through 0 dB")
    index = next(number for number, value in enumerate(frequency) if value >= ugb)
    share = math.log(ugb / frequency[index - 1]) / math.log(frequency[index] / frequency[index - 1])
    return ugb / 1e6, 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])


def check_bode(waves, figures, path):
    """The waves must hold the loop gain whose UGB and phase margin the sign-off run gave."""
    ugb, margin = bode_figures(waves, path)
    if abs(ugb - figures[0]) > RERUN_TOLERANCE * figures[0] or abs(margin - figures[1]) > 1.0:
        raise DatasheetError(f"{path}: UGB {ugb:.3f} MHz and phase margin {margin:.2f} deg, the sign-off run "
                             f"gave {figures[0]:g} MHz and {figures[1]:g} deg")


def edges(waves, path):
    """The instants at which the input crosses the middle of its large step, rising and falling."""
    time, source = waves["time"], waves["v(inp)"]
    middle = (min(source) + max(source)) / 2
    rising = crossing(time, [-value for value in source], -middle)
    falling = crossing(time, source, middle)
    if rising is None or falling is None:
        raise DatasheetError(f"{path}: no rising and falling input edge")
    return rising, falling


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)
    return path


def plot_bode(waves, corner, figures, path):
    plt = _pyplot()
    ugb, margin = figures
    figure, (gain, phase) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    gain.semilogx(waves["frequency"], waves["loop_db"], linewidth=1)
    phase.semilogx(waves["frequency"], waves["loop_deg"], linewidth=1)
    for axis in (gain, phase):
        axis.axvline(ugb * 1e6, color="grey", linewidth=0.6, linestyle="--")
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    gain.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.set_title(f"Loop gain at {corner}: UGB {ugb:.1f} MHz, phase margin {margin:.1f} deg", fontsize=9)
    return _save(plt, figure, path)


def plot_step(waves, corner, figures, path):
    plt = _pyplot()
    rise, fall = figures
    times = edges(waves, path)
    figure, axes = plt.subplots(1, 2, figsize=PLOT_SIZE, sharey=True)
    for axis, edge, name in zip(axes, times, ("rising", "falling")):
        keep = [index for index, time in enumerate(waves["time"]) if edge - EDGE_BEFORE <= time <= edge + EDGE_AFTER]
        if len(keep) < 10:
            raise DatasheetError(f"{path}: {len(keep)} points about the {name} edge, too few to plot")
        time = [(waves["time"][index] - edge) * 1e9 for index in keep]
        axis.plot(time, [waves["v(inp)"][index] for index in keep], linewidth=0.8, label="INP")
        axis.plot(time, [waves["v(out)"][index] for index in keep], linewidth=1.2, label="OUT")
        axis.set_xlabel(f"time from the {name} input edge (ns)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("voltage (V)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Follower step at {corner}: slew {rise:.1f} V/us rising, {fall:.1f} V/us falling",
                    fontsize=9)
    return _save(plt, figure, path)


def plot_histogram(values, figures, path):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    span = 1.1 * max(montecarlo.WINDOW_MV, *(abs(value) for value in values))
    axis.hist(values, bins=[span * (index / 20 - 1) for index in range(41)], color="tab:blue", alpha=0.8)
    axis.set_xlim(-span, span)
    axis.yaxis.get_major_locator().set_params(integer=True)
    for edge in (-montecarlo.WINDOW_MV, montecarlo.WINDOW_MV):
        axis.axvline(edge, color="grey", linewidth=0.8, linestyle="--")
    axis.axvline(figures["mean"], color="black", linewidth=0.8)
    axis.set_xlabel("input offset (mV)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=8)
    axis.set_title(f"{len(values)} mismatch samples at tt: sigma {figures['sigma']:.2f} mV, "
                   f"mean {figures['mean']:+.2f} mV", fontsize=9)
    return _save(plt, figure, path)


def simulate(prepared, jobs):
    """Run each deck with clue's ngspice runner, one run per core, and return what each printed."""
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(prepared)))) as pool:
        printed = list(pool.map(lambda item: spice.run(item[1], item[0].folder), prepared))
    return printed


def check_rerun(plot, printed, figures):
    """A rerun's printed figures must reproduce the sign-off run's values at the same corner."""
    for name in FIGURES[plot.bench]:
        if name not in printed:
            raise DatasheetError(f"{plot.deck}: no {name} printed")
        theirs = figures[ROWS_OF[name], plot.corner].value
        if abs(printed[name] - theirs) > RERUN_TOLERANCE * abs(theirs):
            raise DatasheetError(f"{plot.deck}: {name} = {printed[name]:g}, the sign-off run gave {theirs:g}")


# The page

def number(value, digits=4):
    """A value to about four significant digits, never in exponent form."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def signed(value, digits=3):
    return "0" if value == 0 else ("+" if value > 0 else "-") + number(abs(value), digits)


def percent(figure):
    return "-" if figure.percent is None else f"{figure.percent:+.1f} %"


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f">= {row.low:g}")
    if row.high is not None:
        parts.append(f"<= {row.high:g}")
    return " and ".join(parts) + f" {row.unit}"


def corner_cell(figure):
    text = f"{number(figure.value)} ({signed(figure.margin)}, {percent(figure)})"
    return text if figure.met else f"**{text}**"


def run_list(plots, kind):
    """The decks behind a pair of plots, and the sign-off decks that they copy."""
    decks, sources = [], []
    for key in (f"{kind}_tt", f"{kind}_worst"):
        if str(plots[key].deck) not in decks:
            decks.append(str(plots[key].deck))
            sources.append(str(plots[key].source / "run.sp"))
    if len(decks) == 1:
        return f"Run: {decks[0]}, a copy of {sources[0]} that also writes its waveforms."
    return (f"Runs: {' and '.join(decks)}, copies of {' and '.join(sources)} that also write their "
            "waveforms.")


def pair(typical, worst_corner, what):
    if worst_corner == typical:
        return f"{typical}, which is also {what}"
    return f"{typical} and at {worst_corner}, {what}"


def render(sheet):
    config, report = sheet["config"], sheet["report"]
    corners = config.corners
    vdds = [corner.vdd for corner in corners]
    temps = [corner.temp for corner in corners]
    ibias = f"{sheet['ibias_ua']:g} uA"
    # report.json holds no time of its own, so the file's stands in
    stamp = report["written"].strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# OTA datasheet",
        "",
        "The OTA (cell `ota`) is a 3.3 V NMOS-input folded-cascode amplifier on SKY130, with a single-ended output "
        f"compensated by its load and its own bias network fed by a {ibias} reference. You will find the circuit "
        "and its sizing in [Folded-cascode OTA](ota.md). Every figure on this page is on the netlist that signoff "
        "extracts from the layout with resistance and capacitance.",
        "",
        f"This page is generated by `{sheet['command']}` (`make datasheet`) from the sign-off run in "
        f"{sheet['run']}, and its plots are written to {sheet['plots']} by the same command. Do not edit it by hand. "
        f"Run: `signoff run signoff/ota.toml`, signoff {report['version']}, which ended SIGNOFF {report['verdict']}, "
        f"with its report.json written at {stamp}.",
        "",
        "## Ports",
        "",
        "| Port | Direction | Description |",
        "|---|---|---|",
    ]
    for port in config.ports:
        direction, text = PORTS[port]
        text = text.format(vdd=f"{min(vdds):g} V to {max(vdds):g} V", ibias=ibias,
                           least=f"{max(sheet['least_load'], sheet['holding']):g} pF")
        lines.append(f"| {port} | {direction} | {text} |")

    lines += [
        "",
        "## Operating conditions",
        "",
        f"The OTA works from a {min(vdds):g} V to {max(vdds):g} V supply at {min(temps):g} C to {max(temps):g} C. "
        "Every row of the specification is held at the corners below, with 3 pF on OUT. The crossings are the "
        "corners of the supply and temperature ranges that the specification's own corners leave out.",
        "",
        "| Corner | Process | VDD | Temperature | Resistors and capacitors | Source |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        rc = corner.rc or "nominal"
        source = "crossing" if corner.crossing else "specification"
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} V | {corner.temp:g} C | {rc} | {source} |")

    figures = sheet["figures"]
    lines += [
        "",
        "## Specification",
        "",
        "The margin is the distance of a figure from its limit, positive when the row is met, in the row's unit "
        "and as a percentage of the limit. The worst corner of a row is the one with the least margin. "
        "Stretch rows gate nothing.",
        "",
        "| Row | Condition | Limit | Worst | Corner | Margin | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in config.rows:
        least = sheet["worst"][row.name]
        status = ("met" if least.met else "**missed**") + (" (stretch)" if row.stretch else "")
        lines.append(f"| {row.name} | {row.about.replace('|', chr(92) + '|')} | {limit_text(row)} | "
                     f"{number(least.value)} | {least.where} | {signed(least.margin)} {row.unit}, {percent(least)} | "
                     f"{status} |")

    lines += [
        "",
        "## Figures at every corner",
        "",
        "Each cell holds the figure with its margin in the row's unit and as a percentage of the limit. "
        "A row that misses at a corner is set in bold.",
        "",
        "| Row | Limit | " + " | ".join(corner.name for corner in corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for row in config.rows:
        label = row.name + (" (stretch)" if row.stretch else "")
        if row.samples:
            label += f", {row.statistic} of {row.samples} samples"
        cells = []
        for corner in corners:
            keys = [where for where in config.where(row) if where.split(",")[0] == corner.name]
            cells.append(corner_cell(figures[row.name, keys[0]]) if keys else "")
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + " |")

    merits = report["figures"]
    lines += [
        "",
        "## Figures of merit and area",
        "",
        "signoff takes each figure of merit from the figures of its rows at their own worst corners, so these are "
        "figures that the block guarantees, not ones that any single corner reaches. CL is the benches' 3 pF.",
        "",
        "| Figure | Value | Meaning | signoff computes |",
        "|---|---|---|---|",
    ]
    for name, (unit, meaning) in MERITS.items():
        lines.append(f"| {name} | {number(merits[name])} {unit} | {meaning} | `{config.goals.get(name, '')}` |")
    lines.append(f"| {AREA} | {merits[AREA]:,.0f} um^2 | area of the layout's cell | from LVS |")

    light_source, loads = sheet["light"]
    holding = sheet["holding"]
    limit = sheet["phase_limit"]
    lines += [
        "",
        "## Load range",
        "",
        f"Only the load on OUT compensates the OTA, so the phase margin falls as the load shrinks. A larger load "
        f"holds the margin and lowers the UGB. The sizing predicts that every corner holds {limit:g} deg with "
        f"{sheet['least_load']:g} pF or more on OUT (least_load_pf in the [output] table of {sheet['design']}). "
        f"On the extracted netlist at {config.typical}, the least simulated load that holds {limit:g} deg is "
        f"{holding:g} pF, and every heavier load simulated holds it too. The rows of the specification are "
        "taken with 3 pF alone.",
        "",
        "| Load on OUT | UGB | Phase margin |",
        "|---|---|---|",
    ]
    for load, (ugb, phase) in loads.items():
        text = f"{phase:.1f} deg"
        lines.append(f"| {load:g} pF | {ugb:.1f} MHz | {text if phase >= limit else f'**{text}**'} |")
    lines += [
        "",
        f"Source: {light_source}.",
        "",
        "If your circuit drives less than the least load, you must add a grounded capacitor at OUT, or size the "
        "OTA for your own load with `clue size`, which then draws a MIM at OUT where the load alone cannot hold "
        "the margin.",
    ]

    plots = sheet["plots_made"]
    lines += [
        "",
        "## Frequency response",
        "",
        f"The loop gain of the unity-gain follower with 3 pF on OUT, broken at INN by the ac bench's probe, at "
        f"{pair(config.typical, plots['bode_worst'].corner, 'the corner of least UGB')}. The dashed line marks "
        "the UGB.",
        "",
        f"![Loop gain at {config.typical}]({sheet['image']['bode_tt']})",
        "",
        f"![Loop gain at {plots['bode_worst'].corner}]({sheet['image']['bode_worst']})",
        "",
        run_list(plots, "bode"),
        "",
        "## Step response",
        "",
        f"The follower's output for the step bench's 1.4 V to 2.4 V input step and back, with 1 ns edges and "
        f"3 pF on OUT, at {pair(config.typical, plots['step_worst'].corner, 'the worst corner of ' + sheet['slower'])}"
        ", the slower edge.",
        "",
        f"![Step at {config.typical}]({sheet['image']['step_tt']})",
        "",
        f"![Step at {plots['step_worst'].corner}]({sheet['image']['step_worst']})",
        "",
        run_list(plots, "step"),
    ]

    source, samples = sheet["samples"]
    summary = sheet["offset"]
    offset_row = next(row for row in config.rows if row.samples)
    signed_off = sheet["worst"][offset_row.name]
    lines += [
        "",
        "## Offset",
        "",
        f"The offset row is the {offset_row.statistic} of the follower's offset over {offset_row.samples} "
        f"mismatch samples with fixed seeds at {config.typical}, {number(signed_off.value)} {offset_row.unit} in "
        f"this run against a limit of {limit_text(offset_row)}. The histogram holds {len(samples)} samples of "
        "the same bench on the extracted netlist, with the dashed lines at "
        f"+-{montecarlo.WINDOW_MV:g} mV and the solid line at the mean.",
        "",
        f"| Figure | {len(samples)} samples |",
        "|---|---|",
        f"| sigma | {summary['sigma']:.3f} mV |",
        f"| mean | {summary['mean']:+.3f} mV |",
        f"| worst sample | {summary['worst']:+.3f} mV |",
        f"| within {montecarlo.WINDOW_MV:g} mV | {100 * summary['within']:.1f} % |",
        "",
        f"![Offset of {len(samples)} samples]({sheet['image']['offset_histogram']})",
        "",
        f"Source: {source}.",
        "",
    ]
    return "\n".join(lines)


def check_page(path):
    """Every section and every figure of a written page must be there and readable."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no page")
    text = path.read_text()
    headings = re.findall(r"^## (.+)$", text, re.MULTILINE)
    for section in SECTIONS:
        if section not in headings:
            raise DatasheetError(f"{path}: no section '{section}'")
    images = re.findall(r"!\[[^\]]*\]\(([^)]+)\)", text)
    if len(images) != 5:
        raise DatasheetError(f"{path}: {len(images)} figures, not 5")
    import matplotlib.image

    for image in images:
        where = path.parent / image
        try:
            pixels = matplotlib.image.imread(where)
        except (OSError, ValueError, SyntaxError) as error:
            raise DatasheetError(f"{path}: cannot read the figure {image}: {error}") from error
        if pixels.ndim < 2 or pixels.shape[0] < 100 or pixels.shape[1] < 100:
            raise DatasheetError(f"{path}: the figure {image} is {pixels.shape[1]} x {pixels.shape[0]} px")
    return headings, images


def gather(run, design, config_path, samples, light):
    """Everything on the page but the plots, read and checked."""
    run = Path(run)
    config = read_config(config_path)
    for port in config.ports:
        if port not in PORTS:
            raise DatasheetError(f"{config_path}: port {port} has no description")
    if config.ports != ota_design.PORTS:
        raise DatasheetError(f"{config_path}: ports {' '.join(config.ports)}, the design has "
                             f"{' '.join(ota_design.PORTS)}")
    figures = read_values(run / "spec" / "values.csv", config)
    check_table(run / "spec" / "table.md", config, figures)
    report = read_report(run / "report.json")
    least = {row.name: worst([figures[row.name, where] for where in config.where(row)]) for row in config.rows}
    for name in (UGB_ROW, *SLEW_ROWS):
        if name not in least:
            raise DatasheetError(f"{config.limits}: no {name} row")
    if not any(row.samples for row in config.rows):
        raise DatasheetError(f"{config.limits}: no sampled offset row")
    phase_rows = [row for row in config.rows if row.figure == PHASE_FIGURE and row.low is not None]
    if len(phase_rows) != 1:
        raise DatasheetError(f"{config.limits}: no single row with a least {PHASE_FIGURE}")
    limit = phase_rows[0].low

    # Tie the light-load run to this one by the benches' own load
    light_path, light = light, read_light(light)
    if BENCH_LOAD_PF not in light[1]:
        raise DatasheetError(f"{light_path}: no {BENCH_LOAD_PF:g} pF load, the benches' own")
    ours, theirs = light[1][BENCH_LOAD_PF][0], figures[UGB_ROW, config.typical].value
    if abs(ours - theirs) > RERUN_TOLERANCE * theirs:
        raise DatasheetError(f"{light_path}: UGB {ours:g} MHz at {BENCH_LOAD_PF:g} pF, the sign-off run gave "
                             f"{theirs:g} MHz at {config.typical}; run `make light-loads` again")

    source, values = montecarlo.read_sample_file(samples)
    slower = min(SLEW_ROWS, key=lambda name: least[name].value)
    least_load, ibias = read_design(design)
    return {
        "config": config, "figures": figures, "worst": least, "report": report,
        "least_load": least_load, "ibias_ua": ibias, "design": str(design),
        "light": light, "holding": least_holding(light[1], limit), "phase_limit": limit,
        "samples": (source, values), "offset": montecarlo.summary(values), "slower": slower, "run": str(run),
    }


def plot_runs(sheet, run, runs_folder, jobs, report=print):
    """Run the ac and step decks at tt and at the worst corner of each plot; return each plot's run and waves."""
    config = sheet["config"]
    wanted = {
        "bode_tt": ("ac", config.typical), "bode_worst": ("ac", sheet["worst"][UGB_ROW].where),
        "step_tt": ("step", config.typical), "step_worst": ("step", sheet["worst"][sheet["slower"]].where),
    }
    prepared = {key: prepare(run, *key, runs_folder) for key in sorted(set(wanted.values()))}
    report(f"clue datasheet: {len(prepared)} ngspice runs in {runs_folder}")
    printed = simulate(list(prepared.values()), jobs)

    # Read each run's waves once it has reproduced the sign-off figures
    waves = {}
    for (key, (plot, _)), found in zip(prepared.items(), printed):
        check_rerun(plot, found, sheet["figures"])
        name, columns, _ = WRITES[plot.bench]
        waves[key] = (plot, read_waves(plot.folder / name, columns))
    return {name: waves[key] for name, key in wanted.items()}


def draw(sheet, waves, plots, out):
    """Every plot of the page, named relative to it."""
    plots, made = Path(plots), {}
    for name, (plot, data) in waves.items():
        path = plots / f"{name}.png"
        if plot.bench == "ac":
            figures = [sheet["figures"][row, plot.corner].value for row in (UGB_ROW, PHASE_ROW)]
            check_bode(data, figures, plot.folder / WRITES["ac"][0])
            plot_bode(data, plot.corner, figures, path)
        else:
            figures = [sheet["figures"][row, plot.corner].value for row in SLEW_ROWS]
            plot_step(data, plot.corner, figures, path)
        made[name] = plot
    plot_histogram(sheet["samples"][1], sheet["offset"], plots / "offset_histogram.png")
    names = [*waves, "offset_histogram"]
    sheet["image"] = {name: os.path.relpath(plots / f"{name}.png", Path(out).parent) for name in names}
    sheet["plots_made"] = made
    sheet["plots"] = str(plots)
    return names


def write(run, design, config_path, out, plots, samples, light, runs_folder, jobs, command="clue datasheet",
          report=print):
    sheet = gather(run, design, config_path, samples, light)
    report(f"clue datasheet: read {run}, SIGNOFF {sheet['report']['verdict']}")
    waves = plot_runs(sheet, run, runs_folder, jobs, report)
    names = draw(sheet, waves, plots, out)

    # Write the page and read back every section and figure
    sheet["command"] = command
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(sheet))
    check_page(out)
    report(f"clue datasheet: wrote {out} and {len(names)} plots in {plots}")
    return 0
