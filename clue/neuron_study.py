"""The neuron study."""

import csv
import datetime
import math
import os
import shutil
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from clue import neuron_design, spice
from clue.design import DesignError, mim_capacitance
from clue.sizing.offset import sample_sigma
from clue.sizing.targets import SizingError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lif.sp"
DESIGN = ROOT / "design" / "neuron.toml"
TARGETS = ROOT / "design" / "neuron_targets.toml"
NETLIST = ROOT / "build" / "neuron" / "neuron.spice"
KIT = "sky130A/libs.tech/combined"
OTA_CELL = "ota_neuron"

# Input currents, nA, at least three a decade
CURRENTS_NA = (0.3, 0.5, 1, 2, 3, 5, 10, 20, 30, 50, 100, 200, 300, 500, 1000, 2000)
SHORT_CURRENTS_NA = (1, 100, 1000)
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.0, 3.3, 3.6)
PROCESSES = ("tt", "ss", "ff")
TYPICAL = "tt_3v3_27c"

# Resistors and capacitors of each process, as the specification's corners pair them
RESCAP = {"tt": "nom", "ss": "high", "ff": "low"}

# The rate is taken over three periods from the second spike, so the fifth must fall within the run
FIRST_SPIKE = 2
LAST_SPIKE = 5
LENGTH_MARGIN = 1.3

# Steps of the transient: 1 ns through the resets, and at slow rates a ten-thousandth of the period
STEPS_NS = (1, 2, 5, 10, 20, 50, 100)
STEPS_PER_PERIOD = 1e4

# Mismatch samples at tt, 27 C and 3.3 V, with the seeds 1 to SAMPLES
SAMPLES = 30
MISMATCH_CURRENTS_NA = (1, 100)
ENERGY_CURRENTS_NA = (100, 1000)

# Share of the hand line within which the rate is held
WITHIN = 0.10

# Bench text that the study replaces
SUPPLY_TEXT = ".param vdd=3.3 "
INPUT_TEXT = "iin 0 MEM dc 100n"


class StudyError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    temperature: float
    vdd: float

    @property
    def name(self):
        supply = f"{self.vdd:.1f}".replace(".", "v")
        temperature = f"m{-self.temperature:g}c" if self.temperature < 0 else f"{self.temperature:g}c"
        return f"{self.process}_{supply}_{temperature}"


GRID = tuple(Condition(process, temperature, vdd) for process in PROCESSES
             for temperature in TEMPERATURES for vdd in SUPPLIES)


@dataclass(frozen=True)
class Hand:
    capacitance: float
    step: float
    reset: float
    leak: float
    level: float

    def period(self, current, capacitance=None):
        return (capacitance or self.capacitance) * self.step / current + self.reset

    def rate(self, current, capacitance=None):
        """I / (C dV + I t_reset), in Hz."""
        return 1 / self.period(current, capacitance)


@dataclass(frozen=True)
class Plan:
    step: float
    stop: float

    @property
    def points(self):
        return self.stop / self.step


@dataclass(frozen=True)
class Job:
    kind: str
    condition: Condition
    current: float
    folder: Path
    deck: str
    cost: float
    sample: int = 0


@dataclass(frozen=True)
class Point:
    condition: Condition
    current: float
    rate: float
    supply: float
    hand: float
    corner_hand: float
    plan: Plan

    @property
    def deviation(self):
        return self.rate / self.hand - 1

    @property
    def corner_deviation(self):
        return self.rate / self.corner_hand - 1

    @property
    def energy(self):
        """Average supply power over the rate, in J."""
        return self.condition.vdd * self.supply / self.rate


def condition_named(name):
    for condition in GRID:
        if condition.name == name:
            return condition
    raise StudyError(f"unknown condition {name}; names look like ss_3v0_m40c")


