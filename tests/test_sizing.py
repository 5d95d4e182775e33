"""Tests of the sizing."""

import math
import os
from pathlib import Path
from dataclasses import replace
from types import SimpleNamespace

import pytest

from clue import design as design_file
from clue import spice
from clue.devices.tables import Point
from clue.netlist import jinja_ota
from clue.sizing import folded_cascode, gmid, offset, predict, slewing, targets
from clue.sizing.folded_cascode import Sized
from clue.sizing.targets import SizingError

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "ota_targets.toml"
DESIGN = ROOT / "design" / "ota.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def changed_targets(tmp_path, old, new):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# Targets

def test_targets_load():
    loaded = targets.load(TARGETS)
    # The rows with their 15 % margins, into the 3 pF load and the node's own 0.4 pF
    assert loaded.slew == pytest.approx(23e6) and loaded.gb == pytest.approx(23e6)
    assert loaded.load == pytest.approx(3.4e-12) and loaded.bench_load == pytest.approx(3e-12)
    assert loaded.slew_row == pytest.approx(20e6) and loaded.supply_budget == pytest.approx(350e-6)
    assert loaded.ibias_choices == (pytest.approx(10e-6),) and loaded.ibias == 0.0
    assert loaded.length("M5") == loaded.length("M4") and loaded.length("MB8") == loaded.length("M6")


@pytest.mark.parametrize("old, new, words", [
    ("fold_ratio = 1.2", "fold_ratio = 1.51", "fold_ratio must lie in 1.2 to 1.5"),
    ("fold_ratio = 1.2", "fold_ratio = 1.19", "fold_ratio must lie in 1.2 to 1.5"),
    ("M1 = 1.0", "M1 = 1.5", "length.M1 must be one of the swept lengths"),
    ("M1 = 4\n", "M1 = 6\n", "units.M1 must be a multiple of four"),
    ("slew_v_us = 20.0", "slew_v_us = 0.0", "slew_v_us must be positive"),
    ("vin_min = 1.30", "vin_min = 2.5", "the input range"),
    ("gb_mhz = 20.0", "gb_mhz = \"fast\"", "gb_mhz must be a number"),
    ("gb_mhz = 20.0", "gb_mhz = 20.0\nspeed = 1", "unknown key specification.speed"),
    ("supply_ua = 350.0\n", "", "specification.supply_ua is missing"),
    ("supply_ua = 350.0", "supply_ua = -1.0", "supply_ua must be positive"),
    ("gb_margin_pct = 15.0", "gb_margin_pct = -1.0", "gb_margin_pct must be zero or more"),
    ("ibias_ua = [10.0]", "ibias_ua = 10.0", "ibias_ua must be a list"),
    ("ibias_ua = [10.0]", "ibias_ua = []", "ibias_ua must be a list"),
    ("ibias_ua = [10.0]", "ibias_ua = [10.0, 10.0]", "each once"),
    ("ibias_ua = [10.0]", "ibias_ua = [10.0, -5.0]", "positive currents"),
    ("ibias_ua = [10.0]", "ibias_ua = [10.0, \"5u\"]", "ibias_ua must be a number"),
    ("[length]", "[length", "targets.toml"),
    ('ring = "p-tap"', 'ring = "n-well"', "ring must be one of"),
    ("[[layout.row]]", "[[layout.rows]]", "unknown key layout.rows"),
])
def test_bad_targets_fail(tmp_path, old, new, words):
    with pytest.raises(SizingError, match=words):
        targets.load(changed_targets(tmp_path, old, new))


def test_fold_ratio_on_its_limits_loads(tmp_path):
    assert targets.load(changed_targets(tmp_path, "fold_ratio = 1.2", "fold_ratio = 1.5")).fold_ratio == 1.5


def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizingError, match="no such targets file"):
        targets.load(tmp_path / "none.toml")


# The eight steps against a hand calculation

KN, KP, VT1 = 100e-6, 40e-6, 0.8


