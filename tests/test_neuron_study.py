"""Tests of the neuron study."""

import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from clue import neuron_study as study
from clue.design import mim_capacitance

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "neuron" / "standin.spice"
OTA_OFFSET = ROOT / "tests" / "cases" / "study" / "ota_offset.spice"
LIMITS = ROOT / "signoff" / "neuron.limits.toml"
TYPICAL = study.condition_named(study.TYPICAL)

# The stand-in's membrane, the level left by its resets, its reset time and its own supply
MEMBRANE = 1e-12
LEFT = 12e-3
RESET = 0.2e-12 * 1.0 / 2e-6
OWN = 40e-6
PUMP = 100e-12
BIAS = 5e-6 + 1e-6 + 2e-6 + 0.0591e-9


def standin_period(current, step=1.0):
    return MEMBRANE * (step + LEFT) / current + RESET


def standin_with_ota(tmp_path):
    """The stand-in with its ideal amplifier moved into an ota_neuron cell."""
    text = STANDIN.read_text()
    old = "eota OUT VSS VRST MEM 1e6"
    assert text.count(old) == 1
    text = text.replace(old, "xota VDD VSS VRST MEM OUT IBIAS ota_neuron")
    text += "\n.subckt ota_neuron VDD VSS INP INN OUT IBIAS\neamp OUT VSS INP INN 1e6\n.ends ota_neuron\n"
    path = tmp_path / "standin_ota.spice"
    path.write_text(text)
    return path


def run_study(tmp_path, netlist=STANDIN, currents=(100,), samples=0, **options):
    lines = []
    status = study.run(tmp_path / "study", tmp_path / "rate.png", netlist=netlist, conditions=[TYPICAL],
                       currents=currents, samples=samples, jobs=2, report=lines.append, **options)
    print("\n".join(lines))
    return status, lines


def rows(path):
    with Path(path).open(newline="") as handle:
        return list(csv.DictReader(handle))


def point(current, deviation, name="tt_3v3_27c"):
    """A point of the study whose rate lies the given share from its hand line."""
    hand = 1e3 * current
    return study.Point(study.condition_named(name), current, hand * (1 + deviation), 1e-4, hand, hand,
                       study.Plan(1e-9, 1e-6))


# The command in CI

