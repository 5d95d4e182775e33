"""The OTA's behavioural model."""

import datetime
import importlib.util
import json
import math
import re
import statistics
from dataclasses import dataclass, replace
from pathlib import Path

from clue import crosscheck, montecarlo, runs, spice
from clue import design as ota_design
from clue.devices.tables import TableError, Tables
from clue.netlist import jinja_ota
from clue.sizing import gmid, neuron, poles, predict
from clue.sizing.targets import SizingError
from clue.sizing.targets import load as load_targets

ROOT = Path(__file__).resolve().parents[2]
TYPICAL = "tt_3v3_27c"
BENCH_LOAD = 3e-12
MODULE = "ota_behavioural"
MODEL_CARD = "ota_model"
RUN_ROWS = ("dc_gain", "ugb", "phase_margin", "slew_rise", "slew_fall", "supply_current", "swing_low", "swing_high")
QUANTITIES = ("id", "gm", "gds", "gmbs", "vdsat")
# The pole factor is sought within this range of the tables' prediction
FACTOR_RANGE = (1 / 16, 16.0)
# Every parameter of the model, in the order of its parameter block
NAMES = (
    "gm", "rout", "cout", "fold_hz", "mirror_hz", "source_hz", "islew_rise", "islew_fall", "vos",
    "isupply", "ibranch", "vcm_low", "cm_headroom", "vdsat_tail", "vdsat_pair", "vout_low", "vout_high",
    "vdsat_top", "vdsat_bottom", "ibias_ref", "vbias_ref", "vdsat_bias",
)
# Parameters that may be zero, and those that may take any sign; the rest must be positive
MAY_BE_ZERO = ("cout",)
ANY_SIGN = ("vos",)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameter:
    name: str
    value: float
    unit: str
    source: str


def wrapper(name=ota_design.CELL, card=MODEL_CARD, module=MODULE):
    """The subcircuit that places the compiled model with the cell's ports."""
    ports = " ".join(ota_design.PORTS)
    return [f".subckt {name} {ports}", f"nmodel {ports} {card}", f".model {card} {module}",
            f".ends {name}"]


# Reading the sign-off run