def hand_targets(path=TARGETS):
    """The targets with the slew, load, bandwidth and currents of the hand calculation below."""
    return replace(targets.load(path), slew=26e6, load=3.4e-12, gb=25e6, ibias=10e-6, tail_units=9, fold_units=12)


def hand_procedure(path=TARGETS):
    return folded_cascode.procedure(hand_targets(path), lambda length: KN, lambda length: KP, VT1)


def test_procedure_against_a_hand_calculation():
    result = hand_procedure()
    widths = {name: device.width for name, device in result.devices.items()}
    # I3 = 26 V/us x 3.4 pF = 88.4 uA, nine units; I4 = 1.33 x 9 units, twelve
    assert result.figures["i3"] == pytest.approx(90e-6) and result.figures["i4"] == pytest.approx(120e-6)
    # S5 = S7 = 2 x 120 uA / (40 uA/V^2 x 0.25^2) = 96, at L = 2 um and 0.5 um; M6 is an even
    # number of whole 10 um fingers
    assert widths["M4"] == pytest.approx(96 * 2.0) and widths["M6"] == pytest.approx(60.0)
    # S9 = S11 = 2 x 120 uA / (100 uA/V^2 x 0.2^2) = 60, both at L = 1 um, also whole fingers
    assert widths["M8"] == pytest.approx(60.0) and widths["M10"] == pytest.approx(60.0)
    assert result.devices["M10"].units == 6 and result.devices["M6"].units == 6
    # gm1 = 2 pi 25 MHz 3.4 pF = 534.07 uS; S1 = gm1^2 / (KN I3) = 31.69
    gm1 = 2 * math.pi * 25e6 * 3.4e-12
    assert result.figures["gm1"] == pytest.approx(gm1)
    assert widths["M1"] == pytest.approx(gm1 ** 2 / (KN * 90e-6) * 1.0)
    # VDS3 = 1.30 - (sqrt(I3 / (KN S1)) + VT1) - 0.05; S3 = 2 I3 / (KN VDS3^2), at L = 2 um
    vds3 = 1.30 - (math.sqrt(90e-6 / (KN * widths["M1"])) + VT1) - 0.05
    assert vds3 == pytest.approx(0.2815, abs=1e-3)
    assert widths["M3"] == pytest.approx(2 * 90e-6 / (KN * vds3 ** 2) * 2.0)
    # Step 8 with I10 = I11 = 120 - 45 uA
    assert result.figures["pdiss"] == pytest.approx(3.0 * (90e-6 + 2 * 75e-6))
    print({name: round(width, 2) for name, width in widths.items()})


def test_procedure_claims_the_share_of_each_output_device():
    devices = hand_procedure().devices
    assert devices["M4"].vdsat == pytest.approx(0.25)
    # M6 rounds up from 48 um to 60 um of whole fingers
    assert devices["M6"].vdsat == pytest.approx(0.25 * math.sqrt(75 / 120 * 48 / 60))
    assert devices["M10"].vdsat == pytest.approx(0.20 * math.sqrt(75 / 120))
    assert devices["MB3"].vdsat == pytest.approx(0.25)


def test_step_6_without_room_for_the_tail_fails(tmp_path):
    with pytest.raises(SizingError, match="step 6"):
        hand_procedure(changed_targets(tmp_path, "vin_min = 1.30", "vin_min = 1.0"))


def test_no_headroom_fails(tmp_path):
    with pytest.raises(SizingError, match="no headroom"):
        hand_procedure(changed_targets(tmp_path, "vout_max = 2.4", "vout_max = 2.91"))


def test_the_steps_need_chosen_currents():
    with pytest.raises(SizingError, match="not chosen yet"):
        folded_cascode.procedure(targets.load(TARGETS), lambda length: KN, lambda length: KP, VT1)


# Rounding

@pytest.mark.parametrize("width, units, expected", [
    (80.0, 4, (10.0, 2)),
    (69.2, 4, (10.0, 2)),
    (45.4, 9, (10.0, 1)),
    (240.1, 12, (10.0, 3)),
    (9.97, 1, (10.0, 1)),
    (10.0, 1, (10.0, 1)),
    (0.1, 1, (10.0, 1)),
])
def test_units_of_whole_fingers(width, units, expected):
    assert folded_cascode.unit_of(width, units) == pytest.approx(expected)