def counted(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def label(current_na):
    return f"{current_na:g}n"


# Hand line

def hand_line(design=DESIGN, targets=TARGETS):
    """The drawn membrane capacitor, the threshold step, the timer's reset time and the leak at threshold."""
    try:
        neuron = neuron_design.load(design)
    except (DesignError, OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{design}: {error}") from error
    capacitance = neuron.membrane.units * mim_capacitance(neuron.membrane.w, neuron.membrane.l)
    step = neuron.ports["v_reset"] - neuron.ports["v_threshold"]
    if step <= 0:
        raise StudyError(f"{design}: v_reset {neuron.ports['v_reset']:g} V is not over "
                         f"v_threshold {neuron.ports['v_threshold']:g} V")
    try:
        reset = tomllib.loads(Path(targets).read_text())["neuron"]["reset_ns"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{targets}: {error}") from error
    except KeyError as error:
        raise StudyError(f"{targets}: no [neuron] reset_ns") from error
    if isinstance(reset, bool) or not isinstance(reset, (int, float)) or not math.isfinite(reset) or reset < 0:
        raise StudyError(f"{targets}: reset_ns must be a number of 0 or more, not {reset!r}")
    return Hand(capacitance, step, reset * 1e-9, neuron.ports["ileak_na"] * 1e-9, neuron.ports["v_reset"])


def plan(hand, current, finer=1):
    """The step and length of a run: the fifth spike at the least current that the leak leaves."""
    period = hand.period(current)
    least = hand.period(current - hand.leak) if current > 2 * hand.leak else hand.period(current / 2)
    wanted = period / STEPS_PER_PERIOD
    step = max([value for value in STEPS_NS if value * 1e-9 <= wanted] or [STEPS_NS[0]]) * 1e-9
    return Plan(step / finer, LAST_SPIKE * least * LENGTH_MARGIN)


# Decks

def kit_head(condition, mismatch=False, seed=1, pdk_root=None):
    """The kit's models at a condition, written out as signoff writes them, with the mismatch switch."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    level = RESCAP[condition.process]
    rescap = "res_typical__cap_typical" if level == "nom" else f"res_{level}__cap_{level}"
    files = [
        f"continuous/parameters_fet_{condition.process}.spice",
        f"continuous/parameters_res_{level}.spice",
        f"continuous/parameters_cap_{level}.spice",
        *(f"continuous/models_{name}.spice"
          for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{condition.process}.spice",
        f"corners/{condition.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [name for name in files if not (root / name).is_file()]
    if missing:
        raise StudyError(f"{root / missing[0]}: the kit's model file is missing")
    return [
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {root / name}" for name in files),
        f".option seed={seed}",
        f".temp {condition.temperature:g}",
    ]


def kit_init(pdk_root=None):
    """The kit's ngspice start-up file, which selects the HSPICE compatibility mode its models are written for."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise StudyError(f"{path}: the kit's ngspice start-up file is missing")
    text = path.read_text()
    if "ngbehavior=hsa" not in text:
        raise StudyError(f"{path}: no 'set ngbehavior=hsa'")
    return text


def once(text, old, where):
    count = text.count(old)
    if count != 1:
        raise StudyError(f"{where}: '{old.strip()}' {count} times, not once")


def bench_circuit(bench=BENCH):
    """The title and the circuit of the lif bench, up to its control block."""
    bench = Path(bench)
    if not bench.is_file():
        raise StudyError(f"{bench}: no bench")
    text = bench.read_text()
    once(f"\n{text}", "\n.control\n", bench)
    for old in (SUPPLY_TEXT, f"\n{INPUT_TEXT}\n", "\n.ic ", "method=gear"):
        once(text, old, bench)
    title, body = text.split("\n", 1)
    return title, body[:body.index(".control\n")]


def rate_deck(title, circuit, head, cells, condition, current, run_plan, level, osdi=()):
    body = circuit.replace(SUPPLY_TEXT, f".param vdd={condition.vdd:g} ")
    body = body.replace(f"\n{INPUT_TEXT}\n", f"\niin 0 MEM dc {label(current)}\n")

    # Start MEM and OUT at the reset level too. Above its input range the OTA's Verilog-A model has an
    # operating point with its output off and OUT near VDD, which ngspice finds from 200 nA up.
    body = body.replace("\n.ic ", f"\n.ic v(mem)={level:g} v(xdut.out)={level:g} ")
    level = condition.vdd / 2
    first, last = f"t{FIRST_SPIKE}", f"t{LAST_SPIKE}"
    return "\n".join([
        title,
        *head,
        *(f'.include "{path}"' for path in cells),
        body.rstrip("\n"),
        ".control",
        *(f"pre_osdi {Path(path).resolve()}" for path in osdi),
        "set num_threads=1",
        f"tran {run_plan.step:.4g} {run_plan.stop:.6g} 0 {run_plan.step:.4g}",
        f"meas tran {first} when v(spike)={level:g} rise={FIRST_SPIKE}",
        f"meas tran {last} when v(spike)={level:g} rise={LAST_SPIKE}",
        f"let rate_khz = {LAST_SPIKE - FIRST_SPIKE}/({last} - {first})/1e3",
        'echo "rate_khz = $&rate_khz"',
        f"meas tran supply avg i(vdd) from={first} to={last}",
        "let supply_ua = -supply*1e6",
        'echo "supply_ua = $&supply_ua"',
        ".endc",
        ".end",
        "",
    ])


def membrane_deck(head, membrane):
    """The drawn membrane capacitor alone, its capacitance from the current at 1 MHz."""
    units = [f"xcm{unit} top 0 sky130_fd_pr__cap_mim_m3_1 w={membrane.w:g} l={membrane.l:g}"
             for unit in range(1, membrane.units + 1)]
    return "\n".join([
        "* Membrane capacitor at one condition",
        *head,
        *units,
        "vtop top 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let membrane_pf = -imag(i(vtop))/(2*pi*1e6)*1e12",
        'echo "membrane_pf = $&membrane_pf"',
        ".endc",
        ".end",
        "",
    ])


def without_cell(netlist, cell, where):
    """The netlist with one subcircuit taken out; it must be there exactly once."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise StudyError(f"{where}: subcircuit {cell} {len(starts)} times, not once")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise StudyError(f"{where}: subcircuit {cell} has no .ends")
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n"


def cells(netlist, out, ota_model=None, osdi=()):
    """The netlists that each deck includes, with the OTA replaced by a model where asked."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no neuron netlist; run `make netlist`")
    for path in osdi:
        if not Path(path).is_file():
            raise StudyError(f"{path}: no compiled model")
    if osdi and ota_model is None:
        raise StudyError("--osdi needs --ota-model")
    copy = Path(out) / "neuron.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    if ota_model is None:
        shutil.copyfile(netlist, copy)
        return [copy.resolve()]
    model = Path(ota_model)
    if not model.is_file():
        raise StudyError(f"{model}: no OTA model")

    # The model must bring its own cell, which takes the place of the netlist's
    without_cell(model.read_text(), OTA_CELL, model)
    copy.write_text(without_cell(netlist.read_text(), OTA_CELL, netlist))
    return [copy.resolve(), model.resolve()]


# Runs

def run_figures(job):
    """Run a deck and return the figures of its kind; a missing or non-positive one fails."""
    printed = spice.run(job.deck, job.folder)
    names = {"membrane": ("membrane_pf",), "rate": ("rate_khz", "supply_ua")}[job.kind]
    found = {}
    for name in names:
        if name not in printed:
            raise StudyError(f"{job.folder / 'run.log'}: no {name} printed")
        if printed[name] <= 0:
            raise StudyError(f"{job.folder / 'run.log'}: {name} = {printed[name]:g}, not positive")
        found[name] = printed[name]
    return found


def describe(job):
    if job.kind == "membrane":
        return f"{job.condition.name} membrane"
    if job.sample:
        return f"{job.condition.name} {job.current:g} nA sample {job.sample}"
    return f"{job.condition.name} {job.current:g} nA"


def simulate(jobs, workers, report=print):
    """Run every job, the longest first; return the figures by job and the failures."""
    found, failures = {}, []
    lock = threading.Lock()
    ordered = sorted(jobs, key=lambda job: -job.cost)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(ordered)))) as pool:
        futures = {pool.submit(run_figures, job): job for job in ordered}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            error = future.exception()
            with lock:
                if error is None:
                    found[job] = future.result()
                    figures = ", ".join(f"{name} {value:.5g}" for name, value in found[job].items())
                    report(f"  {describe(job)}: {figures} ({count} of {len(ordered)})")
                else:
                    failures.append(f"{describe(job)}: {error}")
                    report(f"  {describe(job)}: FAILED, {error} ({count} of {len(ordered)})")
    return found, failures


