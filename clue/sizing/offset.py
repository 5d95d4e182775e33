"""The offset budget."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from clue.devices.sweep import LENGTHS
from clue.sizing.folded_cascode import bias_units
from clue.sizing.targets import SizingError

GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
# The matched pairs that carry the offset, each named by its first device
PAIRS = ("M1", "M4", "M10")
TYPICAL = ("tt", 27, 3.3)


def coefficients(pdk_root=None):
    """Sigma of VTH times the square root of W L, in V um, from the kit's mismatch parameters."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / GLOBALS
    if not path.is_file():
        raise SizingError(f"{path}: the kit's global model parameters are missing")
    text = path.read_text()
    found = {}
    for device in ("nfet", "pfet"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}_g5v0d10v5\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SizingError(f"{path}: no sw_mm_vth0 for the 5 V {device}")
        found[device] = float(match.group(1))
    return found


def transconductances(correction, devices):
    """gm of M1, M4 and M10 at tt, 27 C and 3.3 V, each at its quiescent current."""
    vdd = TYPICAL[2]
    nfet = correction.table("nfet", TYPICAL)
    pfet = correction.table("pfet", TYPICAL)
    pair = devices["M1"]
    fold = vdd - correction.top
    id_w = pair.current / pair.width
    source = 0.6
    for _ in range(60):
        point = nfet.at_current(pair.length, id_w, fold - source, source)
        new = vdd / 2 - point.vgs
        if abs(new - source) < 1e-4:
            break
        source = new
    else:
        raise SizingError("the source of M1 at tt did not settle")
    load = devices["M4"]
    mirror = devices["M10"]
    return {
        "M1": point["gm"] * pair.width / nfet.width,
        "M4": pfet.at_current(load.length, load.current / load.width, correction.top, 0.0)["gm"] * load.width / pfet.width,
        "M10": nfet.at_current(mirror.length, mirror.current / mirror.width, correction.bottom, 0.0)["gm"]
        * mirror.width / nfet.width,
    }


def budget(devices, gm, matching):
    """Sigma of the input offset in V, and each pair's share of the variance."""
    terms = {}
    for name in PAIRS:
        device = devices[name]
        sigma_vth = matching[device.type] / math.sqrt(device.width * device.length)
        # Count both devices of a pair, each with its own draw
        terms[name] = 2 * (sigma_vth * gm[name] / gm["M1"]) ** 2
    return math.sqrt(sum(terms.values())), terms


def next_length(length):
    longer = [value for value in LENGTHS if value > length + 1e-9]
    return longer[0] if longer else None


def growth(terms, devices, sigma, limit, widened=()):
    """The pair with the greatest share of the variance that can still grow, its next length and the
    factor on its width: lengthened at constant W/L, or for the pairs named in widened, twice as wide
    at its length, which costs its pole less."""
    for name in sorted(terms, key=terms.get, reverse=True):
        length = devices[name].length
        if name in widened:
            return name, length, 2.0
        longer = next_length(length)
        if longer:
            return name, longer, longer / length
    raise SizingError(f"the offset budget of {sigma * 1000:.2f} mV stays over {limit * 1000:.1f} mV "
                      "with every pair at the longest swept length")


def grower(pdk_root=None, report=None, widened=()):
    """The offset step for gmid.correct: grow the pair that carries most variance, lengthened at constant
    W/L or, for the pairs named in widened, widened at constant length."""
    matching = coefficients(pdk_root)

    def grow(correction, devices):
        notes = []
        limit = correction.targets.offset
        for _ in range(12):
            gm = transconductances(correction, devices)
            sigma, terms = budget(devices, gm, matching)
            if report:
                report(f"  offset budget: sigma {sigma * 1000:.2f} mV ("
                       + ", ".join(f"{name} {math.sqrt(share) * 1000:.2f} mV" for name, share in terms.items()) + ")")
            if sigma <= limit:
                notes.append(f"offset budget {sigma * 1000:.2f} mV sigma against {limit * 1000:.1f} mV")
                return devices, notes
            name, length, scale = growth(terms, devices, sigma, limit, widened)
            device = devices[name]
            if length == device.length:
                earlier = re.search(r", widened (\d+) times for the offset$", device.basis)
                total = scale * (int(earlier.group(1)) if earlier else 1)
                basis = device.basis[:earlier.start()] if earlier else device.basis
                devices[name] = replace(device, width=device.width * scale,
                                        basis=basis + f", widened {total:g} times for the offset")
                notes.append(f"{name} widened from {device.width:.0f} um to {device.width * scale:.0f} um at "
                             f"L = {length:g} um for the offset")
            else:
                devices[name] = replace(device, width=device.width * scale, length=length,
                                        basis=device.basis + f", grown to L = {length:g} um for the offset")
                notes.append(f"{name} grown from L = {device.length:g} um to {length:g} um at constant W/L "
                             "for the offset")
            mb8_units = devices["MB8"].units
            devices.update(bias_units(devices, correction.targets, mb8_units))
        raise SizingError("the offset step did not end in 12 steps")

    return grow