@pytest.mark.parametrize("width, expected", [
    (54.7, (6, 60.0)),
    (131.5, (14, 140.0)),
    (120.0, (12, 120.0)),
    (120.1, (14, 140.0)),
    (3.0, (2, 20.0)),
])
def test_finger_units_are_even(width, expected):
    assert folded_cascode.finger_units(width) == expected


def test_shared_units_are_equal():
    devices = folded_cascode.to_devices(hand_procedure())
    for name, owner in (("MB1", "M3"), ("MB2", "M3"), ("MB3", "M4"), ("MB6", "M4"), ("MB8", "M6"), ("M2", "M1")):
        assert (devices[name].w, devices[name].fingers) == (devices[owner].w, devices[owner].fingers)
    assert devices["M3"].units == 9 and devices["M4"].units == 12 and devices["MB1"].units == 1
    # MB8: 10 uA at the current per unit of M6, 75 uA over six units
    assert devices["MB8"].units == 1


# Corner choice and settling

@pytest.mark.parametrize("widths", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}], ids=["rising", "falling"])
def test_binding_takes_the_widest_in_both_orders(widths):
    assert gmid.binding(widths) == ("b", 2.0)


def test_binding_of_equals_takes_the_first_and_of_nothing_fails():
    assert gmid.binding({"a": 2.0, "b": 2.0}) == ("a", 2.0)
    with pytest.raises(SizingError):
        gmid.binding({})


def test_settle_fails_when_it_cannot():
    assert gmid.settle(lambda value: 0.5 * value + 0.1, 0.0, "x") == pytest.approx(0.2, abs=1e-3)
    with pytest.raises(SizingError, match="did not settle"):
        gmid.settle(lambda value: -value + 1.0 if value != 0.5 else 0.7, 0.0, "x")


def test_inside_leaves_the_room_as_none():
    assert gmid.inside(lambda value: 0.5 * value + 0.1, 0.3, 0.6, "x") == pytest.approx(0.2, abs=1e-3)
    assert gmid.inside(lambda value: value + 0.2, 0.3, 0.6, "x") is None
    assert gmid.inside(lambda value: 0.05, 0.3, 0.6, "x") is None


# Offset budget

def pairs():
    return {
        "M1": Sized("M1", 80.0, 1.0, 4, 45e-6),
        "M4": Sized("M4", 240.0, 2.0, 12, 120e-6),
        "M10": Sized("M10", 80.0, 2.0, 8, 75e-6),
    }


def test_budget_against_a_hand_calculation():
    gm = {"M1": 1e-3, "M4": 1e-3, "M10": 0.5e-3}
    sigma, terms = offset.budget(pairs(), gm, {"nfet": 8.2e-3, "pfet": 12e-3})
    # 2 (8.2^2/80 + 12^2/480 + (0.5 x 8.2)^2/160) mV^2
    hand = math.sqrt(2 * (8.2 ** 2 / 80 + 12 ** 2 / 480 + (0.5 * 8.2) ** 2 / 160)) * 1e-3
    print(f"budget {sigma * 1000:.4f} mV, by hand {hand * 1000:.4f} mV")
    assert sigma == pytest.approx(hand, rel=1e-9)
    assert sigma == pytest.approx(1.578e-3, abs=1e-6)


def test_kit_matching_coefficients():
    found = offset.coefficients(PDK_ROOT)
    assert found == {"nfet": pytest.approx(8.2e-3), "pfet": pytest.approx(12e-3)}


def test_missing_or_garbled_kit_parameters_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        offset.coefficients(tmp_path / "nokit")
    path = tmp_path / "kit" / offset.GLOBALS
    path.parent.mkdir(parents=True)
    path.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03\n")
    with pytest.raises(SizingError, match="no sw_mm_vth0 for the 5 V pfet"):
        offset.coefficients(tmp_path / "kit")


