"""Tests of the lif benches."""

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from clue import neuron_design, spice
from clue.design import mim_capacitance
from clue.netlist import jinja_neuron, jinja_ota

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lif.sp"
STANDIN = ROOT / "tests" / "cases" / "neuron" / "standin.spice"
DESIGN = ROOT / "design" / "neuron.toml"
TARGETS = ROOT / "design" / "neuron_targets.toml"
LIMITS = ROOT / "signoff" / "neuron.limits.toml"
NETLIST = ROOT / "build" / "neuron" / "neuron.spice"
FAULTS = ROOT / "tests" / "faults"
VDD = 3.3

# The stand-in's membrane, timer, the level left by its resets and its own supply
MEMBRANE = 1e-12
TIMER_CAP = 0.2e-12
TIMER_STEP = 1.0
LEFT = 12e-3
OWN = 40e-6
PUMP = 100e-12

# The bench reads the membrane 5 ns after each reset, at 100 nA
READ_DELAY = 5e-9
READ_CURRENT = 100e-9
TOLERANCE = 0.005

# The three lif benches, each with its input current and the first figure that it prints
LIF = {
    "lif.sp": ("100n", "rate_100n_khz"),
    "lif_1n.sp": ("1n", "rate_1n_khz"),
    "lif_1u.sp": ("1u", "rate_1u_khz"),
}

# Each level of the benches, its key in the design's [ports] and that key's unit
PORTS = {
    "v_reset": ("v_reset", 1.0),
    "v_threshold": ("v_threshold", 1.0),
    "ibias": ("ibias_ua", 1e-6),
    "icmp": ("icmp_ua", 1e-6),
    "itimer": ("itimer_ua", 1e-6),
    "ileak": ("ileak_na", 1e-9),
}

# The levels that each bench feeds; the loop bench has no timer
FED = {
    **{bench: tuple(PORTS) for bench in LIF},
    "loop.sp": ("v_reset", "v_threshold", "ibias", "icmp", "ileak"),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    value, scale = match.groups()
    return float(value) * SCALE.get((scale or "").lower(), 1.0)


def levels(deck):
    """Every .param of a deck by its name."""
    found = {}
    for line in deck.splitlines():
        if not line.lower().startswith(".param "):
            continue
        for pair in line.split()[1:]:
            name, equals, value = pair.partition("=")
            if not equals:
                raise ValueError(f"cannot read {pair!r} in '{line}'")
            found[name.lower()] = spice_number(value)
    return found


def level_mismatches(deck, design, names):
    """Each of the named levels that the deck leaves out or sets apart from the design's [ports]."""
    ports = tomllib.loads(Path(design).read_text())["ports"]
    found = levels(deck)
    wrong = []
    for name in names:
        key, unit = PORTS[name]
        if name not in found:
            wrong.append(f"{name} is not set")
        elif not math.isclose(found[name], ports[key] * unit, rel_tol=1e-9):
            wrong.append(f"{name} = {found[name]:g}, but {key} = {ports[key]:g}")
    return wrong


def changed_design(tmp_path, key, value):
    """A copy of design/neuron.toml with one key of [ports] set to a new value."""
    text = DESIGN.read_text()
    line = re.compile(rf"^{key} = .*$", re.M).search(text, text.index("[ports]"))
    assert line, f"no {key} in [ports]"
    path = tmp_path / "neuron.toml"
    path.write_text(text[:line.start()] + f"{key} = {value}" + text[line.end():])
    return path


def supplied(text, head):
    """A deck's text with lines after its title and the supply set at its end."""
    title, body = text.split("\n", 1)
    text = "\n".join([title, *head, body])
    end = text.rindex("\n.end")
    return f"{text[:end]}\n.param vdd={VDD:g}{text[end:]}"


def lif(head, bench="lif.sp"):
    """A lif bench with lines after its title and the supply set at its end."""
    return supplied((ROOT / "benches" / bench).read_text(), head)


def circuit(text):
    """A deck's lines from its second up to its control block."""
    return text.split("\n", 1)[1].split("\n.control\n", 1)[0]


def run_standin(tmp_path, changes=(), standin_changes=(), benches=tuple(LIF)):
    """Run the three lif benches on the stand-in, with text of the benches or of the stand-in replaced where asked.

    Each change is made in every bench that holds its text, and must be made in one of them at least.
    """
    standin = STANDIN
    if standin_changes:
        text = STANDIN.read_text()
        for old, new in standin_changes:
            assert old in text, old
            text = text.replace(old, new)
        standin = tmp_path / "standin.spice"
        standin.write_text(text)

    # Make each change in turn, in every bench that holds its text at that point
    texts = {bench: (ROOT / "benches" / bench).read_text() for bench in benches}
    for old, new in changes:
        holding = [bench for bench, text in texts.items() if old in text]
        assert holding, f"no lif bench holds {old!r}"
        for bench in holding:
            texts[bench] = texts[bench].replace(old, new)

    # Run each bench in a folder of its own
    found = {}
    for bench, text in texts.items():
        folder = tmp_path / Path(bench).stem
        folder.mkdir()
        figures = spice.run(supplied(text, [f'.include "{standin}"']), folder, "lif")
        print(f"stand-in, {bench}: {figures}")
        found.update(figures)
    return found


def hand_figures(left=LEFT):
    bench = levels(BENCH.read_text())
    step = bench["v_reset"] - bench["v_threshold"]
    reset = TIMER_CAP * TIMER_STEP / bench["itimer"]

    def period(current):
        return MEMBRANE * (step + left) / current + reset

    # Draw the bench's references from VDD as well as the stand-in's own current and its charge per reset
    bias = bench["ibias"] + bench["icmp"] + bench["itimer"] + bench["ileak"]
    return {
        "rate_1n_khz": 1 / period(1e-9) / 1e3,
        "rate_100n_khz": 1 / period(100e-9) / 1e3,
        "rate_1u_khz": 1 / period(1e-6) / 1e3,
        # The membrane has ramped for 5 ns when the bench reads it
        "reset_error_mv": abs(left - READ_CURRENT * READ_DELAY / MEMBRANE) * 1e3,
        "supply_ua": (bias + OWN + PUMP * VDD / period(100e-9)) * 1e6,
    }


def test_lif_figures_match_the_hand_calculation(tmp_path):
    found = run_standin(tmp_path)
    hand = hand_figures()
    print(f"hand calculation: {hand}")
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, rel=TOLERANCE), name