# Judging

def held_range(points, within=WITHIN, key="deviation"):
    """The longest run of currents at which every point lies within the share of its hand line.

    Return the least and greatest current of that run, or None when no current holds. Of runs of
    equal length, the one at the lower currents is taken.
    """
    by_current = {}
    for point in points:
        value = getattr(point, key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{point.condition.name} at {point.current:g} nA: deviation {value!r} is not a number")
        by_current.setdefault(point.current, {})[point.condition] = value
    if not by_current:
        raise StudyError("no points to judge")
    conditions = set().union(*by_current.values())
    for current, values in sorted(by_current.items()):
        missing = sorted(condition.name for condition in conditions - set(values))
        if missing:
            raise StudyError(f"no point at {current:g} nA for {', '.join(missing)}")

    best, run = None, []
    for current in sorted(by_current):
        if all(abs(value) <= within for value in by_current[current].values()):
            run.append(current)
            if best is None or len(run) > len(best):
                best = list(run)
        else:
            run = []
    return (best[0], best[-1]) if best else None


def extremes(points, key="deviation"):
    """The points of least and greatest deviation at each current, by current; of equal values, the first."""
    found = {}
    for point in points:
        if point.current not in found:
            found[point.current] = (point, point)
            continue
        least, greatest = found[point.current]
        if getattr(point, key) < getattr(least, key):
            least = point
        if getattr(point, key) > getattr(greatest, key):
            greatest = point
        found[point.current] = (least, greatest)
    return dict(sorted(found.items()))


def farthest(points, key="deviation"):
    """The point farthest from its hand line; of equal distances, the first."""
    if not points:
        raise StudyError("no points")
    found = points[0]
    for point in points[1:]:
        if abs(getattr(point, key)) > abs(getattr(found, key)):
            found = point
    return found


def spread(rates):
    """The mean, sigma and sigma over mean of the mismatch samples."""
    if any(not math.isfinite(rate) or rate <= 0 for rate in rates):
        raise StudyError("a mismatch sample has no positive rate")
    try:
        sigma = sample_sigma(rates)
    except SizingError as error:
        raise StudyError(str(error)) from error
    mean = sum(rates) / len(rates)
    return mean, sigma, sigma / mean


# Writing

def write_rates(points, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "process", "temperature_c", "vdd_v", "current_na", "rate_khz", "hand_khz",
                         "deviation_pct", "corner_hand_khz", "corner_deviation_pct", "supply_ua", "energy_pj",
                         "step_ns", "stop_us"])
        for point in sorted(points, key=lambda point: (GRID.index(point.condition), point.current)):
            writer.writerow([point.condition.name, point.condition.process, f"{point.condition.temperature:g}",
                             f"{point.condition.vdd:g}", f"{point.current:g}", f"{point.rate / 1e3:.6g}",
                             f"{point.hand / 1e3:.6g}", f"{100 * point.deviation:.3f}",
                             f"{point.corner_hand / 1e3:.6g}", f"{100 * point.corner_deviation:.3f}",
                             f"{point.supply * 1e6:.5g}", f"{point.energy * 1e12:.5g}",
                             f"{point.plan.step * 1e9:g}", f"{point.plan.stop * 1e6:.6g}"])
    return path