@pytest.mark.parametrize("terms, expected", [
    ({"M1": 1.0, "M4": 2.0, "M10": 0.5}, "M4"),
    ({"M10": 0.5, "M4": 2.0, "M1": 1.0}, "M4"),
    ({"M1": 3.0, "M4": 2.0, "M10": 0.5}, "M1"),
])
def test_growth_takes_the_greatest_share(terms, expected):
    assert offset.growth(terms, pairs(), 3e-3, 2.2e-3) == (expected, 2 * pairs()[expected].length, 2.0)


@pytest.mark.parametrize("terms", [{"M1": 1.0, "M4": 0.5, "M10": 2.0}, {"M10": 2.0, "M4": 0.5, "M1": 1.0}])
def test_a_widened_pair_keeps_its_length_and_doubles_its_width(terms):
    assert offset.growth(terms, pairs(), 3e-3, 2.2e-3, widened=("M10",)) == ("M10", 2.0, 2.0)
    assert offset.growth(terms, pairs(), 3e-3, 2.2e-3) == ("M10", 4.0, 2.0)


def test_growth_skips_a_pair_at_the_longest_length_and_fails_when_all_are():
    devices = pairs()
    devices["M4"] = Sized("M4", 960.0, 8.0, 12, 120e-6)
    assert offset.growth({"M1": 1.0, "M4": 2.0, "M10": 0.5}, devices, 3e-3, 2.2e-3) == ("M1", 2.0, 2.0)
    longest = {name: Sized(name, 10.0, 8.0, 1, 1e-6) for name in ("M1", "M4", "M10")}
    with pytest.raises(SizingError, match="longest swept length"):
        offset.growth({"M1": 1.0, "M4": 2.0, "M10": 0.5}, longest, 3e-3, 2.2e-3)