def read_json(path, missing):
    if not path.is_file():
        raise ModelError(f"{path}: {missing}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from error


def read_run(run, corner=TYPICAL):
    """Verdict, version and time of a sign-off run, and the figures of the model's rows at one corner."""
    run = Path(run)
    path = run / "report.json"
    report = read_json(path, "no report; run `signoff run signoff/ota.toml` first")
    if not isinstance(report, dict) or report.get("verdict") not in ("PASS", "OPEN"):
        verdict = report.get("verdict") if isinstance(report, dict) else None
        raise ModelError(f"{path}: verdict {verdict}, not that of a whole run that ended PASS or OPEN")

    try:
        values = runs.values(run / "spec" / "values.csv")
    except runs.RunError as error:
        raise ModelError(str(error)) from error
    figures = {}
    for row in RUN_ROWS:
        if (row, corner) not in values:
            raise ModelError(f"{run / 'spec' / 'values.csv'}: no {row} at {corner}")
        figures[row] = values[row, corner]
    for row in ("ugb", "phase_margin", "slew_rise", "slew_fall", "supply_current"):
        if figures[row] <= 0:
            raise ModelError(f"{run / 'spec' / 'values.csv'}: {row} at {corner} is {figures[row]:g}, not positive")
    if not 0 < figures["swing_low"] < figures["swing_high"]:
        raise ModelError(f"{run / 'spec' / 'values.csv'}: swing from {figures['swing_low']:g} V to "
                         f"{figures['swing_high']:g} V at {corner}")
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return {"verdict": report["verdict"], "version": report.get("version", "unknown"), "written": written,
            "corner": corner, "figures": figures}


def mean_offset(samples):
    """The source line and the mean of the extracted follower's offset samples, in V."""
    try:
        source, values = montecarlo.read_sample_file(samples)
    except montecarlo.MonteCarloError as error:
        raise ModelError(str(error)) from error
    if not values:
        raise ModelError(f"{samples}: no samples")
    return source, len(values), statistics.mean(values) * 1e-3


def op_bench_range():
    """The lowest input of the op bench's sweep and its headroom under VDD, V."""
    path = ROOT / "benches" / "op.py"
    spec = importlib.util.spec_from_file_location("op_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.SWEEP_START, bench.SWEEP_HEADROOM


# The schematic operating point

def op_deck(netlist, ibias_ua, pdk_root=None):
    lines = [
        "* operating point of the OTA for its behavioural model, follower at VDD/2",
        spice.library("tt", pdk_root),
        f".temp {predict.TEMP}",
        f'.include "{Path(netlist).resolve()}"',
        "xdut vdd 0 inp out out ibias ota",
        f"vdd vdd 0 {predict.SUPPLY}",
        f"ibias vdd ibias {ibias_ua:g}u",
        f"vinp inp 0 {predict.SUPPLY / 2}",
        f"cload out 0 {BENCH_LOAD * 1e12:g}p",
        ".control",
        "set num_threads=1",
        "op",
        'echo "v_ibias = $&v(ibias)"',
    ]
    for instance, device_type in predict.netlist_devices(netlist):
        probe = f"@m.xdut.{instance}.m{ota_design.MODELS[device_type]}"
        for quantity in QUANTITIES:
            lines += [f"let {instance}_{quantity} = {probe}[{quantity}]",
                      f'echo "{instance}_{quantity} = $&{instance}_{quantity}"']
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(design_path, folder, pdk_root=None):
    """Each device's current, gm, gds and gmbs summed over its units, its VDSAT, and the voltage on IBIAS."""
    folder = Path(folder)
    try:
        design = ota_design.load(design_path)
    except ota_design.DesignError as error:
        raise ModelError(str(error)) from error
    netlist = jinja_ota.write(design_path, folder / "ota.spice")
    try:
        printed = spice.run(op_deck(netlist, design.ibias_ua, pdk_root), folder, "op")
    except spice.SpiceError as error:
        raise ModelError(str(error)) from error
    found = {}
    for instance, _ in predict.netlist_devices(netlist):
        device = instance[1:].rsplit("_", 1)[0].upper()
        values = found.setdefault(device, {quantity: 0.0 for quantity in QUANTITIES})
        for quantity in QUANTITIES:
            key = f"{instance}_{quantity}"
            if key not in printed:
                raise ModelError(f"{folder / 'op.log'}: ngspice printed no {key}")
            if quantity == "vdsat":
                values["vdsat"] = values["vdsat"] or abs(printed[key])
            else:
                values[quantity] += abs(printed[key])
    if "v_ibias" not in printed:
        raise ModelError(f"{folder / 'op.log'}: ngspice printed no v_ibias")
    return found, printed["v_ibias"], design


def output_resistance(op):
    """M7 cascoding M5 and M2 up, parallel with M9 cascoding M11 down."""
    fold = 1 / (op["M5"]["gds"] + op["M2"]["gds"])
    up = 1 / op["M7"]["gds"]
    down, mirror = 1 / op["M9"]["gds"], 1 / op["M11"]["gds"]
    upper = up + fold + (op["M7"]["gm"] + op["M7"]["gmbs"]) * up * fold
    lower = down + mirror + (op["M9"]["gm"] + op["M9"]["gmbs"]) * down * mirror
    return upper * lower / (upper + lower)


# The loop gain of the model

def lag(frequency, fold, mirror, source):
    """The phase lag of the non-dominant poles and the mirror's doublet, in radians."""
    return (math.atan(frequency / fold) + math.atan(frequency / source) + math.atan(frequency / mirror)
            - math.atan(frequency / (2 * mirror)))


def shaping(frequency, fold, mirror, source):
    """The gain of the non-dominant poles and the mirror's doublet."""
    s = 1j * frequency
    return abs((1 + s / (2 * mirror)) / ((1 + s / fold) * (1 + s / source) * (1 + s / mirror)))


def capacitance_at(ugb, gm, rout, poles_hz):
    """The capacitance at OUT that puts the model's unity loop gain at ugb (Hz)."""
    drive = gm * shaping(ugb, *poles_hz)
    if drive * rout <= 1:
        raise ModelError(f"the model's loop gain is under 1 at {ugb / 1e6:g} MHz with no capacitance")
    return math.sqrt(drive ** 2 - 1 / rout ** 2) / (2 * math.pi * ugb)


def phase_margin(ugb, gm, rout, poles_hz):
    capacitance = capacitance_at(ugb, gm, rout, poles_hz)
    dominant = math.atan(2 * math.pi * ugb * rout * capacitance)
    return 180 - math.degrees(dominant + lag(ugb, *poles_hz))


def pole_factor(ugb, margin, gm, rout, predicted):
    """The one factor on every predicted pole that gives the extracted phase margin at the extracted UGB."""
    def at(factor):
        return phase_margin(ugb, gm, rout, [pole * factor for pole in predicted])

    low, high = FACTOR_RANGE
    if not at(low) <= margin <= at(high):
        raise ModelError(f"no factor from {low:g} to {high:g} on the predicted poles gives the extracted phase "
                         f"margin of {margin:g} deg")
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if at(middle) < margin else (low, middle)
    return math.sqrt(low * high)


def predicted_poles(design, op, targets_path, tables_folder, derived=None, load=BENCH_LOAD):
    """The fold, mirror and source poles from the tt tables at the operating point's currents, Hz."""
    try:
        targets = load_targets(targets_path, derived)
        targets = replace(targets, ibias=design.ibias_ua * 1e-6, tail_units=design["M3"].units,
                          fold_units=design["M4"].units)
        correction = gmid.Correction(Tables(tables_folder), targets)
        currents = {name: values["id"] for name, values in op.items()}
        devices = dict(design.devices)
        found = poles.predict(correction, devices, currents, gmid.TYPICAL, load, poles.kit_capacitances())
    except (SizingError, TableError) as error:
        raise ModelError(str(error)) from error
    return found.fold, found.mirror, found.source


# Every parameter and its source

def parameters(run, op, vbias, design, predicted, offset, bench_range, load=BENCH_LOAD, source="extracted"):
    """The model's parameters from the figures of a run at tt and the schematic operating point."""
    figures = run["figures"]
    _, samples, vos = offset
    low, headroom = bench_range
    gm = op["M1"]["gm"]
    rout = output_resistance(op)
    ugb = figures["ugb"] * 1e6
    factor = pole_factor(ugb, figures["phase_margin"], gm, rout, predicted)
    fold, mirror, far = (pole * factor for pole in predicted)
    total = capacitance_at(ugb, gm, rout, (fold, mirror, far))
    if total <= load:
        raise ModelError(f"the {source} UGB of {figures['ugb']:g} MHz needs {total * 1e12:.3f} pF at OUT, "
                         f"less than the bench's {load * 1e12:g} pF")
    rising, falling = crosscheck.slewing_currents(op)
    ibias = design.ibias_ua * 1e-6
    supply = figures["supply_current"] * 1e-6 - ibias
    if supply <= 0:
        raise ModelError(f"the {source} supply current of {figures['supply_current']:g} uA is no more than the "
                         f"{design.ibias_ua:g} uA reference")
    scale = f"x {factor:.3f} for the {source} phase margin of {figures['phase_margin']:g} deg"
    found = [
        Parameter("gm", gm, "S", "gm of M1 at the operating point"),
        Parameter("rout", rout, "ohm", "M7 over M5 and M2 parallel with M9 over M11, from gm, gmbs and gds "
                                       "at the operating point"),
        Parameter("cout", total - load, "F",
                  f"the {total * 1e12:.3f} pF at OUT that puts the unity gain at the {source} "
                  f"{figures['ugb']:g} MHz, less the bench's {load * 1e12:g} pF"),
        Parameter("fold_hz", fold, "Hz", f"folding node, {predicted[0] / 1e6:.1f} MHz from the tables {scale}"),
        Parameter("mirror_hz", mirror, "Hz", f"mirror gate, {predicted[1] / 1e6:.1f} MHz from the tables {scale}"),
        Parameter("source_hz", far, "Hz", f"source of M9, {predicted[2] / 1e6:.1f} MHz from the tables {scale}"),
        Parameter("islew_rise", figures["slew_rise"] * 1e6 * total, "A",
                  f"the {source} rising slew of {figures['slew_rise']:g} V/us x {total * 1e12:.3f} pF, where the "
                  f"operating point's I3 + I5 - I4 gives {rising * 1e6:.1f} uA"),
        Parameter("islew_fall", figures["slew_fall"] * 1e6 * total, "A",
                  f"the {source} falling slew of {figures['slew_fall']:g} V/us x {total * 1e12:.3f} pF, where the "
                  f"operating point's I3 + I4 - I5 gives {falling * 1e6:.1f} uA"),
        Parameter("vos", vos, "V", f"mean OUT - INP of the {samples} {source} offset samples"),
        Parameter("isupply", supply, "A", f"the {source} {figures['supply_current']:g} uA less the "
                                          f"{design.ibias_ua:g} uA reference that the bench draws from VDD"),
        Parameter("ibranch", op["M7"]["id"], "A", "drain current of M7 at the operating point"),
        Parameter("vcm_low", low, "V", "lowest input of the op bench, where the saturation row holds"),
        Parameter("cm_headroom", headroom, "V", "VDD less the highest input of the op bench"),
        Parameter("vdsat_tail", op["M3"]["vdsat"], "V", "VDSAT of M3 at the operating point"),
        Parameter("vdsat_pair", op["M1"]["vdsat"], "V", "VDSAT of M1 at the operating point"),
        Parameter("vout_low", figures["swing_low"], "V", f"{source} swing_low"),
        Parameter("vout_high", figures["swing_high"], "V", f"{source} swing_high"),
        Parameter("vdsat_top", op["M7"]["vdsat"], "V", "VDSAT of M7 at the operating point"),
        Parameter("vdsat_bottom", op["M9"]["vdsat"], "V", "VDSAT of M9 at the operating point"),
        Parameter("ibias_ref", ibias, "A", "the reference current of the design"),
        Parameter("vbias_ref", vbias, "V", "IBIAS at the operating point"),
        Parameter("vdsat_bias", op["MB1"]["vdsat"], "V", "VDSAT of MB1, the reference diode"),
    ]
    return found


# The Verilog-A text

HEAD = """\
// {title}
//
{provenance}
//
// Compile it with `openvaf {stem}.va -o {stem}.osdi`, load it in ngspice with `pre_osdi {stem}.osdi` in a .control
// section, and place it through a subcircuit with the cell's ports:
{wrapper}

`include "constants.vams"
`include "disciplines.vams"

module {module}(VDD, VSS, INP, INN, OUT, IBIAS);
    inout VDD, VSS, INP, INN, OUT, IBIAS;
    electrical VDD, VSS, INP, INN, OUT, IBIAS;
    electrical fold, mirror, source;

"""

BODY = """
    // Each pole is an internal node of rnode and its capacitor, so only their product counts
    localparam real rnode = 1e3;

    real vhigh, share, vin, drive, limit, iout, overdrive;

    // A device's current against its VDSAT at the edge of saturation
    analog function real triode;
        input u;
        real u;
        begin
            if (u >= 1.0)
                triode = 1.0;
            else if (u <= 0.0)
                triode = 0.0;
            else
                triode = u * (2.0 - u);
        end
    endfunction

    // Output of a MOS pair over its full swing, against its gm over the limit
    analog function real pair;
        input u;
        real u;
        begin
            if (u >= sqrt(2.0))
                pair = 1.0;
            else if (u <= -sqrt(2.0))
                pair = -1.0;
            else
                pair = u * sqrt(1.0 - u * u / 4.0);
        end
    endfunction

    analog begin
        // Take the input range from the higher input, which sets the tail node and carries the tail current
        vhigh = (V(INP, VSS) + V(INN, VSS) + abs(V(INP, INN))) / 2.0;
        share = triode((vhigh - vcm_low + vdsat_tail) / vdsat_tail)
            * triode((V(VDD, VSS) - cm_headroom + vdsat_pair - vhigh) / vdsat_pair);

        // Add the mean offset
        vin = V(INP, INN) + vos;

        // Pass the input through the folding node's pole, the mirror's doublet and the pole at M9's source
        I(fold) <+ (V(fold) - vin) / rnode;
        I(fold) <+ ddt(V(fold) / (`M_TWO_PI * fold_hz * rnode));
        I(mirror) <+ (V(mirror) - V(fold)) / rnode;
        I(mirror) <+ ddt(V(mirror) / (`M_TWO_PI * mirror_hz * rnode));
        I(source) <+ (V(source) - (V(fold) + V(mirror)) / 2.0) / rnode;
        I(source) <+ ddt(V(source) / (`M_TWO_PI * source_hz * rnode));

        // Limit the transconductance, closing each limit as OUT reaches its swing limit
        drive = gm * V(source);
        if (drive >= 0.0)
            limit = islew_rise * triode((vout_high - V(OUT, VSS)) / vdsat_top);
        else
            limit = islew_fall * triode((V(OUT, VSS) - vout_low) / vdsat_bottom);
        if (limit > 0.0)
            iout = share * limit * pair(drive / limit);
        else
            iout = 0.0;

        // Draw the output branch and the rest of the supply
        I(VDD, OUT) <+ ibranch + iout / 2.0;
        I(OUT, VSS) <+ ibranch - iout / 2.0;
        I(VDD, VSS) <+ isupply - ibranch;
        I(OUT, VSS) <+ (V(OUT, VSS) - V(VDD, VSS) / 2.0) / rout;
        I(OUT, VSS) <+ ddt(cout * V(OUT, VSS));

        // Sink the reference by a square law above half its VDSAT and exponentially below, with the same slope there
        overdrive = (V(IBIAS, VSS) - vbias_ref + vdsat_bias) / vdsat_bias;
        if (overdrive >= 0.5)
            I(IBIAS, VSS) <+ ibias_ref * overdrive * overdrive;
        else
            I(IBIAS, VSS) <+ ibias_ref * 0.25 * exp(4.0 * (overdrive - 0.5));
    end
endmodule
"""


def check_parameters(found):
    names = [parameter.name for parameter in found]
    if tuple(names) != NAMES:
        missing = [name for name in NAMES if name not in names]
        raise ModelError(f"the model needs the parameters {', '.join(NAMES)}; "
                         + (f"{missing[0]} is missing" if missing else f"got {', '.join(names)}"))
    for parameter in found:
        value = parameter.value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {parameter.name} is {value!r}, not a finite number")
        if parameter.name in MAY_BE_ZERO and value < 0 or (
                parameter.name not in MAY_BE_ZERO + ANY_SIGN and value <= 0):
            raise ModelError(f"parameter {parameter.name} is {value:g}, out of its range")


def parameter_line(parameter):
    if parameter.name in ANY_SIGN:
        bounds = ""
    elif parameter.name in MAY_BE_ZERO:
        bounds = " from [0:inf)"
    else:
        bounds = " from (0:inf)"
    return (f"    // {parameter.source} ({parameter.unit})\n"
            f"    parameter real {parameter.name} = {parameter.value:.6e}{bounds};")


def render(found, provenance, title="OTA behavioural model", stem="ota", placed=None, module=MODULE):
    """The Verilog-A text of the model with these parameters."""
    check_parameters(found)
    head = HEAD.format(title=title, stem=stem, provenance="\n".join(f"// {line}" for line in provenance),
                       wrapper="\n".join(f"//   {line}" for line in placed or wrapper()), module=module)
    return head + "\n\n".join(parameter_line(parameter) for parameter in found) + "\n" + BODY


def provenance(run_folder, run, samples):
    stamp = run["written"].strftime("%Y-%m-%d %H:%M UTC")
    return [
        "Generated by `clue model` (clue/views/model.py, `make model`); do not edit it by hand. Run: the sign-off run",
        f"in {run_folder} (signoff {run['version']}, SIGNOFF {run['verdict']}, report.json written {stamp}) at "
        f"{run['corner']},",
        f"the schematic operating point at tt, {predict.TEMP} C, {predict.SUPPLY} V and the offset samples of "
        f"{samples}.",
    ]


def derive(run_folder, design_path, targets_path, tables_folder, samples, op_folder, report=print):
    """The model's parameters and its provenance from a sign-off run and the schematic."""
    run = read_run(run_folder)
    offset = mean_offset(samples)
    op, vbias, design = operating_point(design_path, op_folder)
    report(f"clue model: operating point at tt in {op_folder}: gm1 {op['M1']['gm'] * 1e6:.1f} uS, "
           f"IBIAS at {vbias:.4f} V")
    predicted = predicted_poles(design, op, targets_path, tables_folder)
    found = parameters(run, op, vbias, design, predicted, offset, op_bench_range())
    return found, provenance(run_folder, run, samples)


def write(run_folder, design_path, targets_path, tables_folder, samples, out, op_folder, report=print):
    found, lines = derive(run_folder, design_path, targets_path, tables_folder, samples, op_folder, report)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(found, lines))
    for parameter in found:
        report(f"  {parameter.name} = {parameter.value:.6g} {parameter.unit}: {parameter.source}")
    report(f"clue model: wrote {out}")
    return out


# The committed model against the writer's own

def read_parameters(text, where):
    """The value of each parameter of a model's text."""
    found = {}
    for match in re.finditer(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", text, re.MULTILINE):
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError as error:
            raise ModelError(f"{where}: cannot read parameter {name} = {value}") from error
    return found


def body(text):
    """The lines of a model from its first include on, which the header naming the run leaves out."""
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines) if line.startswith("`include")), len(lines))
    return [(number, line) for number, line in enumerate(lines[start:], start + 1)]