# Count from the first spike and the first reset on, lower numbers first so that no line moves twice
FIRST_SPIKE = [("rise=2", "rise=1"), ("rise=4", "rise=3"), ("rise=5", "rise=4"),
               ("fall=3", "fall=2"), ("fall=4", "fall=3"), ("fall=5", "fall=4"), ("fall=6", "fall=5")]

# Take each rate and the supply between falling edges, and read the membrane after rising ones
SWAPPED_EDGES = [("rise=", "edge="), ("fall=", "rise="), ("edge=", "fall=")]


@pytest.mark.parametrize("changes", [FIRST_SPIKE, SWAPPED_EDGES], ids=["first spike", "swapped edges"])
def test_a_bench_that_counts_the_wrong_spikes_misses_the_hand_calculation(tmp_path, changes):
    found = run_standin(tmp_path, changes)
    hand = hand_figures()
    for name, value in hand.items():
        print(f"{name}: {found[name]:.5g} against {value:.5g} by hand")
        assert found[name] != pytest.approx(value, rel=TOLERANCE), name


@pytest.mark.parametrize("bench", LIF)
def test_a_neuron_that_never_spikes_fails_the_run(tmp_path, bench):
    # Tie the comparator's inputs so that it never sets the latch
    with pytest.raises(spice.SpiceError, match="measure") as failed:
        run_standin(tmp_path, standin_changes=[("sset VDD Q VTH OUT", "sset VDD Q VSS VDD")], benches=[bench])
    print(failed.value)
    log = (tmp_path / Path(bench).stem / "lif.log").read_text()
    assert not re.search(rf"^{LIF[bench][1]}\s*=\s*[-+.\d]", log, re.M)


def test_a_reset_error_of_the_other_sign_gives_its_magnitude(tmp_path):
    # Leave -12 mV, which the ramp of 5 ns before the reading deepens where it shrinks +12 mV
    found = run_standin(tmp_path, standin_changes=[("* (12m + 108m *", "* (-12m - 108m *")], benches=["lif.sp"])
    hand = hand_figures(-LEFT)["reset_error_mv"]
    print(f"reset error {found['reset_error_mv']:.4f} mV, {hand:.4f} mV by hand")
    assert found["reset_error_mv"] == pytest.approx(hand, rel=TOLERANCE)


def test_the_lif_benches_share_one_circuit_but_for_the_input():
    common = circuit(BENCH.read_text()).replace("\niin 0 MEM dc 100n\n", "\niin\n")
    for bench, (current, _) in LIF.items():
        own = circuit((ROOT / "benches" / bench).read_text())
        print(f"{bench}: {current}A into MEM")
        assert own.count(f"\niin 0 MEM dc {current}\n") == 1
        assert own.replace(f"\niin 0 MEM dc {current}\n", "\niin\n") == common


