"""Sizing of the leaky integrate-and-fire neuron."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

from clue.design import MIM_SIDE, MIN_L, MIN_W, Device, mim_capacitance
from clue.devices.tables import TableError, Tables
from clue.sizing import currents, design_file, folded_cascode, gmid, offset, poles, run
from clue.sizing.targets import SizingError, load, read

FIELDS = ("rate_khz_per_na", "v_reset", "v_threshold", "reset_ns", "slew_share", "error_mv", "i_low_na",
          "leak_share", "supply_ua", "icmp_ua", "itimer_ua")
DEVICE_KEYS = ("type", "w", "l", "fingers", "units")
TYPES = {
    "MSN": "nfet", "MSP": "pfet", "MLK": "nfet", "MLR": "nfet",
    "MC1": "nfet", "MC2": "nfet", "MC3": "pfet", "MC4": "pfet", "MC5": "pfet", "MC6": "pfet", "MC7": "nfet",
    "MC8": "nfet", "MC9": "nfet", "MC10": "pfet", "MC11": "nfet",
    "MT1": "nfet", "MT2": "nfet", "MT3": "pfet", "MT4": "pfet", "MT5": "pfet", "MT6": "nfet", "MT7": "nfet",
    "INV_N": "nfet", "INV_P": "pfet", "NOR_N": "nfet", "NOR_P": "pfet",
}
GROUPS = (
    ("Reset switch", ("MSN", "MSP")),
    ("Leak across the membrane capacitor and its replica", ("MLK", "MLR")),
    ("Comparator", ("MC1", "MC2", "MC3", "MC4", "MC5", "MC6", "MC7", "MC8", "MC9", "MC10", "MC11")),
    ("Timer", ("MT1", "MT2", "MT3", "MT4", "MT5", "MT6", "MT7")),
    ("Inverter and NOR gate of the logic", ("INV_N", "INV_P", "NOR_N", "NOR_P")),
)

# The load sum, the inverter's threshold and the leak's gm/ID are taken here
TYPICAL = ("tt", 27, 3.3)
# The leak at threshold stays under leak_share x i_low this many sigma up
SIGMAS = 3
# MC6 is taken at this source-drain voltage for its gate capacitance
COMPARATOR_VDS = 1.0
# The load sum is settled once a round moves it by less than this, F
SETTLED = 1e-17
LOAD_ROUNDS = 8
# Input currents at which the rate is printed, A
RATES = ((1e-9, "1 nA"), (100e-9, "100 nA"), (1e-6, "1 uA"))


@dataclass(frozen=True)
class Neuron:
    path: Path
    rate: float          # Hz/A
    v_reset: float       # V
    v_threshold: float   # V
    reset: float         # s
    slew_share: float
    error: float         # V
    i_low: float         # A
    leak_share: float
    row: float           # A
    icmp: float          # A
    itimer: float        # A
    devices: dict

    @property
    def step(self):
        return self.v_reset - self.v_threshold


@dataclass(frozen=True)
class Load:
    """What the neuron puts on OUT: its devices there, those on MEM and the membrane capacitor between."""

    out: float           # F
    mem: float           # F
    membrane: float      # F

    @property
    def feedback(self):
        return self.membrane / (self.membrane + self.mem)

    @property
    def total(self):
        return self.out + self.feedback * self.mem


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}: {key} must be a number, not {value!r}")
    return float(value)


def read_devices(path, tables):
    if not isinstance(tables, dict):
        raise SizingError(f"{path}: no [neuron.device.*] tables")
    missing = [name for name in TYPES if name not in tables]
    if missing:
        raise SizingError(f"{path}: no size for neuron.device.{', '.join(missing)}")
    unknown = [name for name in tables if name not in TYPES]
    if unknown:
        raise SizingError(f"{path}: unknown device neuron.device.{unknown[0]}")
    devices = {}
    for name, kind in TYPES.items():
        table, where = tables[name], f"neuron.device.{name}"
        if not isinstance(table, dict):
            raise SizingError(f"{path}: {where} is not a table")
        for key in DEVICE_KEYS:
            if key not in table:
                raise SizingError(f"{path}: {where}.{key} is missing")
        extra = sorted(set(table) - set(DEVICE_KEYS))
        if extra:
            raise SizingError(f"{path}: unknown key {where}.{extra[0]}")
        if table["type"] != kind:
            raise SizingError(f'{path}: {where}.type must be "{kind}", not {table["type"]!r}')
        w = _number(path, f"{where}.w", table["w"])
        l = _number(path, f"{where}.l", table["l"])
        if w < MIN_W or l < MIN_L:
            raise SizingError(f"{path}: {where} is {w:g}/{l:g} um, under the kit's {MIN_W}/{MIN_L} um")
        counts = []
        for key in ("fingers", "units"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizingError(f"{path}: {where}.{key} must be a whole number of 1 or more, not {value!r}")
            counts.append(value)
        devices[name] = Device(name, kind, w, l, *counts)
    return devices


def read_neuron(path):
    path = Path(path)
    table = read(path).get("neuron")
    if table is None:
        raise SizingError(f"{path}: no [neuron] table, so --neuron has nothing to size")
    if not isinstance(table, dict):
        raise SizingError(f"{path}: [neuron] is not a table")
    unknown = sorted(set(table) - set(FIELDS) - {"device"})
    if unknown:
        raise SizingError(f"{path}: unknown key neuron.{unknown[0]}")

    # Check each field, then the ones that bound each other
    numbers = {}
    for key in FIELDS:
        if key not in table:
            raise SizingError(f"{path}: neuron.{key} is missing")
        numbers[key] = _number(path, f"neuron.{key}", table[key])
        if numbers[key] <= 0:
            raise SizingError(f"{path}: neuron.{key} must be positive, not {table[key]!r}")
    for key in ("slew_share", "leak_share"):
        if not numbers[key] < 1:
            raise SizingError(f"{path}: neuron.{key} must lie between 0 and 1, not {table[key]!r}")
    step = numbers["v_reset"] - numbers["v_threshold"]
    if step <= 0:
        raise SizingError(f"{path}: neuron.v_reset must lie above v_threshold, because OUT ramps down from "
                          "the one to the other")
    if numbers["error_mv"] >= step * 1000:
        raise SizingError(f"{path}: neuron.error_mv must be under the threshold step of {step * 1000:g} mV")

    return Neuron(
        path=path,
        rate=numbers["rate_khz_per_na"] * 1e12,
        v_reset=numbers["v_reset"],
        v_threshold=numbers["v_threshold"],
        reset=numbers["reset_ns"] * 1e-9,
        slew_share=numbers["slew_share"],
        error=numbers["error_mv"] * 1e-3,
        i_low=numbers["i_low_na"] * 1e-9,
        leak_share=numbers["leak_share"],
        row=numbers["supply_ua"] * 1e-6,
        icmp=numbers["icmp_ua"] * 1e-6,
        itimer=numbers["itimer_ua"] * 1e-6,
        devices=read_devices(path, table.get("device")),
    )


def check_levels(neuron, targets):
    """The threshold step must lie inside the OTA's output range and v_reset inside its input range."""
    path = neuron.path
    if not targets.vout_min <= neuron.v_threshold:
        raise SizingError(f"{path}: neuron.v_threshold = {neuron.v_threshold:g} V lies under specification.vout_min "
                          f"= {targets.vout_min:g} V, which the OTA's output must reach")
    if not neuron.v_reset <= targets.vout_max:
        raise SizingError(f"{path}: neuron.v_reset = {neuron.v_reset:g} V lies over specification.vout_max "
                          f"= {targets.vout_max:g} V, which the OTA's output must reach")
    if not targets.vin_min <= neuron.v_reset <= targets.vin_max:
        raise SizingError(f"{path}: neuron.v_reset = {neuron.v_reset:g} V lies outside the input range "
                          f"{targets.vin_min:g} V to {targets.vin_max:g} V, and both inputs of the OTA sit on it")