@pytest.mark.parametrize("mc, agrees", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_agreement_just_inside_and_outside_the_tolerance(mc, agrees):
    assert offset.agreement(1.0, mc)[1] is agrees


def test_agreement_of_a_zero_fails():
    with pytest.raises(SizingError):
        offset.agreement(0.0, 1.0)


def test_sample_sigma():
    assert offset.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(SizingError):
        offset.sample_sigma([1.0])


def offsets(sigma):
    """Two printed offsets in mV about a mean of 0.3 mV, with this sample sigma in mV."""
    half = sigma / math.sqrt(2)
    return {"vos_1": 0.3 + half, "vos_2": 0.3 - half}


@pytest.mark.parametrize("mc, status", [(1.24, 0), (1.26, 1), (0.76, 0), (0.74, 1)])
def test_offset_verdict_just_inside_and_past_the_tolerance(mc, status):
    lines = []
    assert offset.verdict(1e-3, offsets(mc), 2, "here", lines.append) == status
    print("\n".join(lines))
    assert ("FAIL" in lines[-1]) is bool(status)


def test_offset_verdict_with_a_missing_sample_fails():
    with pytest.raises(SizingError, match="here: sample 3 printed no offset"):
        offset.verdict(1e-3, offsets(1.0), 3, "here", print)
    with pytest.raises(SizingError, match="fewer than two"):
        offset.verdict(1e-3, {"vos_1": 0.3}, 1, "here", print)


# Prediction verdicts

def items(errors):
    return [predict.Item(name, quantity, 1.0, 1.0 + error) for (name, quantity), error in errors.items()]


def test_judge_flags_a_miss_just_over_the_limit_on_either_side():
    found = items({("MB5", "vdsat"): 0.301, ("MB7", "vdsat"): -0.301, ("MB1", "vdsat"): 0.299, ("gm1", "value"): -0.299})
    over, unlisted, branches, stale = predict.judge("square law", found, {})
    assert [item.key for item in over] == ["MB5 vdsat", "MB7 vdsat"]
    assert unlisted == over and not branches and not stale


def test_judge_accepts_a_listed_miss_and_names_a_stale_one():
    found = items({("MB5", "vdsat"): 0.4, ("MB1", "vdsat"): 0.1})
    misses = {("square-law", "MB5 vdsat"): "a reason", ("square-law", "MB1 vdsat"): "another"}
    over, unlisted, _, stale = predict.judge("square law", found, misses)
    assert [item.key for item in over] == ["MB5 vdsat"] and not unlisted
    assert stale == ["MB1 vdsat"]


@pytest.mark.parametrize("error, fails", [(0.101, True), (-0.101, True), (0.099, False)])
def test_branch_currents_within_ten_percent_in_the_corrected_run(error, fails):
    found = items({("M4", "id"): error, ("M3", "id"): 0.0, ("M6", "id"): 0.0})
    _, _, branches, _ = predict.judge("gm/ID", found, {})
    assert bool(branches) is fails
    _, _, branches, _ = predict.judge("square law", found, {})
    assert not branches


@pytest.mark.parametrize("line, words", [
    ("square-law M5 vdsat the output branch", "M5 may never be a known miss"),
    ("square-law gm1 value a reason", "gm1 may never be a known miss"),
    ("gm-id MB5 vdsat", "a miss reads"),
    ("other MB5 vdsat a reason", "a miss reads"),
    ("square-law MB5 gain a reason", "a miss reads"),
])
def test_bad_lists_of_misses_fail(tmp_path, line, words):
    path = tmp_path / "misses.txt"
    path.write_text(f"# list\n{line}\n")
    with pytest.raises(SizingError, match=words):
        predict.read_misses(path)


def test_the_committed_list_of_misses_reads():
    path = ROOT / "tests" / "cases" / "prediction_misses.txt"
    misses = predict.read_misses(path)
    entries = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    print(f"{len(entries)} known misses: {sorted(misses)}")
    assert len(misses) == len(entries)
    assert all(len(words) >= 4 for words in entries)
    assert all(reason.strip() for reason in misses.values())
    assert not [words[1] for words in entries if words[1] in predict.NEVER_LISTED]
    assert not [key for _, key in misses if key.split()[0] in predict.NEVER_LISTED]


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(SizingError, match="no list of known misses"):
        predict.read_misses(tmp_path / "none.txt")


def test_netlist_devices(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text("* t\n.subckt ota a b\nXM1_1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
                    "XMB3_1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\nR1 a b 1\n.ends\n")
    assert predict.netlist_devices(path) == [("xm1_1", "nfet"), ("xmb3_1", "pfet")]
    path.write_text("* t\nR1 a b 1\n")
    with pytest.raises(SizingError, match="no MOS instance"):
        predict.netlist_devices(path)


# Slewing verdict

def printed(quiescent, rising, falling, edges=1e-7):
    return {"m6_quiescent": quiescent, "m6_rising": rising, "m6_falling": falling, "m6_edges": edges}


@pytest.mark.parametrize("rising, falling", [(15.1e-6, 60e-6), (60e-6, 15.1e-6)], ids=["rising", "falling"])
def test_slewing_takes_the_lesser_edge_in_both_orders(rising, falling):
    share = slewing.verdict(printed(75e-6, rising, falling), "M6", "here")[-1]
    assert share == pytest.approx(15.1 / 75)


@pytest.mark.parametrize("least, passes", [(15.1e-6, True), (14.9e-6, False)])
def test_slewing_floor_just_either_side(least, passes):
    assert (slewing.verdict(printed(75e-6, least, 60e-6), "M6", "here")[-1] >= slewing.FLOOR) is passes


def test_slewing_with_a_missing_figure_or_no_current_fails():
    with pytest.raises(SizingError, match="no m6_falling"):
        slewing.verdict({"m6_quiescent": 1.0, "m6_rising": 1.0, "m6_edges": 1.0}, "M6", "here")
    with pytest.raises(SizingError, match="no quiescent current"):
        slewing.verdict(printed(0.0, 1.0, 1.0), "M6", "here")


def fake_slewing(monkeypatch, corner=None, key=None, value=None):
    """Stand in for ngspice: every cascode keeps 40 % of its current while slewing, except key at corner."""
    runs = []

    def run(deck, folder, name):
        runs.append(Path(folder).name)
        found = {}
        for label in ("m6", "m7"):
            found.update({f"{label}_quiescent": 75e-6, f"{label}_rising": 30e-6, f"{label}_falling": 120e-6,
                          f"{label}_edges": 1e-7})
        if Path(folder).name == corner:
            if value is None:
                del found[key]
            else:
                found[key] = value
        return found

    monkeypatch.setattr(spice, "run", run)
    return runs


@pytest.mark.parametrize("corner, key", [("tt_27c", "m6_rising"), ("ss_125c", "m7_falling"), ("ff_m40c", "m7_rising")])
@pytest.mark.parametrize("least, status", [(15.1e-6, 0), (14.9e-6, 1)], ids=["inside", "past"])
def test_slewing_check_fails_just_past_its_floor(tmp_path, monkeypatch, corner, key, least, status):
    runs = fake_slewing(monkeypatch, corner, key, least)
    lines = []
    assert slewing.run(DESIGN, tmp_path, report=lines.append) == status
    print("\n".join(lines))
    assert runs == ["tt_27c", "ss_125c", "ff_m40c"]
    assert ("FAIL" in lines[-1]) is bool(status)
    assert (f"{key[:2].upper()} at {corner.split('_')[0]}" in lines[-1]) is bool(status)


def test_slewing_check_with_a_missing_figure_fails(tmp_path, monkeypatch):
    fake_slewing(monkeypatch, "ss_125c", "m7_edges")
    with pytest.raises(SizingError, match="no m7_edges was printed"):
        slewing.run(DESIGN, tmp_path, report=print)


def test_starved_cascode_carries_i4_less_i3_while_slewing(tmp_path):
    design = design_file.load(DESIGN)
    reference = design.ibias_ua * 1e-6
    i3 = design["M3"].units / design["MB1"].units * reference
    i4 = design["M4"].units / design["MB3"].units * reference
    netlist = jinja_ota.write(DESIGN, tmp_path / "ota.spice")
    found = spice.run(slewing.deck(netlist, slewing.CORNERS[0]), tmp_path / "tt_27c", "step")
    quiescent, *_, share = slewing.verdict(found, "M6", tmp_path)
    least = share * quiescent
    print(f"M6 at tt: quiescent {quiescent * 1e6:.1f} uA against {(i4 - i3 / 2) * 1e6:.1f} uA, least while slewing "
          f"{least * 1e6:.1f} uA against I4 - I3 = {(i4 - i3) * 1e6:.1f} uA")

    # While the output rises, M1 takes the whole tail and M6 is left with I4 - I3. The hand figure
    # leaves out how I3 and I4 move with their drain voltages, a few per cent at tt, so 10 % is
    # allowed. The greatest current over the same window lies about 35 % over, and is rejected.
    assert least == pytest.approx(i4 - i3, rel=0.10)
    assert quiescent == pytest.approx(i4 - i3 / 2, rel=0.10)


# Predictions against hand figures

def test_square_law_claims_follow_the_rounded_width():
    result = hand_procedure()
    predicted, figures = predict.square_law(result, hand_targets())
    # M4: 192 um rounds up to 12 units of two 10 um fingers, 240 um
    assert predicted["M4"]["vdsat"] == pytest.approx(0.25 * math.sqrt(192 / 240))
    assert predicted["M4"]["id"] == pytest.approx(120e-6)
    assert figures["I3"] == pytest.approx(90e-6) and figures["slew"] == pytest.approx(90e-6 / 3.4e-12)


def wide_pair_procedure():
    """The eight steps at half the KN, so that M1 rounds up from 63.4 um to four units of two 10 um fingers."""
    return folded_cascode.procedure(hand_targets(), lambda length: KN / 2, lambda length: KP, VT1)


def test_gm1_of_the_square_law_follows_the_rounded_width():
    result = wide_pair_procedure()
    width = folded_cascode.to_devices(result)["M1"].total_width
    assert result.devices["M1"].width == pytest.approx(63.38, abs=0.01) and width == pytest.approx(80.0)
    _, figures = predict.square_law(result, hand_targets())

    # gm1 = sqrt(2 KN W/L I1) = sqrt(2 x 50 uA/V^2 x 80 x 45 uA) = 600 uS
    hand = math.sqrt(2 * (KN / 2) * width / 1.0 * 45e-6)
    print(f"square-law gm1 at {width:g} um: {figures['gm1'] * 1e6:.2f} uS, by hand {hand * 1e6:.2f} uS")
    assert hand == pytest.approx(600e-6)
    assert figures["gm1"] == pytest.approx(hand, rel=1e-6)


class SquareLawTable:
    """A stand-in sweep table of a square-law device, swept 10 um wide like the real ones."""

    width = 10.0

    def __init__(self, k, vt):
        self.k, self.vt = k, vt

    def at_current(self, l, id_w, vds, vsb=0.0):
        current = id_w * self.width
        overdrive = math.sqrt(2 * current * l / (self.k * self.width))
        values = {"id": current, "gm": 2 * current / overdrive, "vdsat": overdrive}
        return Point(l, self.vt + overdrive, vds, vsb, self.width, values)

    def diode(self, l, id_w, vsb=0.0):
        point = self.at_current(l, id_w, 0.0, vsb)
        return self.at_current(l, id_w, point.vgs, vsb)


def test_gm1_from_the_tables_scales_the_swept_width_to_m1():
    result = wide_pair_procedure()
    nfet, pfet = SquareLawTable(KN / 2, VT1), SquareLawTable(KP, VT1)
    correction = SimpleNamespace(table=lambda device, corner: nfet if device == "nfet" else pfet, top=0.5, bottom=0.4)
    _, figures = predict.from_tables(result, hand_targets(), correction)

    # The table holds 10 um of M1 at its current density; M1 is 80 um wide
    width = folded_cascode.to_devices(result)["M1"].total_width
    swept = nfet.at_current(1.0, 45e-6 / width, 1.0)["gm"]
    hand = swept * width / 10.0
    print(f"gm1 from the tables: {figures['gm1'] * 1e6:.2f} uS, by hand {swept * 1e6:.2f} uS x {width:g} um / 10 um "
          f"= {hand * 1e6:.2f} uS")
    assert hand == pytest.approx(math.sqrt(2 * (KN / 2) * width / 1.0 * 45e-6))
    assert figures["gm1"] == pytest.approx(hand, rel=1e-6)


def test_simulated_gm1_is_the_sum_over_the_units_of_m1(tmp_path, monkeypatch):
    def run(deck, folder, name):
        found = {}
        for line in deck.splitlines():
            if line.startswith("let "):
                key = line.split()[1]
                instance, quantity = key.rsplit("_", 1)
                found[key] = {"id": 10e-6, "vdsat": 0.2, "gm": 7e-6}[quantity]
                # Give each unit of M1 its own gm, 100 uS to 400 uS
                if instance.startswith("xm1_") and quantity == "gm":
                    found[key] = 100e-6 * int(instance.split("_")[1])
        return found

    monkeypatch.setattr(spice, "run", run)
    simulated = predict.simulate(DESIGN, tmp_path)
    predicted = {name: {"id": 10e-6, "vdsat": 0.2} for name in folded_cascode.TYPES}
    found = predict.compare(predicted, {"gm1": 534e-6, "I3": 90e-6, "slew": 26e6}, simulated, 3.4e-12)
    gm1 = next(item for item in found if item.key == "gm1")
    print(f"gm1 read {gm1.simulated * 1e6:.1f} uS from {design_file.load(DESIGN)['M1'].units} units")
    assert design_file.load(DESIGN)["M1"].units == 4
    assert gm1.simulated == pytest.approx(100e-6 + 200e-6 + 300e-6 + 400e-6, rel=1e-9)
    assert gm1.predicted == pytest.approx(534e-6)