def differences(committed, fresh, where, tolerance):
    """Where a committed model is not the writer's text: another equation, parameter or value."""
    found = []
    shape, again = body(committed), body(fresh)
    for (number, ours), (_, theirs) in zip(shape, again):
        if NUMBER.sub("#", ours) != NUMBER.sub("#", theirs):
            found.append(f"{where}:{number}: '{ours.strip()}' is not the writer's '{theirs.strip()}'")
            break
    if len(shape) != len(again):
        found.append(f"{where}: {len(shape)} lines, the writer gives {len(again)}")
    ours, theirs = read_parameters(committed, where), read_parameters(fresh, "the writer's model")
    for name in NAMES:
        if name not in ours:
            found.append(f"{where}: no parameter {name}")
        elif name in theirs and not math.isclose(ours[name], theirs[name], rel_tol=tolerance, abs_tol=1e-15):
            found.append(f"{where}: {name} = {ours[name]:.6g}, the writer gives {theirs[name]:.6g} from this run")
    return found


# The neuron's OTA

NEURON_CELL = "ota_neuron"
NEURON_MODULE = "ota_neuron_behavioural"
NEURON_CARD = "ota_neuron_model"
NEURON_TITLE = "Behavioural model of the neuron's OTA"
SCHEMATIC = "schematic"
SCHEMATIC_BENCHES = ("ac", "step", "offset", "swing")
# The reference and load of the OTA's benches, which the schematic run replaces by the neuron's
BENCH_REFERENCE = "ibias VDD IBIAS 10u"
BENCH_CLOAD = "cload=3p"
# Each row of the schematic run: its bench, the figure that the bench prints and its unit
SCHEMATIC_ROWS = {
    "dc_gain": ("ac", "dc_gain_db", "dB"),
    "ugb": ("ac", "ugb_mhz", "MHz"),
    "phase_margin": ("ac", "pm_deg", "deg"),
    "slew_rise": ("step", "slew_rise_v_us", "V/us"),
    "slew_fall": ("step", "slew_fall_v_us", "V/us"),
    "offset": ("offset", "vos_mv", "mV"),
    "swing_low": ("swing", "vout_low_v", "V"),
    "swing_high": ("swing", "vout_high_v", "V"),
    "supply_current": ("op", "supply_ua", "uA"),
    "saturation_margin": ("op", "sat_margin_mv", "mV"),
}
LOAD_ROW = "load"
INPUTS = "inputs.json"
# The devices whose operating point the writer reads
OP_DEVICES = ("M1", "M2", "M3", "M4", "M5", "M7", "M9", "M11", "MB1")