# The reset

def reset_slew(step, share, reset):
    """V/s that crosses the threshold step within share of the reset."""
    return step / (share * reset)


def reset_bandwidth(step, error, share, reset):
    """The follower's UGB, Hz, that settles the step to error in the rest of the reset."""
    return math.log(step / error) / (2 * math.pi * (1 - share) * reset)


# Capacitors

def membrane_capacitance(rate, step):
    """F that gives rate (Hz/A) over the threshold step."""
    return 1 / (rate * step)


def firing_rate(current, capacitance, step, reset):
    """Hz of the ramp over the step at a constant input current, and the reset."""
    return 1 / (capacitance * step / current + reset)


def timer_capacitance(current, reset, trip):
    """F that the charging current brings to the inverter's threshold in the reset time."""
    return current * reset / trip


def drawn(capacitance, what):
    """Square units of cap_mim_m3_1 for at least the capacitance: units, side and the drawn F."""
    least = mim_capacitance(MIM_SIDE[0], MIM_SIDE[0])
    if capacitance < least:
        raise SizingError(f"the {what} of {capacitance * 1e15:.2f} fF is under the least cap_mim_m3_1, "
                          f"{least * 1e15:.2f} fF at {MIM_SIDE[0]:g} x {MIM_SIDE[0]:g} um")
    units, side = design_file.mim_units(capacitance)
    return units, side, units * mim_capacitance(side, side)