# The budget against Monte Carlo

SAMPLES = 200
TOLERANCE = 0.25


def mc_deck(netlist, first, last, pdk_root=None):
    from clue import spice

    lines = [
        "* input offset of the follower at VDD/2, mismatch samples with fixed seeds",
        spice.library("tt_mm", pdk_root),
        f".temp {TYPICAL[1]}",
        f'.include "{Path(netlist).resolve()}"',
        "xdut vdd 0 inp out out ibias ota",
        f"vdd vdd 0 {TYPICAL[2]}",
        "ibias vdd ibias 10u",
        f"vinp inp 0 {TYPICAL[2] / 2}",
        "cload out 0 3p",
        ".control",
        "set num_threads=1",
        f"let sample = {first}",
        f"while sample <= {last}",
        "  setseed $&sample",
        "  reset",
        "  op",
        "  let vos = 1000 * (v(out) - v(inp))",
        '  echo "vos_$&sample = $&vos"',
        "  let sample = sample + 1",
        "end",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sample_sigma(values):
    if len(values) < 2:
        raise SizingError("fewer than two mismatch samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def agreement(budget_sigma, mc_sigma, tolerance=TOLERANCE):
    """The ratio of the Monte Carlo sigma to the budget, and whether it lies within the tolerance."""
    if budget_sigma <= 0 or mc_sigma <= 0:
        raise SizingError("a sigma of zero cannot be compared")
    ratio = mc_sigma / budget_sigma
    return ratio, abs(ratio - 1) <= tolerance


def check(design_path, tables_folder, targets_path, out, samples=SAMPLES, pdk_root=None, report=print):
    from clue import design as design_file
    from clue import spice
    from clue.devices.tables import Tables
    from clue.netlist import jinja_ota
    from clue.sizing.folded_cascode import Sized
    from clue.sizing.currents import from_design
    from clue.sizing.gmid import Correction
    from clue.sizing.targets import load

    design = design_file.load(design_path)
    targets = from_design(load(targets_path), design)
    correction = Correction(Tables(tables_folder), targets)
    currents = {"M1": correction.i3 / 2, "M4": correction.i4, "M10": correction.quiescent}
    devices = {name: Sized(name, design[name].total_width, design[name].l, design[name].units, currents[name])
               for name in PAIRS}
    gm = transconductances(correction, devices)
    sigma, terms = budget(devices, gm, coefficients(pdk_root))
    report(f"clue check-offset: budget for {design_path}: sigma {sigma * 1000:.3f} mV ("
           + ", ".join(f"{name} {math.sqrt(share) * 1000:.2f} mV" for name, share in terms.items()) + ")")

    out = Path(out)
    netlist = jinja_ota.write(design_path, out / "ota.spice")
    # Run the samples in blocks, one ngspice run per core, each sample with its own seed
    jobs = max(1, min(len(os.sched_getaffinity(0)), samples))
    blocks = [(1 + samples * index // jobs, samples * (index + 1) // jobs) for index in range(jobs)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(spice.run, mc_deck(netlist, first, last, pdk_root), out / f"block_{first}", "offset")
                for first, last in blocks]
        printed = {}
        for run in runs:
            printed.update(run.result())
    return verdict(sigma, printed, samples, out, report)


def verdict(budget_sigma, printed, samples, where, report=print):
    """Judge the sigma of the printed offsets, in mV, against the budget in V: 0 if it agrees, 1 if not."""
    values = []
    for sample in range(1, samples + 1):
        key = f"vos_{sample}"
        if key not in printed:
            raise SizingError(f"{where}: sample {sample} printed no offset")
        values.append(printed[key])
    mc = sample_sigma(values) / 1000
    ratio, agrees = agreement(budget_sigma, mc)
    report(f"clue check-offset: {samples} mismatch samples of the schematic at tt give sigma {mc * 1000:.3f} mV, "
           f"mean {sum(values) / len(values):+.3f} mV, worst {max(values, key=abs):+.3f} mV")
    if not agrees:
        report(f"clue check-offset: FAIL, Monte Carlo over budget is {ratio:.2f}, outside 1 +/- {TOLERANCE}")
        return 1
    report(f"clue check-offset: Monte Carlo over budget is {ratio:.2f}, within 1 +/- {TOLERANCE}")
    return 0