def neuron_wrapper(name=NEURON_CELL):
    return wrapper(name, NEURON_CARD, NEURON_MODULE)


def bench_load(total):
    """The neuron's load rounded to 0.1 fF, as the decks carry it, F."""
    return round(total * 1e16) / 1e16


def load_text(load):
    return f"{load * 1e15:.1f}f"


def neuron_load(targets_path, tables_folder, design, op):
    """The load that the neuron puts on OUT, added up as `clue size` does with M2's gate at the operating
    point, and the figures that the neuron's sizing works out for its targets."""
    try:
        targets_neuron = neuron.read_neuron(targets_path)
        tables = Tables(tables_folder)
        kit = poles.kit_capacitances()
        step = targets_neuron.step
        membrane = neuron.drawn(neuron.membrane_capacitance(targets_neuron.rate, step), "membrane capacitor")[2]
        flows = neuron.branches(targets_neuron, 0.0)
        comparator = neuron.comparator_gate(targets_neuron, tables.get("pfet", *neuron.TYPICAL[:2]), kit,
                                            flows["comparator"]["MC4"])
        first = neuron.neuron_load(targets_neuron.devices, kit, comparator, 0.0, membrane)
        slew = neuron.reset_slew(step, targets_neuron.slew_share, targets_neuron.reset)
        bandwidth = neuron.reset_bandwidth(step, targets_neuron.error, targets_neuron.slew_share,
                                           targets_neuron.reset)
        supply = neuron.budget(targets_neuron, {name: sum(part.values()) for name, part in flows.items()})

        # Take M2's gate at the operating point's currents, where the sizing takes it at its own
        targets = load_targets(targets_path, neuron.derived(slew, bandwidth, first.total, supply))
        targets = replace(targets, ibias=design.ibias_ua * 1e-6, tail_units=design["M3"].units,
                          fold_units=design["M4"].units)
        correction = gmid.Correction(tables, targets)
        currents = {name: values["id"] for name, values in op.items()}
        bias = poles.points(correction, dict(design.devices), currents, gmid.TYPICAL)
        pair = neuron.gate(design["M2"], bias["M2"], correction.table("nfet", gmid.TYPICAL), kit)
        found = neuron.neuron_load(targets_neuron.devices, kit, comparator, pair, membrane)
    except (SizingError, TableError) as error:
        raise ModelError(str(error)) from error
    return found, neuron.derived(slew, bandwidth, found.total, supply)