def trip_point(nfet, pfet, inverter_n, inverter_p, vdd):
    """The input at which the inverter's nfet and pfet carry equal currents with the output at the input."""
    def excess(level):
        n = nfet.point(inverter_n.l, level, level)["id"] * inverter_n.total_width / nfet.width
        p = pfet.point(inverter_p.l, vdd - level, vdd - level)["id"] * inverter_p.total_width / pfet.width
        return n - p

    low, high = float(nfet.drain[0]), vdd - float(pfet.drain[0])
    if not excess(low) < 0 < excess(high):
        raise SizingError(f"the inverter of {inverter_n.w:g}/{inverter_n.l:g} um and {inverter_p.w:g}/"
                          f"{inverter_p.l:g} um does not switch between {low:g} V and {high:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return (low + high) / 2


# The leak

def leak_sigma(matching, leak, replica, gm_id):
    """Sigma of the leak's current over its replica's, as a share: each device's VTH draw through gm/ID."""
    return math.hypot(*(matching[device.type] / math.sqrt(device.total_width * device.l)
                        for device in (leak, replica))) * gm_id


def leak_current(share, low, sigma):
    return share * low / (1 + SIGMAS * sigma)


def aspect(device):
    return device.total_width / device.l


def leak_at_threshold(neuron, table, matching):
    """The leak at threshold, A, with its sigma and gm/ID, MLK at the bias it has there; and the VSB used."""
    leak, replica = neuron.devices["MLK"], neuron.devices["MLR"]
    body = min(neuron.v_threshold, float(table.body[-1]))
    current = neuron.leak_share * neuron.i_low
    for _ in range(30):
        try:
            point = table.at_current(leak.l, current / leak.total_width, neuron.step, body)
        except TableError as error:
            raise SizingError(f"{neuron.path}: MLK at threshold: {error}") from error
        sigma = leak_sigma(matching, leak, replica, point.gm_id)
        new = leak_current(neuron.leak_share, neuron.i_low, sigma)
        if abs(new - current) < 1e-6 * new:
            return new, sigma, point.gm_id, body
        current = new
    raise SizingError(f"{neuron.path}: the leak at threshold did not settle")


def floor_digits(value, digits=3):
    """value rounded down to its leading digits, so that a written bound still holds."""
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale * (1 + 1e-12)) * scale


# Supply

def branches(neuron, leak):
    """Every branch of the comparator, timer and leak from VDD, A, with its reference."""
    devices = neuron.devices

    def copy(current, device, reference):
        return current * aspect(devices[device]) / aspect(devices[reference])

    mc2 = copy(neuron.icmp, "MC2", "MC1")
    mt2 = copy(neuron.itimer, "MT2", "MT1")
    reference = leak * aspect(devices["MLR"]) / aspect(devices["MLK"])
    return {
        "comparator": {"IBCMP": neuron.icmp, "MC2": mc2, "MC4": copy(mc2, "MC4", "MC3"),
                       "MC10": copy(mc2, "MC10", "MC3")},
        "timer": {"ITIMER": neuron.itimer, "MT2": mt2, "MT4": copy(mt2, "MT4", "MT3"),
                  "MT7": copy(neuron.itimer, "MT7", "MT1")},
        "leak": {"ILEAK": reference, "MLK": leak},
    }