def test_the_short_study_runs_end_to_end(tmp_path):
    command = [sys.executable, "-m", "clue.cli", "neuron-study", "--short", "--jobs", "2",
               "--out", str(tmp_path / "study"), "--plot", str(tmp_path / "rate.png")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # Each run went in the kit's compatibility mode
    for current in study.SHORT_CURRENTS_NA:
        init = tmp_path / "study" / "runs" / study.TYPICAL / study.label(current) / ".spiceinit"
        assert "set ngbehavior=hsa" in init.read_text()
        assert "Compatibility modes selected: hs a" in init.with_name("run.log").read_text()

    # Hold each rate to its row of the specification and to the hand line
    found = rows(tmp_path / "study" / "rate.csv")
    assert [(row["condition"], float(row["current_na"])) for row in found] == \
        [(study.TYPICAL, current) for current in study.SHORT_CURRENTS_NA]
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    hand = study.hand_line()
    for row in found:
        current = float(row["current_na"])
        name = {1: "rate_1n", 100: "rate_100n", 1000: "rate_1u"}[current]
        rate = float(row["rate_khz"])
        print(f"{current:g} nA: {rate:.4g} kHz, {hand.rate(current * 1e-9) / 1e3:.4g} kHz by hand")
        assert limits[name]["min"] <= rate <= limits[name]["max"]
        assert rate == pytest.approx(hand.rate(current * 1e-9) / 1e3, rel=study.WITHIN)
        assert float(row["energy_pj"]) == pytest.approx(3.3 * float(row["supply_ua"]) / rate * 1e3, rel=1e-3)
    assert (tmp_path / "rate.png").read_bytes().startswith(b"\x89PNG")
    assert "within 10 % of the nominal hand line" in result.stdout


# The hand line and the plan of each run

def test_the_hand_line_by_hand():
    hand = study.hand_line()
    capacitance = mim_capacitance(22.2, 22.2)
    print(f"C = {hand.capacitance * 1e12:.4f} pF, dV = {hand.step:g} V, t_reset = {hand.reset * 1e9:g} ns")
    assert hand.capacitance == pytest.approx(capacitance, rel=1e-12)
    assert (hand.step, hand.reset) == (pytest.approx(1.0), pytest.approx(75e-9))

    # The sizing's own figures: 1.0 kHz at 1 nA, 99.0 kHz at 100 nA and 928.0 kHz at 1 uA
    for current, rate in ((1e-9, 1.0), (100e-9, 99.0), (1e-6, 928.0)):
        assert hand.rate(current) / 1e3 == pytest.approx(1 / (capacitance * 1.0 / current + 75e-9) / 1e3)
        assert round(hand.rate(current) / 1e3, 1) == rate

    # A capacitor 12 % larger lowers the ramp's share of the rate by as much
    assert hand.rate(1e-9, 1.12 * capacitance) == pytest.approx(1 / (1.12 * capacitance / 1e-9 + 75e-9))


@pytest.mark.parametrize("current, step_ns", [(0.3, 100), (1, 100), (2, 50), (10, 10), (99, 1), (100, 1),
                                              (2000, 1)])
def test_each_run_gets_its_step_from_the_hand_period(current, step_ns):
    hand = study.hand_line()
    found = study.plan(hand, current * 1e-9)
    print(f"{current:g} nA: step {found.step * 1e9:g} ns, stop {found.stop * 1e6:.4g} us")
    assert found.step == pytest.approx(step_ns * 1e-9)
    assert study.plan(hand, current * 1e-9, finer=10).step == pytest.approx(step_ns * 1e-10)

    # The fifth spike falls within the run at the high capacitance of ss, with the leak taken off the input
    slowest = hand.period(current * 1e-9 - hand.leak, 1.125 * hand.capacitance)
    assert found.stop > study.LAST_SPIKE * slowest


# The range within 10 %

RANGE_POINTS = [
    *(point(current, deviation) for current, deviation in
      ((1, -0.1001), (2, -0.0999), (3, 0.05), (5, 0.0999), (10, 0.1001), (20, 0.02))),
    *(point(current, deviation, "ss_3v0_125c") for current, deviation in
      ((1, 0.0), (2, 0.0), (3, -0.0999), (5, 0.0999), (10, 0.0), (20, 0.0))),
]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_the_held_range_ends_just_inside_ten_percent(order):
    points = RANGE_POINTS if order == "forward" else RANGE_POINTS[::-1]
    found = study.held_range(points)
    print(f"held from {found}")
    assert found == (2, 5)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_a_point_just_past_ten_percent_at_either_end_narrows_the_range(order):
    for moved, expected in (((2, -0.1001), (3, 5)), ((5, 0.1001), (2, 3))):
        points = [point(current, moved[1] if current == moved[0] else deviation)
                  for current, deviation in ((1, 0.2), (2, -0.0999), (3, 0.0), (5, 0.0999), (10, -0.2))]
        points = points if order == "forward" else points[::-1]
        print(f"{moved}: {study.held_range(points)}")
        assert study.held_range(points) == expected


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_the_longest_held_run_wins_and_of_equal_runs_the_lower(order):
    longer = [point(current, deviation) for current, deviation in
              ((1, 0.0), (2, 0.2), (3, 0.0), (5, 0.0), (10, 0.2), (20, 0.0))]
    equal = [point(current, deviation) for current, deviation in
             ((1, 0.0), (2, 0.0), (3, 0.2), (5, 0.0), (10, 0.0))]
    for points, expected in ((longer, (3, 5)), (equal, (1, 2))):
        points = points if order == "forward" else points[::-1]
        assert study.held_range(points) == expected


def test_no_held_current_gives_no_range():
    assert study.held_range([point(1, 0.11), point(2, -0.11)]) is None
    assert study.range_text(None) == "no current"


def test_the_range_at_each_corner_capacitance_is_judged_apart():
    # The rate lies 11 % under the nominal line but on the line at its own capacitance
    points = [study.Point(TYPICAL, current, 0.89e3 * current, 1e-4, 1e3 * current, 0.89e3 * current,
                          study.Plan(1e-9, 1e-6)) for current in (1, 2, 3)]
    assert study.held_range(points) is None
    assert study.held_range(points, key="corner_deviation") == (1, 3)


def test_a_missing_or_garbled_point_fails_the_range():
    with pytest.raises(study.StudyError, match="no point at 2 nA for ss_3v0_125c"):
        study.held_range([point(1, 0.0), point(2, 0.0), point(1, 0.0, "ss_3v0_125c")])
    with pytest.raises(study.StudyError, match="not a number"):
        study.held_range([point(1, 0.0), point(2, math.nan)])
    with pytest.raises(study.StudyError, match="no points"):
        study.held_range([])


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_the_farthest_point_by_magnitude(order):
    points = [point(1, 0.05), point(2, -0.08), point(3, 0.07)]
    points = points if order == "forward" else points[::-1]
    assert study.farthest(points).current == 2


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_the_least_and_greatest_deviation_at_each_current(order):
    points = [point(1, 0.02), point(1, -0.03, "ss_3v0_125c"), point(1, 0.05, "ff_3v6_m40c"),
              point(2, -0.01), point(2, -0.011, "ss_3v0_125c")]
    points = points if order == "forward" else points[::-1]
    found = {current: (least.condition.name, greatest.condition.name)
             for current, (least, greatest) in study.extremes(points).items()}
    print(found)
    assert found == {1: ("ss_3v0_125c", "ff_3v6_m40c"), 2: ("ss_3v0_125c", "tt_3v3_27c")}
    assert list(found) == [1, 2]


# Mismatch spread and energy

def test_the_spread_by_hand():
    mean, sigma, share = study.spread([98.0, 100.0, 102.0])
    assert (mean, sigma, share) == (pytest.approx(100.0), pytest.approx(2.0), pytest.approx(0.02))
    with pytest.raises(study.StudyError, match="fewer than two"):
        study.spread([100.0])
    with pytest.raises(study.StudyError, match="no positive rate"):
        study.spread([100.0, math.nan])


def test_the_energy_per_spike_by_hand():
    found = study.Point(TYPICAL, 100, 99.4e3, 114.4e-6, 99e3, 99e3, study.Plan(1e-9, 1e-6))
    assert found.energy == pytest.approx(3.3 * 114.4e-6 / 99.4e3)


# Runs on the stand-in

def test_the_study_on_the_stand_in_matches_its_hand_figures(tmp_path):
    status, lines = run_study(tmp_path, currents=(100, 1000))
    assert status == 0
    for row in rows(tmp_path / "study" / "rate.csv"):
        current = float(row["current_na"]) * 1e-9
        period = standin_period(current)
        supply = BIAS + OWN + PUMP * 3.3 / period
        print(f"{row['current_na']} nA: {row['rate_khz']} kHz and {row['supply_ua']} uA, "
              f"{1 / period / 1e3:.5g} kHz and {supply * 1e6:.5g} uA by hand")
        assert float(row["rate_khz"]) == pytest.approx(1 / period / 1e3, rel=0.005)
        assert float(row["supply_ua"]) == pytest.approx(supply * 1e6, rel=0.005)
        assert float(row["energy_pj"]) == pytest.approx(3.3 * supply * period * 1e12, rel=0.01)
    assert (tmp_path / "rate.png").is_file()


def test_the_mismatch_samples_are_written_and_spread(tmp_path):
    status, lines = run_study(tmp_path, currents=(1000,), samples=2)
    assert status == 0
    samples = rows(tmp_path / "study" / "mismatch.csv")
    assert [(row["current_na"], row["seed"]) for row in samples] == [("1", "1"), ("1", "2"), ("100", "1"),
                                                                    ("100", "2")]
    for row in samples:
        period = standin_period(float(row["current_na"]) * 1e-9)
        assert float(row["rate_khz"]) == pytest.approx(1 / period / 1e3, rel=0.005)
    deck = (tmp_path / "study" / "mismatch" / "100n" / "sample_2" / "run.sp").read_text()
    assert ".param MC_MM_SWITCH=1" in deck and ".option seed=2" in deck
    assert sum("2 mismatch samples" in line and "sigma/mean" in line for line in lines) == 2
    assert any("no energy per spike at 100 nA" in line for line in lines)


def test_a_run_whose_measure_fails_fails_the_study(tmp_path):
    # Tie the comparator's inputs so that the stand-in never sets its latch
    text = STANDIN.read_text()
    assert "sset VDD Q VTH OUT" in text
    silent = tmp_path / "silent.spice"
    silent.write_text(text.replace("sset VDD Q VTH OUT", "sset VDD Q VSS VDD"))
    status, lines = run_study(tmp_path, netlist=silent)
    assert status == 1
    assert any("tt_3v3_27c 100 nA: FAILED" in line and "measure" in line for line in lines)
    assert lines[-1].startswith("clue neuron-study: FAIL")
    assert not (tmp_path / "study" / "rate.csv").exists()


def test_the_ota_model_takes_the_place_of_the_cell(tmp_path):
    netlist = standin_with_ota(tmp_path)
    status, _ = run_study(tmp_path / "cell", netlist=netlist)
    assert status == 0
    status, lines = run_study(tmp_path / "model", netlist=netlist, ota_model=OTA_OFFSET)
    assert status == 0

    # The model's 100 mV of offset shortens the ramp by a tenth
    for where, step in (("cell", 1.0), ("model", 0.9)):
        found = float(rows(tmp_path / where / "study" / "rate.csv")[0]["rate_khz"])
        hand = 1 / standin_period(100e-9, step) / 1e3
        print(f"{where}: {found:.5g} kHz, {hand:.5g} kHz by hand")
        assert found == pytest.approx(hand, rel=0.005)
    included = (tmp_path / "model" / "study" / "neuron.spice").read_text()
    assert "ota_neuron" in included and ".subckt ota_neuron" not in included.lower()


def test_the_compiled_models_are_loaded_before_the_circuit(tmp_path):
    osdi = tmp_path / "ota.osdi"
    osdi.write_bytes(b"")
    title, circuit = study.bench_circuit()
    included = study.cells(standin_with_ota(tmp_path), tmp_path / "study", OTA_OFFSET, [osdi])
    deck = study.rate_deck(title, circuit, [], included, TYPICAL, 100, study.Plan(1e-9, 1e-6), 2.0, [osdi])
    assert f"\n.control\npre_osdi {osdi.resolve()}\nset num_threads=1\n" in deck
    assert f'.include "{OTA_OFFSET.resolve()}"' in deck


# Missing or garbled inputs

def without(path, old, tmp_path, new=""):
    text = Path(path).read_text()
    assert old in text, old
    copy = tmp_path / Path(path).name
    copy.write_text(text.replace(old, new))
    return copy


@pytest.mark.parametrize("case", ["netlist", "bench input", "bench control", "membrane", "reset time",
                                  "model without the cell", "model", "osdi", "osdi alone", "condition",
                                  "current", "samples", "kit", "kit models"])
def test_a_missing_or_garbled_input_fails(tmp_path, case):
    options = {}
    message = {
        "netlist": "no neuron netlist",
        "bench input": "'iin 0 MEM dc 100n' 0 times",
        "bench control": "'.control' 0 times",
        "membrane": "membrane",
        "reset time": "no \\[neuron\\] reset_ns",
        "model without the cell": "subcircuit ota_neuron 0 times",
        "model": "no OTA model",
        "osdi": "no compiled model",
        "osdi alone": "--osdi needs --ota-model",
        "condition": "unknown condition tt_3v3_25c",
        "current": "positive number of nA",
        "samples": "--samples must be 0 or 2 or more",
        "kit": "the kit's ngspice start-up file is missing",
        "kit models": "the kit's model file is missing",
    }[case]
    currents = (100,)
    if case == "netlist":
        options["netlist"] = tmp_path / "missing.spice"
    elif case == "bench input":
        options["bench"] = without(study.BENCH, "iin 0 MEM dc 100n", tmp_path, "iin 0 MEM dc 1u")
    elif case == "bench control":
        options["bench"] = without(study.BENCH, ".control\n", tmp_path)
    elif case == "membrane":
        options["design"] = without(study.DESIGN, "[membrane]", tmp_path, "[membranes]")
    elif case == "reset time":
        options["targets"] = without(study.TARGETS, "reset_ns = ", tmp_path, "reset_us = ")
    elif case == "model without the cell":
        options["ota_model"] = without(OTA_OFFSET, ".subckt ota_neuron", tmp_path, ".subckt ota_model")
    elif case == "model":
        options["ota_model"] = tmp_path / "missing_model.spice"
    elif case == "osdi":
        options.update(ota_model=OTA_OFFSET, osdi=[tmp_path / "missing.osdi"])
    elif case == "osdi alone":
        (tmp_path / "ota.osdi").write_bytes(b"")
        options["osdi"] = [tmp_path / "ota.osdi"]
    elif case == "condition":
        with pytest.raises(study.StudyError, match=message):
            study.condition_named("tt_3v3_25c")
        return
    elif case == "current":
        currents = (100, math.nan)
    elif case == "samples":
        options["samples"] = 1
    elif case == "kit":
        options["pdk_root"] = tmp_path
    elif case == "kit models":
        init = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "spinit"
        init.parent.mkdir(parents=True)
        init.write_text("set ngbehavior=hsa\n")
        options["pdk_root"] = tmp_path
    if case == "model without the cell" or case in ("model", "osdi"):
        options["netlist"] = standin_with_ota(tmp_path)
    options.setdefault("netlist", STANDIN)
    with pytest.raises(study.StudyError, match=message) as failed:
        study.run(tmp_path / "study", tmp_path / "rate.png", conditions=[TYPICAL], currents=currents,
                  **{"samples": 0, **options}, jobs=2, report=print)
    print(failed.value)
    assert not list((tmp_path / "study").glob("runs/*"))


def test_the_kit_start_up_file_missing_or_without_its_mode_fails(tmp_path):
    with pytest.raises(study.StudyError, match="start-up file is missing"):
        study.kit_init(tmp_path)
    init = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    init.parent.mkdir(parents=True)
    init.write_text("set ng_nomodcheck\n")
    with pytest.raises(study.StudyError, match="no 'set ngbehavior=hsa'"):
        study.kit_init(tmp_path)
    init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    assert "ngbehavior=hsa" in study.kit_init(tmp_path)


def test_the_deck_starts_mem_and_out_at_the_reset_level():
    title, circuit = study.bench_circuit()
    deck = study.rate_deck(title, circuit, [], [], TYPICAL, 100, study.Plan(1e-9, 1e-6), 2.0)
    start = [line for line in deck.splitlines() if line.startswith(".ic ")]
    assert start == [".ic v(mem)=2 v(xdut.out)=2 v(xdut.q)=3 v(xdut.xt.ct)=0"]


def test_a_netlist_without_the_ota_cell_fails_the_model(tmp_path):
    with pytest.raises(study.StudyError, match="subcircuit ota_neuron 0 times"):
        study.cells(STANDIN, tmp_path / "study", OTA_OFFSET)


def test_a_log_without_a_figure_or_with_a_garbled_one_fails(tmp_path):
    deck = "* figures\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"rate_khz = {rate}\"\n{supply}.endc\n.end\n"
    cases = {
        "missing": (deck.format(rate="99.5", supply=""), "no supply_ua printed"),
        "negative": (deck.format(rate="-99.5", supply="echo \"supply_ua = 114\"\n"), "rate_khz = -99.5, not"),
        "garbled": (deck.format(rate="99.5x", supply="echo \"supply_ua = 114\"\n"), "cannot read"),
    }
    for name, (text, message) in cases.items():
        job = study.Job("rate", TYPICAL, 100, tmp_path / name, text, 1)
        with pytest.raises(study.spice.SpiceError, match=message):
            study.run_figures(job)


def test_the_corners_take_the_kit_files_that_signoff_takes():
    for name, fet, level, rescap in (("tt_3v3_27c", "tt", "nom", "res_typical__cap_typical"),
                                     ("ss_3v0_125c", "ss", "high", "res_high__cap_high"),
                                     ("ff_3v6_m40c", "ff", "low", "res_low__cap_low")):
        head = "\n".join(study.kit_head(study.condition_named(name)))
        for part in (f"parameters_fet_{fet}.spice", f"parameters_res_{level}.spice",
                     f"parameters_cap_{level}.spice", f"corners/{fet}.spice", f"rescap/{rescap}.spice",
                     f"rescap/{rescap}__lin.spice", ".param MC_MM_SWITCH=0"):
            assert part in head, (name, part)
        assert f".temp {study.condition_named(name).temperature:g}" in head
    assert ".param MC_MM_SWITCH=1" in "\n".join(study.kit_head(TYPICAL, mismatch=True, seed=7))
    assert ".option seed=7" in "\n".join(study.kit_head(TYPICAL, mismatch=True, seed=7))
    assert len(study.GRID) == 27 and len({condition.name for condition in study.GRID}) == 27
