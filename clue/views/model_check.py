"""The behavioural model against the extracted netlist."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from clue import runs, spice
from clue.sizing import predict
from clue.views import model
from clue.views.model import ModelError

CELLS = "cells.spice"
WRAPPER = "ota_model.spice"
BENCHES = {"ac": ("dc_gain_db", "ugb_mhz", "pm_deg"), "step": ("slew_rise_v_us", "slew_fall_v_us")}
# Row of the sign-off run, unit, kind of difference and limit of each figure
FIGURES = {
    "dc_gain_db": ("dc_gain", "dB", "difference", 1.0),
    "ugb_mhz": ("ugb", "MHz", "ratio", 0.10),
    "pm_deg": ("phase_margin", "deg", "difference", 5.0),
    "slew_rise_v_us": ("slew_rise", "V/us", "ratio", 0.10),
    "slew_fall_v_us": ("slew_fall", "V/us", "ratio", 0.10),
}
# A rerun at the bench's load must reproduce the sign-off run's figure within this share
RERUN_TOLERANCE = 0.01
# A committed parameter may differ from the writer's by this share, the last digits of another machine
PARAMETER_TOLERANCE = 0.01
ANSI = re.compile(r"\x1b\[[0-9;]*m")


@dataclass(frozen=True)
class Load:
    name: str
    label: str
    cload: str
    resistor: bool = False


LOADS = (
    Load("3p", "3 pF", "3p"),
    Load("1.5p", "1.5 pF", "1.5p"),
    Load("3p_100k", "3 pF and 100 kohm to VDD/2", "3p", True),
)


@dataclass(frozen=True)
class Setup:
    """What the model is held against: the netlist, the load that the run's decks carry, the wrapper that
    takes the netlist's place, and the run that made the decks."""
    reference: str
    own: str
    placed: tuple
    run: str


THREE_PF = Setup("extracted", "3p", tuple(model.wrapper()), "sign-off")


@dataclass(frozen=True)
class Line:
    load: str
    figure: str
    model: float
    extracted: float

    @property
    def row(self):
        return FIGURES[self.figure][0]

    @property
    def unit(self):
        return FIGURES[self.figure][1]

    @property
    def limit(self):
        return FIGURES[self.figure][3]

    @property
    def difference(self):
        """The model less the extracted figure, or the model over it less one."""
        if FIGURES[self.figure][2] == "difference":
            return self.model - self.extracted
        return self.model / self.extracted - 1

    @property
    def used(self):
        return abs(self.difference) / self.limit

    @property
    def held(self):
        return abs(self.difference) <= self.limit


def judge(load, figure, model_value, extracted):
    if figure not in FIGURES:
        raise ModelError(f"no limit for the figure {figure}")
    if FIGURES[figure][2] == "ratio" and extracted <= 0:
        raise ModelError(f"{figure} of the extracted netlist at {load} is {extracted:g}, not positive")
    return Line(load, figure, model_value, extracted)


def worst(lines):
    """The line that uses the greatest share of its limit; of equal shares, the first."""
    if not lines:
        raise ModelError("no lines to take the worst of")
    found = lines[0]
    for line in lines[1:]:
        if line.used > found.used:
            found = line
    return found


# Compiling the model