def amps(value):
    return f"{value * 1e6:.4g} uA"


def whole_supply(parts, row, path):
    """The neuron's supply, A, from its parts; refused over the row."""
    total = sum(parts.values())
    listed = ", ".join(f"{name} {amps(value)}" for name, value in parts.items())
    if total > row * (1 + 1e-9):
        raise SizingError(f"{path}: the neuron takes {total * 1e6:.3f} uA, over the row of supply_ua = "
                          f"{row * 1e6:g} uA ({listed}); lengthen reset_ns, lower the currents of the "
                          "comparator or timer, or raise supply_ua")
    return total


def budget(neuron, others):
    """What the row leaves the OTA, A."""
    rest = neuron.row - sum(others.values())
    if rest <= 0:
        listed = ", ".join(f"{name} {amps(value)}" for name, value in others.items())
        raise SizingError(f"{neuron.path}: the comparator, timer and leak take the whole row of supply_ua = "
                          f"{neuron.row * 1e6:g} uA ({listed}) and leave nothing for the OTA")
    return rest


# The load on OUT

def gate(device, point, table, kit):
    """A gate's capacitance as the poles take it: the table's cgg carried to the width, and both overlaps."""
    return point["cgg"] * device.total_width / table.width + 2 * poles.overlap(device, kit)


def neuron_load(devices, kit, comparator_gate, pair_gate, membrane):
    """The comparator's gate, the switch and the leak on OUT and on MEM; the gate of M2 on MEM."""
    switch = (devices["MSN"], devices["MSP"])
    out = (comparator_gate + sum(poles.junction(device, kit) + poles.overlap(device, kit) for device in switch)
           + poles.junction(devices["MLK"], kit, drain=False))
    mem = (pair_gate + sum(poles.junction(device, kit, drain=False) + poles.overlap(device, kit) for device in switch)
           + poles.junction(devices["MLK"], kit))
    return Load(out, mem, membrane)


def switch_resistance(tables, devices, v_reset, corner):
    """The closed switch at the reset level, from both devices at the least swept VDS. A source further
    above its body than the sweep reaches is taken at the top of the sweep, which reads the resistance
    somewhat low there."""
    process, temp, vdd = corner
    conductance = 0.0
    for name, drive, body in (("MSN", vdd - v_reset, v_reset), ("MSP", v_reset, vdd - v_reset)):
        device = devices[name]
        table = tables.get(device.type, process, temp)
        drain = table.drain[0]
        try:
            point = table.point(device.l, drive, drain, min(body, table.body[-1]))
        except TableError as error:
            raise SizingError(f"{name} closed at {currents.corner_name(corner)}: {error}") from error
        conductance += point["id"] * device.total_width / table.width / drain
    if conductance <= 0:
        raise SizingError(f"the reset switch does not conduct at {currents.corner_name(corner)}")
    return 1 / conductance


def feedback_poles(resistances, load_sum):
    """The closed switch into what hangs on MEM, at each corner (Hz)."""
    return tuple((corner, 1 / (2 * math.pi * resistance * load_sum.mem)) for corner, resistance in resistances.items())


def comparator_gate(neuron, table, kit, tail):
    device = neuron.devices["MC6"]
    try:
        point = table.at_current(device.l, tail / 2 / device.total_width, COMPARATOR_VDS, 0.0)
    except TableError as error:
        raise SizingError(f"{neuron.path}: MC6 at half the comparator's tail: {error}") from error
    return gate(device, point, table, kit)


def pair_gate(tables, targets, corrected, kit):
    """M2's gate, at the bias that the poles give it at tt."""
    devices = folded_cascode.to_devices(corrected)
    correction = gmid.Correction(tables, targets)
    bias = poles.points(correction, devices, poles.device_currents(corrected), TYPICAL)
    return gate(devices["M2"], bias["M2"], correction.table("nfet", TYPICAL), kit)


def derived(slew, bandwidth, load_pf, supply):
    return {"slew_v_us": slew / 1e6, "gb_mhz": bandwidth / 1e6, "load_pf": load_pf * 1e12, "supply_ua": supply * 1e6}