# The schematic run of the neuron's OTA

def neuron_bench(bench, ibias_ua, load, benches=ROOT / "benches"):
    """The title and text of one of the OTA's benches with the neuron's reference and load."""
    path = Path(benches) / f"{bench}.sp"
    if not path.is_file():
        raise ModelError(f"{path}: no bench")
    title, text = path.read_text().split("\n", 1)
    for old, new in ((BENCH_REFERENCE, f"ibias VDD IBIAS {ibias_ua:g}u"), (BENCH_CLOAD, f"cload={load_text(load)}")):
        if text.count(old) != 1:
            raise ModelError(f"{path}: '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return title, text


def schematic_deck(bench, ibias_ua, load, pdk_root=None):
    """One of the OTA's benches at tt with the neuron's reference and load, on the cells beside it."""
    title, text = neuron_bench(bench, ibias_ua, load)
    try:
        library = spice.library("tt", pdk_root)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from error
    return "\n".join([title, library, f".temp {predict.TEMP}", ".include cells.spice", text])


def schematic_decks(design_path, load, folder, pdk_root=None):
    """Each bench's folder of the run, laid out as a sign-off run's, with the OTA's schematic and the deck,
    or for the op bench the kit's header."""
    try:
        design = ota_design.load(design_path)
        library = spice.library("tt", pdk_root)
    except (ota_design.DesignError, spice.SpiceError) as error:
        raise ModelError(str(error)) from error
    folders = {}
    for bench in (*SCHEMATIC_BENCHES, "op"):
        where = Path(folder) / "spec" / bench / TYPICAL
        jinja_ota.write(design_path, where / "cells.spice")
        if bench == "op":
            header = [f"* {TYPICAL}", library, f".temp {predict.TEMP}", f".param vdd={predict.SUPPLY:g}"]
            (where / "header.spice").write_text("\n".join(header) + "\n")
        else:
            (where / "run.sp").write_text(schematic_deck(bench, design.ibias_ua, load, pdk_root))
        folders[bench] = where
    return design, folders


def schematic_values(figures, load, path):
    """Write the run's figures as a sign-off run's spec/values.csv."""
    lines = ["row,where,value,unit,netlist", f"{LOAD_ROW},{TYPICAL},{load * 1e15:.6g},fF,{SCHEMATIC}"]
    for row, (_, _, unit) in SCHEMATIC_ROWS.items():
        lines.append(f"{row},{TYPICAL},{figures[row]:.7g},{unit},{SCHEMATIC}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_schematic(run_folder, load):
    """The figures of a schematic run at tt, which must have been made with this load."""
    table = Path(run_folder) / "spec" / "values.csv"
    try:
        values = runs.values(table)
    except runs.RunError as error:
        raise ModelError(str(error)) from error
    figures = {}
    for row in (LOAD_ROW, *SCHEMATIC_ROWS):
        if (row, TYPICAL) not in values:
            raise ModelError(f"{table}: no {row} at {TYPICAL}")
        figures[row] = values[row, TYPICAL]
    if not math.isclose(figures[LOAD_ROW] * 1e-15, load, rel_tol=1e-6):
        raise ModelError(f"{table}: the run has {figures[LOAD_ROW]:g} fF on OUT, the neuron puts "
                         f"{load * 1e15:.1f} fF there; run it again")
    for row in ("ugb", "phase_margin", "slew_rise", "slew_fall", "supply_current", "saturation_margin"):
        if figures[row] <= 0:
            raise ModelError(f"{table}: {row} at {TYPICAL} is {figures[row]:g}, not positive")
    if not 0 < figures["swing_low"] < figures["swing_high"]:
        raise ModelError(f"{table}: swing from {figures['swing_low']:g} V to {figures['swing_high']:g} V")
    return {"corner": TYPICAL, "load": load, "figures": figures}


def write_inputs(run_folder, load, op, vbias, predicted):
    """Keep the load, operating point and predicted poles beside the run's figures, so that the set can be
    written again from the run's folder alone."""
    path = Path(run_folder) / INPUTS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"load": load, "op": op, "vbias": vbias, "predicted": list(predicted)}, indent=1) + "\n")
    return path