def compile_model(source, osdi):
    """Compile a Verilog-A file with OpenVAF; its own error message fails the check."""
    source, osdi = Path(source), Path(osdi)
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    if not source.is_file():
        raise ModelError(f"{source}: no model; run `make model`")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True,
                            errors="replace")
    output = ANSI.sub("", result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        said = [line.strip() for line in output.splitlines() if line.strip().startswith(("error", "-->"))]
        raise ModelError(f"{source}: OpenVAF refused the model: {' '.join(said[:2]) or output.strip()[-300:]}")
    return osdi


# The decks

def bench_deck(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    deck = folder / "run.sp"
    if not deck.is_file():
        raise ModelError(f"{deck}: no deck of the sign-off run")
    return folder, deck.read_text()


def once(text, old, where):
    count = text.count(old)
    if count != 1:
        raise ModelError(f"{where}: '{old}' {count} times, not once")


def with_load(text, load, where, own="3p"):
    """The deck with its load on OUT."""
    once(text, f"cload={own}", where)
    text = text.replace(f"cload={own}", f"cload={load.cload}")
    if load.resistor:
        once(text, "cload OUT 0 {cload}", where)
        text = text.replace("cload OUT 0 {cload}", "cload OUT 0 {cload}\nrload OUT vmid 100k\nvmid vmid 0 {vdd/2}")
    return text


def with_includes(text, folder, where, dut):
    """Every relative include named from its own folder, and the cells replaced by the model's wrapper."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1].strip('"')):
            name = words[1].strip('"')
            if name == CELLS and dut == "model":
                line = f".include {WRAPPER}"
            elif not (folder / name).is_file():
                raise ModelError(f"{where}: includes {name}, which is missing")
            else:
                line = f'.include "{(folder / name).resolve()}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_model(text, osdi, where):
    """The deck with the compiled model loaded before the circuit is parsed."""
    once(f"\n{text}", "\n.control\n", where)
    once(text, f".include {WRAPPER}", where)
    return text.replace("\n.control\n", f"\n.control\npre_osdi {Path(osdi).resolve()}\n", 1)


@dataclass(frozen=True)
class Run:
    dut: str
    bench: str
    load: Load
    folder: Path


def prepare(run, corner, osdi, out, loads=LOADS, setup=THREE_PF):
    """Each bench at each load on the netlist and on the model, in its own folder."""
    prepared = []
    for bench in BENCHES:
        source, text = bench_deck(run, bench, corner)
        where = source / "run.sp"
        for load in loads:
            for dut in (setup.reference, "model"):
                folder = Path(out) / corner / dut / f"{bench}_{load.name}"
                if folder.exists():
                    shutil.rmtree(folder)
                folder.mkdir(parents=True)
                deck = with_includes(with_load(text, load, where, setup.own), source, where, dut)
                if dut == "model":
                    (folder / WRAPPER).write_text("\n".join(setup.placed) + "\n")
                    deck = with_model(deck, osdi, where)
                prepared.append((Run(dut, bench, load, folder), deck))
    if not prepared:
        raise ModelError("no decks to run")
    return prepared


def simulate(prepared, jobs, report=print):
    """Run each deck with one thread, jobs at a time; every figure of its bench must be printed."""
    found = {}

    def one(item):
        job, deck = item
        try:
            printed = spice.run(deck, job.folder)
        except spice.SpiceError as error:
            raise ModelError(str(error)) from error
        return job, read_figures(printed, job.bench, job.folder / "run.log")

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(prepared)))) as pool:
        futures = [pool.submit(one, item) for item in prepared]
        for count, future in enumerate(as_completed(futures), 1):
            job, figures = future.result()
            report(f"  {job.dut} {job.bench} with {job.load.label}: done ({count} of {len(prepared)})")
            found[job.dut, job.bench, job.load.name] = figures
    return found


def read_figures(printed, bench, where):
    """The figures that a bench must print; a missing or non-positive one fails."""
    figures = {}
    for name in BENCHES[bench]:
        if name not in printed:
            raise ModelError(f"{where}: the {bench} bench printed no {name}")
        figures[name] = printed[name]
    return figures


def read_log(path, bench):
    """The figures of a bench from a saved ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no log")
    try:
        printed = spice.figures(path.read_text(errors="replace"), path)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from error
    return read_figures(printed, bench, path)


def compare(found, loads=LOADS, reference="extracted"):
    """A line for every figure at every load, the model against the netlist."""
    lines = []
    for load in loads:
        for bench, names in BENCHES.items():
            for name in names:
                extracted = found[reference, bench, load.name][name]
                lines.append(judge(load.label, name, found["model", bench, load.name][name], extracted))
    return lines


def check_rerun(found, run, corner, loads=LOADS, setup=THREE_PF):
    """The netlist at the bench's own load must give the run's own figures."""
    table = Path(run) / "spec" / "values.csv"
    try:
        values = runs.values(table)
    except runs.RunError as error:
        raise ModelError(str(error)) from error
    own = next((load for load in loads if load.cload == setup.own and not load.resistor), None)
    if own is None:
        raise ModelError(f"no run at the bench's own load of {setup.own}")
    for bench, names in BENCHES.items():
        for name in names:
            row = FIGURES[name][0]
            if (row, corner) not in values:
                raise ModelError(f"{table}: no {row} at {corner}")
            ours, theirs = found[setup.reference, bench, own.name][name], values[row, corner]
            if abs(ours - theirs) > RERUN_TOLERANCE * abs(theirs):
                raise ModelError(f"the rerun of the {bench} deck at {corner} gives {name} = {ours:g}, the "
                                 f"{setup.run} run gave {theirs:g}; run the {setup.run} again")


# The table

def number(value, unit):
    return f"{value:.2f} {unit}"


def difference_text(line):
    if FIGURES[line.figure][2] == "difference":
        return f"{line.difference:+.2f} {line.unit}", f"{line.limit:g} {line.unit}"
    return f"{100 * line.difference:+.1f} %", f"{100 * line.limit:g} %"


def table(lines, judged=True, reference="extracted"):
    rows = [f"| Load | Figure | Model | {reference.capitalize()} | Difference | Limit | Verdict |",
            "|---|---|---|---|---|---|---|"]
    for line in lines:
        difference, limit = difference_text(line)
        if judged:
            verdict = "held" if line.held else "MISS"
        else:
            verdict = "within" if line.held else "beyond"
        rows.append(f"| {line.load} | {line.row} | {number(line.model, line.unit)} | "
                    f"{number(line.extracted, line.unit)} | {difference} | {limit} | {verdict} |")
    return rows


def check_corner(run, corner, osdi, out, jobs, loads=LOADS, report=print, setup=THREE_PF):
    prepared = prepare(run, corner, osdi, out, loads, setup)
    report(f"clue check-model: {len(prepared)} ngspice runs at {corner} in {Path(out) / corner}, {jobs} at a time")
    found = simulate(prepared, jobs, report)
    return found, compare(found, loads, setup.reference)


def judge_table(lines, against, reference, report, subject="The model"):
    """Print the judged table and its worst line; return the failure of any figure that misses."""
    report(f"\n{subject} against {against}:\n")
    for row in table(lines, reference=reference):
        report(row)
    least = worst(lines)
    report(f"\nworst: {least.row} with {least.load}, {100 * least.used:.0f} % of its limit")
    misses = [line for line in lines if not line.held]
    if misses:
        return [f"{len(misses)} of {len(lines)} figures miss, the first {misses[0].row} with {misses[0].load}"]
    return []


def held_to_writer(model_path, fresh, command, run_folder, remedy, report):
    """The failures of a committed model that is not the writer's text from the run."""
    stale = model.differences(Path(model_path).read_text(), fresh.read_text(), model_path, PARAMETER_TOLERANCE)
    for text in stale:
        report(f"  {text}")
    if stale:
        return [f"{model_path} is not what `{command}` writes from {run_folder}; run `{remedy}`"]
    report(f"clue check-model: {model_path} is what `{command}` writes from {run_folder}")
    return []


def run(run_folder, model_path, osdi, out, design, targets, tables, samples, jobs, study=(), report=print):
    """Judge the committed model at tt with three loads, and print the study corners unjudged."""
    out = Path(out)
    failed = []

    # Hold the committed model to the writer's text from this run
    fresh = model.write(run_folder, design, targets, tables, samples, out / "ota.va", out / "op",
                        report=lambda text: None)
    if not Path(model_path).is_file():
        raise ModelError(f"{model_path}: no model; run `make model`")
    failed += held_to_writer(model_path, fresh, "clue model", run_folder, "make model", report)

    compile_model(model_path, osdi)
    report(f"clue check-model: compiled {model_path} into {osdi} with OpenVAF")
    found, lines = check_corner(run_folder, model.TYPICAL, osdi, out, jobs, report=report)
    check_rerun(found, run_folder, model.TYPICAL)
    failed += judge_table(lines, f"the extracted netlist at {model.TYPICAL}", "extracted", report)

    # Print the corners of the study, where the tt model is not expected to hold
    for corner in study:
        _, lines = check_corner(run_folder, corner, osdi, out, jobs, report=report)
        report(f"\nThe tt model against the extracted netlist at {corner}, not judged:\n")
        for row in table(lines, judged=False):
            report(row)

    if failed:
        report("clue check-model: FAIL, " + "; ".join(failed))
        return 1
    report(f"clue check-model: the model holds every figure at {model.TYPICAL} with {len(LOADS)} loads")
    return 0


# The neuron's OTA against its own schematic

OP_BENCH = model.ROOT / "benches" / "op.py"
SWING_POST = model.ROOT / "benches" / "swing.py"


def bench_script(script, arguments, folder, environment=()):
    """Run one of the benches' scripts with the project's Python in its folder, as signoff does, and return
    what it printed; a non-zero exit fails."""
    folder = Path(folder)
    result = subprocess.run([sys.executable, str(script), *arguments], cwd=folder, capture_output=True, text=True,
                            errors="replace", env=dict(os.environ, **dict(environment)))
    log = folder / f"{Path(script).stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        said = [line.strip() for line in result.stderr.splitlines() if line.strip()]
        raise ModelError(f"{log}: {Path(script).name} exited with status {result.returncode}"
                         + (f": {said[-1]}" if said else ""))
    try:
        return spice.figures(result.stdout, log)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from error


def run_schematic(design_path, load, folder, jobs, pdk_root=None, report=print):
    """The figures of the neuron's OTA on its schematic at tt, with its reference and this load on OUT, written
    to spec/values.csv of the run's folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    design, folders = model.schematic_decks(design_path, load, folder, pdk_root)

    def one(bench):
        where = folders[bench]
        if bench == "op":
            environment = {"SIGNOFF_NETLIST": str((where / "cells.spice").resolve()),
                           "SIGNOFF_HEADER": str((where / "header.spice").resolve()),
                           "SIGNOFF_DIR": str(where.resolve()), "SIGNOFF_VDD": f"{predict.SUPPLY:g}",
                           "SIGNOFF_CORNER": model.TYPICAL}
            arguments = ["--declared-count", "0", "--ibias", f"{design.ibias_ua:g}u", "--load", model.load_text(load)]
            return bench, bench_script(OP_BENCH, arguments, where, environment.items())
        try:
            printed = spice.run((where / "run.sp").read_text(), where)
        except spice.SpiceError as error:
            raise ModelError(str(error)) from error
        if bench == "swing":
            printed = bench_script(SWING_POST, [str((where / "swing_sweep.txt").resolve())], where)
        return bench, printed

    # Run the benches
    report(f"clue model: {len(folders)} benches on the schematic of {design_path} at {model.TYPICAL} in {folder}, "
           f"{load * 1e15:.1f} fF on OUT, {jobs} at a time")
    found = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(folders)))) as pool:
        futures = [pool.submit(one, bench) for bench in folders]
        for count, future in enumerate(as_completed(futures), 1):
            bench, printed = future.result()
            report(f"  schematic {bench}: done ({count} of {len(folders)})")
            found[bench] = printed

    # Collect the rows
    figures = {}
    for row, (bench, name, _) in model.SCHEMATIC_ROWS.items():
        if name not in found[bench]:
            raise ModelError(f"{folders[bench]}: the {bench} bench printed no {name}")
        figures[row] = found[bench][name]
    return model.schematic_values(figures, load, folder / "spec" / "values.csv")


def write_neuron(design_path, targets_path, tables_folder, out, run_folder, op_folder, jobs, pdk_root=None,
                 report=print):
    """The model of the neuron's OTA from its schematic at the neuron's load; its parameters and the load."""
    op, vbias, design = model.operating_point(design_path, op_folder, pdk_root)
    report(f"clue model: operating point at tt in {op_folder}: gm1 {op['M1']['gm'] * 1e6:.1f} uS, "
           f"IBIAS at {vbias:.4f} V")
    load_sum, derived = model.neuron_load(targets_path, tables_folder, design, op)
    load = model.bench_load(load_sum.total)
    report(f"clue model: the neuron puts {load * 1e15:.1f} fF on OUT: {load_sum.out * 1e15:.1f} fF there and "
           f"{load_sum.mem * 1e15:.1f} fF on MEM through the {load_sum.membrane * 1e12:.3f} pF membrane")
    run_schematic(design_path, load, run_folder, jobs, pdk_root, report)
    predicted = model.predicted_poles(design, op, targets_path, tables_folder, derived, load)
    model.write_inputs(run_folder, load, op, vbias, predicted)
    _, found = model.neuron_set(run_folder, design_path)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(model.render_neuron(found, model.neuron_provenance(run_folder, design_path, load)))
    return out, found, load


def neuron_loads(load):
    """The neuron's load, twice that, and the neuron's load with 100 kohm to VDD/2."""
    text, label = model.load_text(load), f"{load * 1e15:.1f} fF"
    return (
        Load("neuron", label, text),
        Load("neuron_doubled", f"{2 * load * 1e15:.1f} fF", model.load_text(2 * load)),
        Load("neuron_100k", f"{label} and 100 kohm to VDD/2", text, True),
    )


def neuron_setup(load, placed):
    return Setup(model.SCHEMATIC, model.load_text(load), tuple(placed), model.SCHEMATIC)


def run_neuron(model_path, osdi, out, design, targets, tables, jobs, report=print):
    """Judge the committed model of the neuron's OTA against its schematic at tt with three loads."""
    out = Path(out)
    failed = []

    # Hold the committed model to the writer's text from a fresh schematic run
    if not Path(model_path).is_file():
        raise ModelError(f"{model_path}: no model; run `make model-neuron`")
    run_folder = out / "schematic"
    fresh, _, load = write_neuron(design, targets, tables, out / "ota_neuron.va", run_folder, out / "op", jobs,
                                  report=report)
    failed += held_to_writer(model_path, fresh, "clue model --neuron", run_folder, "make model-neuron", report)

    # Compile it, and place the wrapper beside it for the neuron's own netlist
    compile_model(model_path, osdi)
    placed = Path(osdi).with_suffix(".spice")
    placed.write_text("\n".join(model.neuron_wrapper()) + "\n")
    report(f"clue check-model: compiled {model_path} into {osdi} with OpenVAF, and wrote {placed}, which places "
           f"it as {model.NEURON_CELL}")

    # Run both at the three loads
    loads = neuron_loads(load)
    setup = neuron_setup(load, model.neuron_wrapper(model.ota_design.CELL))
    found, lines = check_corner(run_folder, model.TYPICAL, osdi, out, jobs, loads, report, setup)
    check_rerun(found, run_folder, model.TYPICAL, loads, setup)
    failed += judge_table(lines, f"its schematic at {model.TYPICAL}", model.SCHEMATIC, report, "The model of the neuron's OTA")

    if failed:
        report("clue check-model: FAIL, " + "; ".join(failed))
        return 1
    report(f"clue check-model: the model of the neuron's OTA holds every figure at {model.TYPICAL} with "
           f"{len(loads)} loads")
    return 0