def fF(value):
    return f"{value * 1e15:.1f} fF"


def settle_load(neuron, targets, tables, kit, comparator, membrane, resistances, report):
    """The targets with load_pf and the switch's pole settled against the gate of M2 of the OTA sized for them."""
    own = targets.load - targets.bench_load
    load_sum = neuron_load(neuron.devices, kit, comparator, 0.0, membrane)
    targets = replace(targets, load=own + load_sum.total, bench_load=load_sum.total,
                      feedback=feedback_poles(resistances, load_sum))

    # Start from M2 of the OTA sized without a MIM, because the MIM that the attempts may add
    # grows with the load and OUT alone carries little; an OTA that cannot be sized so starts
    # from no gate, and the rounds decide
    try:
        chosen, _ = currents.choose(targets, tables, report=lambda text: None)
        corrected = gmid.correct(tables, chosen, grow=offset.grower())
        load_sum = neuron_load(neuron.devices, kit, comparator, pair_gate(tables, chosen, corrected, kit), membrane)
        targets = replace(targets, load=own + load_sum.total, bench_load=load_sum.total,
                          feedback=feedback_poles(resistances, load_sum))
    except (SizingError, TableError):
        pass
    for count in range(1, LOAD_ROUNDS + 1):
        chosen, _, _, corrected, _ = run.stable(targets, tables, kit, report=lambda text: None)
        new = neuron_load(neuron.devices, kit, comparator, pair_gate(tables, chosen, corrected, kit), membrane)
        pair = folded_cascode.to_devices(corrected)["M2"]
        report(f"  round {count}: load_pf {fF(load_sum.total)} gives I3 = {corrected.figures['i3'] * 1e6:g} uA, "
               f"{chosen.mim * 1e12:.2f} pF of MIM at OUT and M2 of {pair.total_width:g}/{pair.l:g} um, so load_pf "
               f"{fF(new.total)} "
               f"(OUT {fF(new.out)}, MEM {fF(new.mem)} through {new.membrane * 1e12:.3f} pF)")
        if abs(new.total - load_sum.total) < SETTLED:
            return targets, new
        load_sum = new
        targets = replace(targets, load=own + new.total, bench_load=new.total,
                          feedback=feedback_poles(resistances, new))
    raise SizingError(f"{neuron.path}: the load on OUT did not settle in {LOAD_ROUNDS} rounds")


def both_states(tables, targets, corrected, kit, load_sum, report):
    """The predicted phase margin with the switch closed and while the membrane integrates."""
    devices = folded_cascode.to_devices(corrected)
    correction = gmid.Correction(tables, targets)
    flowing = poles.device_currents(corrected)
    node = targets.load - targets.bench_load + load_sum.out
    states = (("switch closed, MEM on OUT", node + load_sum.mem, targets.feedback),
              ("integrating, through the feedback factor", node / load_sum.feedback + load_sum.mem, ()))
    least = {}
    for name, load_value, feedback in states:
        found = poles.margins(correction, devices, flowing, load_value, kit, currents.CORNERS, feedback)
        corner = min(found, key=lambda key: found[key].phase_margin)
        least[name] = found[corner].phase_margin
        report(f"  {name}: {load_value * 1e12:.3f} pF, phase margin {found[corner].phase_margin:.1f} deg at "
               f"{currents.corner_name(corner)}, UGB {found[corner].ugb / 1e6:.1f} MHz")
        if found[corner].phase_margin < run.PM_TARGET:
            raise SizingError(f"{targets.path}: {name}, the predicted phase margin is "
                              f"{found[corner].phase_margin:.1f} deg at {currents.corner_name(corner)}, "
                              f"under {run.PM_TARGET:g} deg")
    return least


# The design file