# The levels that the benches feed into the ports

@pytest.mark.parametrize("bench", FED)
def test_the_bench_levels_equal_the_design_ports(bench):
    wrong = level_mismatches((ROOT / "benches" / bench).read_text(), DESIGN, FED[bench])
    print(f"{bench}: {wrong or 'every level equals design/neuron.toml'}")
    assert not wrong


@pytest.mark.parametrize("name", PORTS)
def test_a_changed_design_level_is_found_in_each_bench(tmp_path, name):
    key, _ = PORTS[name]
    value = tomllib.loads(DESIGN.read_text())["ports"][key]
    for bench, names in FED.items():
        if name not in names:
            continue
        deck = (ROOT / "benches" / bench).read_text()

        # Move the design's value by 0.1 %, then write it back unchanged in another form
        wrong = level_mismatches(deck, changed_design(tmp_path, key, repr(value * 1.001)), names)
        print(f"{bench}: {wrong}")
        assert len(wrong) == 1 and wrong[0].startswith(f"{name} = ")
        assert not level_mismatches(deck, changed_design(tmp_path, key, f"{float(value):.6e}"), names)


def test_a_missing_or_garbled_level_fails(tmp_path):
    deck = BENCH.read_text()

    # Leave a level out of the bench, then garble one
    assert level_mismatches(deck.replace(" itimer=2u", ""), DESIGN, FED["lif.sp"]) == ["itimer is not set"]
    with pytest.raises(ValueError, match="5x"):
        level_mismatches(deck.replace("ibias=5u", "ibias=5x"), DESIGN, FED["lif.sp"])

    # Leave a key out of the design's [ports]
    text = DESIGN.read_text()
    missing = tmp_path / "neuron.toml"
    missing.write_text(re.sub(r"^ileak_na = .*\n", "", text, count=1, flags=re.M))
    with pytest.raises(KeyError, match="ileak_na"):
        level_mismatches(deck, missing, FED["lif.sp"])


# The schematic netlist at tt

def test_the_rate_at_100_na_matches_the_hand_calculation(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make netlist"
    assert "\niin 0 MEM dc 100n\n" in BENCH.read_text()

    found = spice.run(lif([spice.library("tt"), f'.include "{NETLIST}"']), tmp_path, "lif")

    # Ramp the drawn membrane capacitor through the threshold step, then add the timer's reset
    neuron = neuron_design.load(DESIGN)
    capacitance = neuron.membrane.units * mim_capacitance(neuron.membrane.w, neuron.membrane.l)
    step = neuron.ports["v_reset"] - neuron.ports["v_threshold"]
    reset = tomllib.loads(TARGETS.read_text())["neuron"]["reset_ns"] * 1e-9
    hand = 1 / (capacitance * step / 100e-9 + reset) / 1e3
    print(f"rate at 100 nA {found['rate_100n_khz']:.2f} kHz, {hand:.2f} kHz by hand "
          f"from {capacitance * 1e12:.4f} pF, {step:g} V and {reset * 1e9:g} ns")
    assert found["rate_100n_khz"] == pytest.approx(hand, rel=0.10)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the latch XSET/XCLR holds every reset by itself, so the neuron without its hold MC11 "
                          "still meets every row and no row catches it")
def test_the_neuron_without_its_hold_misses_the_rate_at_1_na(tmp_path, monkeypatch):
    patch = FAULTS / "neuron_hold_removed.patch"

    # Patch a copy of the writers and write the netlist from the copy's template
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "clue" / "netlist", copy / "clue" / "netlist", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, check=True)
    monkeypatch.setattr(jinja_ota, "TEMPLATES", copy / "clue" / "netlist" / "templates")
    netlist = jinja_neuron.write(DESIGN, tmp_path / "neuron.spice")
    if "XMC11" in netlist.read_text():
        pytest.fail(f"{netlist} still holds MC11")

    found = spice.run(lif([spice.library("tt"), f'.include "{netlist}"'], "lif_1n.sp"), tmp_path, "lif_1n")
    row = next(row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "rate_1n")
    print(f"rate at 1 nA without the hold {found['rate_1n_khz']:.4f} kHz, row {row['min']} to {row['max']} kHz")
    assert not row["min"] <= found["rate_1n_khz"] <= row["max"]