def read_inputs(run_folder):
    """The load, operating point, IBIAS and predicted poles kept with a schematic run."""
    path = Path(run_folder) / INPUTS
    found = read_json(path, "no inputs of the run; run `make model-neuron`")
    if not isinstance(found, dict) or set(found) != {"load", "op", "vbias", "predicted"}:
        raise ModelError(f"{path}: not the load, op, vbias and predicted of a run")

    # Check every number that the writer reads
    numbers = [("load", found["load"]), ("vbias", found["vbias"])]
    if not isinstance(found["predicted"], list) or len(found["predicted"]) != 3:
        raise ModelError(f"{path}: predicted must hold the fold, mirror and source poles")
    numbers += [(f"predicted[{index}]", value) for index, value in enumerate(found["predicted"])]
    op = found["op"]
    if not isinstance(op, dict):
        raise ModelError(f"{path}: op is not a table of devices")
    for device in OP_DEVICES:
        values = op.get(device)
        if not isinstance(values, dict):
            raise ModelError(f"{path}: no operating point of {device}")
        for quantity in QUANTITIES:
            numbers.append((f"{device}.{quantity}", values.get(quantity)))
    for name, value in numbers:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {value!r}, not a finite number")
    return found["load"], op, found["vbias"], tuple(found["predicted"])