def text(neuron, ibias, leak_port, membrane, timer, ota_path, source):
    lines = [
        "# Leaky integrate-and-fire neuron, sizes",
        "#",
        f"# Generated by `clue size` from {source} and the device sweeps; edit the",
        "# targets or the sizing, not this file.  Each device is `units` repeated",
        "# instances of one unit of `fingers` fingers, each finger `w` um wide and",
        "# `l` um long.",
        "",
        "# The neuron's OTA",
        "[ota]",
        f'design = "{ota_path}"',
        'cell = "ota_neuron"',
        "",
        "# Levels and currents that the testbenches feed into the ports",
        "[ports]",
        f"v_reset = {neuron.v_reset!r}",
        f"v_threshold = {neuron.v_threshold!r}",
        f"ibias_ua = {ibias * 1e6:g}",
        f"icmp_ua = {neuron.icmp * 1e6:g}",
        f"itimer_ua = {neuron.itimer * 1e6:g}",
        f"ileak_na = {leak_port * 1e9:g}",
    ]
    for title, table, (units, side, _) in (("Membrane capacitor, MEM to OUT", "membrane", membrane),
                                           ("Timing capacitor, CT to VSS", "timer_cap", timer)):
        lines += ["", f"# {title}", f"[{table}]", f"units = {units}", f"w = {side:g}", f"l = {side:g}"]
    for title, names in GROUPS:
        lines += ["", f"# {title}"]
        for name in names:
            device = neuron.devices[name]
            lines += [f"[device.{name}]", f'type = "{device.type}"', f"w = {device.w:g}", f"l = {device.l:g}",
                      f"fingers = {device.fingers}", f"units = {device.units}", ""]
        lines.pop()
    return "\n".join(lines) + "\n"