def write_samples(samples, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["current_na", "sample", "seed", "rate_khz", "supply_ua"])
        for (current, sample), figures in sorted(samples.items()):
            writer.writerow([f"{current:g}", sample, sample, f"{figures['rate_khz']:.6g}",
                             f"{figures['supply_ua']:.5g}"])
    return path


def plot(points, hand, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
    styles = {3.0: "--", 3.3: "-", 3.6: ":"}
    figure, (rates, deviations) = plt.subplots(2, 1, figsize=(7.0, 7.5), sharex=True,
                                               gridspec_kw={"height_ratios": [3, 2]})
    currents = sorted({point.current for point in points})
    line = [current * 1e-9 for current in currents]

    # Widen the axis around a single current
    if len(line) == 1:
        rates.set_xlim(line[0] / 2, line[0] * 2)

    # Draw the hand line, then each condition
    rates.loglog(line, [hand.rate(current) / 1e3 for current in line], color="black", linewidth=2.5, alpha=0.35,
                 label="hand line, I / (C dV + I t_reset)")
    conditions = sorted({point.condition for point in points}, key=GRID.index)
    for condition in conditions:
        mine = sorted((point for point in points if point.condition == condition), key=lambda point: point.current)
        x = [point.current * 1e-9 for point in mine]
        typical = condition.process == "tt"
        style = dict(color=colours.get(condition.temperature, "tab:grey"), linestyle=styles.get(condition.vdd, "-"),
                     linewidth=1.2 if typical else 0.7, alpha=1.0 if typical else 0.5,
                     marker="o" if typical else ("v" if condition.process == "ss" else "^"), markersize=3)
        name = f"{condition.temperature:g} C, {condition.vdd:g} V" if typical else None
        rates.loglog(x, [point.rate / 1e3 for point in mine], label=name, **style)
        deviations.semilogx(x, [100 * point.deviation for point in mine], **style)

    for limit in (-100 * WITHIN, 100 * WITHIN):
        deviations.axhline(limit, color="black", linewidth=0.8, linestyle="-.")
    rates.set_ylabel("spike rate (kHz)")
    # Name ss and ff once each rather than at every pair
    for process, marker in (("ss", "v"), ("ff", "^")):
        if any(condition.process == process for condition in conditions):
            rates.plot([], [], color="tab:grey", linewidth=0.7, alpha=0.5, marker=marker, markersize=3,
                       label=f"{process}, same pairs")
    rates.set_title("Spike rate against input current")
    rates.grid(True, which="both", linewidth=0.3)
    rates.legend(fontsize=7, ncol=2)
    deviations.set_xlabel("input current (A)")
    deviations.set_ylabel("from the hand line (%)")
    deviations.grid(True, which="both", linewidth=0.3)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    return path


def table(points, conditions, currents):
    """The rate in kHz at each current, one column per condition."""
    rows = ["| Current | " + " | ".join(condition.name for condition in conditions) + " |",
            "|---|" + "---|" * len(conditions)]
    found = {(point.condition, point.current): point for point in points}
    for current in currents:
        cells_text = [f"{found[condition, current].rate / 1e3:.4g}" if (condition, current) in found else ""
                      for condition in conditions]
        rows.append(f"| {current:g} nA | " + " | ".join(cells_text) + " |")
    return rows


def range_text(found):
    if found is None:
        return "no current"
    return f"{found[0]:g} nA to {found[1]:g} nA"


# The study

def run(out, plot_path, netlist=NETLIST, design=DESIGN, targets=TARGETS, bench=BENCH, conditions=GRID,
        currents=CURRENTS_NA, samples=SAMPLES, jobs=None, finer=1, ota_model=None, osdi=(), pdk_root=None,
        report=print):
    out = Path(out)
    jobs = jobs or len(os.sched_getaffinity(0))
    if jobs < 1:
        raise StudyError(f"--jobs must be 1 or more, not {jobs}")
    if finer < 1:
        raise StudyError(f"--finer must be 1 or more, not {finer}")
    if samples < 0 or samples == 1:
        raise StudyError(f"--samples must be 0 or 2 or more, not {samples}")
    if not conditions or not currents:
        raise StudyError("no conditions or no currents to run")
    if any(not math.isfinite(current) or current <= 0 for current in currents):
        raise StudyError("every current must be a positive number of nA")
    conditions = sorted(set(conditions), key=GRID.index)
    currents = sorted(set(currents))

    # Read the inputs before any run
    hand = hand_line(design, targets)
    title, circuit = bench_circuit(bench)
    init = kit_init(pdk_root)
    membrane = neuron_design.load(design).membrane
    for folder in ("runs", "membrane", "mismatch"):
        shutil.rmtree(out / folder, ignore_errors=True)
    included = cells(netlist, out, ota_model, osdi)
    typical = condition_named(TYPICAL)

    # Queue the membrane at each condition, every rate and the mismatch samples
    jobs_list = []
    for condition in sorted(set(conditions) | {typical}, key=GRID.index):
        head = kit_head(condition, pdk_root=pdk_root)
        jobs_list.append(Job("membrane", condition, 0, out / "membrane" / condition.name,
                             membrane_deck(head, membrane), 0))
    plans = {current: plan(hand, current * 1e-9, finer) for current in currents}
    for condition in conditions:
        head = kit_head(condition, pdk_root=pdk_root)
        for current in currents:
            deck = rate_deck(title, circuit, head, included, condition, current, plans[current], hand.level, osdi)
            jobs_list.append(Job("rate", condition, current, out / "runs" / condition.name / label(current), deck,
                                 plans[current].points))
    mismatch_plans = {current: plan(hand, current * 1e-9, finer) for current in MISMATCH_CURRENTS_NA}
    for sample in range(1, samples + 1):
        head = kit_head(typical, mismatch=True, seed=sample, pdk_root=pdk_root)
        for current, run_plan in mismatch_plans.items():
            deck = rate_deck(title, circuit, head, included, typical, current, run_plan, hand.level, osdi)
            jobs_list.append(Job("rate", typical, current, out / "mismatch" / label(current) / f"sample_{sample}",
                                 deck, run_plan.points, sample))

    rates = sum(1 for job in jobs_list if job.kind == "rate" and not job.sample)
    membranes = sum(1 for job in jobs_list if job.kind == "membrane")
    mismatch = (f"{samples} mismatch samples at {' and '.join(f'{current:g}' for current in MISMATCH_CURRENTS_NA)} nA"
                if samples else "no mismatch samples")
    report(f"clue neuron-study: {counted(len(conditions), 'condition')} at {counted(len(currents), 'current')} "
           f"({counted(rates, 'rate run')}), {mismatch} and {counted(membranes, 'membrane run')}, "
           f"{jobs} ngspice at a time in {out}")
    if ota_model:
        report(f"clue neuron-study: {OTA_CELL} replaced by {ota_model}")

    # Run every deck in the kit's compatibility mode, as signoff does, so that a seed draws the sign-off's sample
    for job in jobs_list:
        job.folder.mkdir(parents=True, exist_ok=True)
        (job.folder / ".spiceinit").write_text(init)
    found, failures = simulate(jobs_list, jobs, report)
    if failures:
        report(f"clue neuron-study: FAIL, {len(failures)} of {len(jobs_list)} runs failed, the first {failures[0]}")
        return 1

    # Scale the drawn capacitor by the kit's capacitance at each condition
    kit = {job.condition: found[job]["membrane_pf"] for job in jobs_list if job.kind == "membrane"}
    points = []
    for job in jobs_list:
        if job.kind != "rate" or job.sample:
            continue
        current = job.current * 1e-9
        corner = hand.capacitance * kit[job.condition] / kit[typical]
        points.append(Point(job.condition, job.current, found[job]["rate_khz"] * 1e3, found[job]["supply_ua"] * 1e-6,
                            hand.rate(current), hand.rate(current, corner), plans[job.current]))
    samples_found = {(job.current, job.sample): found[job] for job in jobs_list if job.sample}

    # Write the tables and the plot
    rates_path = write_rates(points, out / "rate.csv")
    report(f"\nclue neuron-study: the hand line from C = {hand.capacitance * 1e12:.4f} pF, dV = {hand.step:g} V "
           f"and t_reset = {hand.reset * 1e9:g} ns")
    for condition in conditions:
        report(f"  {condition.name}: membrane {kit[condition]:.4f} pF in the kit, "
               f"{kit[condition] / kit[typical]:.4f} of tt")
    report("\nRate in kHz:\n")
    for row in table(points, conditions, currents):
        report(row)
    found_points = {(point.condition, point.current): point for point in points}
    for key, line in (("deviation", "the nominal hand line"), ("corner_deviation", "each condition's own hand line")):
        report(f"\nDeviation from {line}, %:\n")
        report("| Current | nominal hand kHz | least | at | greatest | at |")
        report("|---|---|---|---|---|---|")
        for current, (least, greatest) in extremes(points, key).items():
            report(f"| {current:g} nA | {hand.rate(current * 1e-9) / 1e3:#.4g} | {100 * getattr(least, key):+.1f} | "
                   f"{least.condition.name} | {100 * getattr(greatest, key):+.1f} | {greatest.condition.name} |")
    nominal = held_range(points)
    corner = held_range(points, key="corner_deviation")
    worst = farthest(points)
    own = farthest(points, key="corner_deviation")
    report(f"\nclue neuron-study: every point within {100 * WITHIN:g} % of the nominal hand line from "
           f"{range_text(nominal)}, and of the hand line at each condition's capacitance from {range_text(corner)}")
    report(f"clue neuron-study: farthest from the nominal hand line {100 * worst.deviation:+.1f} % at "
           f"{worst.condition.name} and {worst.current:g} nA")
    report(f"clue neuron-study: farthest from its own hand line {100 * own.corner_deviation:+.1f} % at "
           f"{own.condition.name} and {own.current:g} nA")

    # Energy per spike at tt
    for current in ENERGY_CURRENTS_NA:
        if (typical, current) not in found_points:
            report(f"clue neuron-study: no energy per spike at {current:g} nA, because this run has no {TYPICAL} "
                   "point there")
            continue
        point = found_points[typical, current]
        report(f"clue neuron-study: at {current:g} nA and {TYPICAL}, {point.supply * 1e6:.2f} uA from VDD at "
               f"{point.rate / 1e3:.4g} kHz, {point.energy * 1e12:.2f} pJ per spike")

    # Mismatch spread
    if samples:
        write_samples(samples_found, out / "mismatch.csv")
        for current in MISMATCH_CURRENTS_NA:
            mean, sigma, share = spread([samples_found[current, sample]["rate_khz"]
                                         for sample in range(1, samples + 1)])
            report(f"clue neuron-study: {samples} mismatch samples at {current:g} nA and {TYPICAL}: mean "
                   f"{mean:.5g} kHz, sigma {sigma:.4g} kHz, sigma/mean {share:.4f}")

    plot_path = plot(points, hand, plot_path)
    report(f"clue neuron-study: wrote {rates_path}{' and ' + str(out / 'mismatch.csv') if samples else ''} "
           f"and {plot_path} on {datetime.date.today().isoformat()}")
    return 0