def neuron_set(run_folder, design_path):
    """The parameters of the neuron's OTA from a schematic run's folder: its figures and its inputs."""
    try:
        design = ota_design.load(design_path)
    except ota_design.DesignError as error:
        raise ModelError(str(error)) from error
    load, op, vbias, predicted = read_inputs(run_folder)
    return neuron_parameters(run_folder, load, op, vbias, design, predicted)


def neuron_parameters(run_folder, load, op, vbias, design, predicted):
    """The parameters of the neuron's OTA from its schematic run and operating point."""
    run = read_schematic(run_folder, load)
    figures = run["figures"]
    offset = (None, 1, figures["offset"] * 1e-3)
    found = parameters(run, op, vbias, design, predicted, offset, op_bench_range(), load, SCHEMATIC)
    sources = {
        "vos": "OUT - INP of the schematic on the offset bench, a follower at VDD/2",
        "vcm_low": f"lowest input of the op bench, over which the schematic keeps "
                   f"{figures['saturation_margin']:.0f} mV of saturation margin",
    }
    return run, [replace(parameter, source=sources.get(parameter.name, parameter.source)) for parameter in found]


def neuron_provenance(run_folder, design_path, load):
    return [
        "Generated by `clue model --neuron` (clue/views/model.py, `make model-neuron`); do not edit it by hand.",
        f"Runs: the ac, step, offset, swing and op benches on the schematic of {design_path} at {TYPICAL} in",
        f"{run_folder}, with the design's reference on IBIAS and the neuron's {load * 1e15:.1f} fF on OUT, and",
        f"the schematic operating point at tt, {predict.TEMP} C, {predict.SUPPLY} V, which {Path(run_folder) / INPUTS} "
        "keeps with the load",
        "and the predicted poles.",
    ]


def render_neuron(found, provenance):
    return render(found, provenance, NEURON_TITLE, NEURON_CELL, neuron_wrapper(), NEURON_MODULE)