def write(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path


def size(targets_path, tables_folder, out, square_law_out, neuron_out, report=print):
    neuron = read_neuron(targets_path)
    tables = Tables(tables_folder)
    kit = poles.kit_capacitances()
    matching = offset.coefficients()
    nfet = tables.get("nfet", *TYPICAL[:2])
    pfet = tables.get("pfet", *TYPICAL[:2])
    step = neuron.step

    # Work out the slew and UGB of the reset
    report("clue size: the neuron's reset")
    slew = reset_slew(step, neuron.slew_share, neuron.reset)
    bandwidth = reset_bandwidth(step, neuron.error, neuron.slew_share, neuron.reset)
    report(f"  OUT crosses the {step:g} V step in {neuron.slew_share:g} of the {neuron.reset * 1e9:g} ns reset: "
           f"slew {slew / 1e6:.2f} V/us")
    report(f"  the rest of the reset settles it to {neuron.error * 1e3:g} mV: UGB ln({step:g} V / "
           f"{neuron.error * 1e3:g} mV) / (2 pi x {(1 - neuron.slew_share) * neuron.reset * 1e9:g} ns) = "
           f"{bandwidth / 1e6:.2f} MHz")

    # Draw the membrane and timing capacitors
    report("clue size: the membrane and timing capacitors")
    wanted = membrane_capacitance(neuron.rate, step)
    try:
        membrane = drawn(wanted, "membrane capacitor")
    except SizingError as error:
        raise SizingError(f"{neuron.path}: {error}; lower rate_khz_per_na or the threshold step") from error
    report(f"  membrane 1 / ({neuron.rate / 1e12:g} kHz/nA x {step:g} V) = {wanted * 1e12:.3f} pF, drawn as "
           f"{membrane[0]} x {membrane[1]:g} x {membrane[1]:g} um = {membrane[2] * 1e12:.3f} pF")
    rates = [f"{firing_rate(current, membrane[2], step, neuron.reset) / 1e3:.1f} kHz at {label}"
             for current, label in RATES]
    report(f"  rate with the reset: {', '.join(rates)}")
    devices = neuron.devices
    charge = branches(neuron, 0.0)["timer"]["MT4"]
    try:
        trip = trip_point(nfet, pfet, devices["INV_N"], devices["INV_P"], TYPICAL[2])
    except TableError as error:
        raise SizingError(f"{neuron.path}: the inverter's threshold: {error}") from error
    wanted = timer_capacitance(charge, neuron.reset, trip)
    try:
        timer = drawn(wanted, "timing capacitor")
    except SizingError as error:
        raise SizingError(f"{neuron.path}: {error}; lengthen reset_ns or raise itimer_ua") from error
    report(f"  timer {charge * 1e6:.3g} uA x {neuron.reset * 1e9:g} ns / {trip:.3f} V, the inverter's threshold at "
           f"tt, 27 C and {TYPICAL[2]:g} V = {wanted * 1e15:.1f} fF, drawn as {timer[0]} x {timer[1]:g} x "
           f"{timer[1]:g} um = {timer[2] * 1e15:.1f} fF")

    # Set the leak at threshold
    report("clue size: the leak at threshold")
    leak, sigma, gm_id, body = leak_at_threshold(neuron, nfet, matching)
    leak = floor_digits(leak)
    leak_port = floor_digits(leak * aspect(devices["MLR"]) / aspect(devices["MLK"]))
    draws = " and ".join(f"{matching['nfet'] / math.sqrt(devices[name].total_width * devices[name].l) * 1e3:.2f} mV"
                         for name in ("MLK", "MLR"))
    report(f"  MLK over MLR: sigma VTH {draws} from {matching['nfet'] * 1e3:g} mV um, gm/ID {gm_id:.2f} /V from the "
           f"tables at the leak with VSB {body:g} V, so sigma {sigma:.1%}")
    report(f"  leak {neuron.leak_share:g} x {neuron.i_low * 1e9:g} nA / (1 + {SIGMAS} x {sigma:.3f}) = "
           f"{leak * 1e9:.4g} nA, ILEAK {leak_port * 1e9:g} nA")

    # Hand the OTA what the row leaves it
    report("clue size: the supply left for the OTA")
    flows = branches(neuron, leak)
    others = {name: sum(part.values()) for name, part in flows.items()}
    for name, part in flows.items():
        report(f"  {name} {amps(others[name])}: " + ", ".join(f"{key} {amps(value)}" for key, value in part.items()))
    supply = budget(neuron, others)
    report(f"  the OTA may take {amps(supply)} of the {neuron.row * 1e6:g} uA row")

    # Settle the load on OUT
    report("clue size: the load on OUT")
    tail = flows["comparator"]["MC4"]
    comparator = comparator_gate(neuron, pfet, kit, tail)
    first = neuron_load(devices, kit, comparator, 0.0, membrane[2])
    targets = load(targets_path, derived(slew, bandwidth, first.total, supply))
    check_levels(neuron, targets)
    report(f"  MC6 at {amps(tail / 2)}, half the comparator's tail: {fF(comparator)} of gate on OUT")
    resistances = {corner: switch_resistance(tables, devices, neuron.v_reset, corner) for corner in currents.CORNERS}
    worst = max(resistances, key=resistances.get)
    report(f"  the closed switch at {neuron.v_reset:g} V: {resistances[worst] / 1e3:.2f} kohm at most, at "
           f"{currents.corner_name(worst)}")
    try:
        targets, load_sum = settle_load(neuron, targets, tables, kit, comparator, membrane[2], resistances, report)
        targets, square, corrected = run.sized(targets, tables, kit, report)
    except SizingError as error:
        raise SizingError(f"{error} (for the neuron, slew_v_us and gb_mhz come from reset_ns, slew_share and "
                          f"error_mv, load_pf is the load sum and supply_ua = {supply * 1e6:.4g} uA is the row "
                          "less the comparator, timer and leak)") from error

    # Check the loop in both states and the whole supply
    report("clue size: the loop in both states")
    both_states(tables, targets, corrected, kit, load_sum, report)
    drains = folded_cascode.to_devices(corrected)
    own = sum(poles.junction(drains[name], kit) + poles.overlap(drains[name], kit) for name in ("M7", "M9"))
    own_pf = targets.load - targets.bench_load - targets.mim
    report(f"  the drains of M7 and M9 put {fF(own)} on OUT, and own_pf is {fF(own_pf)}")
    report("clue size: the neuron's supply")
    parts = {"OTA": corrected.figures["supply"], **others}
    total = whole_supply(parts, neuron.row, neuron.path)
    report(f"  {total * 1e6:.1f} uA of the {neuron.row * 1e6:g} uA row: "
           + ", ".join(f"{name} {amps(value)}" for name, value in parts.items()))
    report("clue size: the OTA as written")
    run.summary(corrected, targets, report)

    source = targets.path.as_posix()
    return [
        design_file.write(corrected, targets, out, source),
        design_file.write(square, targets, square_law_out, source),
        write(neuron_out, text(neuron, targets.ibias, leak_port, membrane, timer, Path(out).as_posix(), source)),
    ]
