"""Tests of the tail, fold and reference currents."""

import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from clue.sizing import currents, targets
from clue.sizing.targets import SizingError

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "ota_targets.toml"


class PeakTable:
    """A stand-in nfet table whose gm/ID peaks at a given value, at VGS = 0.9 V whatever the bias."""

    body = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])
    gates = np.round(np.arange(0.0, 3.31, 0.01), 2)

    def __init__(self, peak, corner):
        self.peak = peak
        self.corner = corner

    def curves(self, length, vds, vsb):
        ratio = self.peak * np.exp(-((self.gates - 0.9) / 0.5) ** 2)
        return {"id": np.ones_like(self.gates), "gm": ratio}


class PeakTables:
    """Each corner's table, with the peak of one corner set apart."""

    def __init__(self, peak=15.0, low=None):
        self.peak = peak
        self.low = low or {}

    def get(self, device, process, temp):
        return PeakTable(self.low.get((process, temp), self.peak), f"{device} {process} {temp}")


def loaded(**changes):
    return replace(targets.load(TARGETS), **changes)


def said(function, *args, **keywords):
    lines = []
    result = function(*args, report=lines.append, **keywords)
    print("\n".join(lines))
    return result, lines


# Least tail current

def test_the_slew_binds_the_committed_targets():
    least, bound, sentence = currents.least_tail(loaded(), PeakTables(15.0))
    assert bound == "slew" and least == pytest.approx(23e6 * 3.4e-12)
    assert sentence.startswith("I3 is bound by the slew: the slew, 23 V/us into 3.4 pF, needs 78.2 uA")


def test_a_bandwidth_target_is_bound_by_gm1_at_the_lowest_peak():
    # gm1 = 2 pi 60 MHz 3.4 pF = 1.282 mS; at 85 % of a 10 /V peak it needs 2 x 1.282 mS / 8.5 /V = 301.6 uA
    tables = PeakTables(15.0, low={("ss", 125): 10.0})
    least, bound, sentence = currents.least_tail(loaded(gb=60e6), tables)
    gm1 = 2 * math.pi * 60e6 * 3.4e-12
    assert bound == "gm1" and least == pytest.approx(2 * gm1 / (0.85 * 10.0), rel=1e-3)
    assert "I3 is bound by gm1: gm1 = 1282 uS for 60 MHz needs 301.6 uA at gm/ID 8.5 /V" in sentence
    assert "of the peak at ss 125 C" in sentence


@pytest.mark.parametrize("low", [("ss", 125), ("ff", -40)])
def test_the_peak_is_taken_at_the_corner_where_it_is_lowest_in_either_place(low):
    _, _, sentence = currents.least_tail(loaded(gb=60e6), PeakTables(15.0, low={low: 10.0}))
    assert f"of the peak at {low[0]} {low[1]} C" in sentence


def test_slew_and_gm1_just_either_side_of_each_other():
    # Put the slew current just over and just under what gm1 needs
    gm_current = 2 * (2 * math.pi * 23e6 * 3.4e-12) / (0.85 * 15.0)
    for scale, bound in ((1.001, "slew"), (0.999, "gm1")):
        least, found, _ = currents.least_tail(loaded(slew=gm_current * scale / 3.4e-12), PeakTables(15.0))
        assert found == bound and least == pytest.approx(max(gm_current, gm_current * scale))


# Whole units

@pytest.mark.parametrize("tail", range(5, 41))
def test_every_candidate_is_even_and_within_the_ratios(tail):
    for ratio in (1.2, 1.33, 1.5):
        choice = currents.candidates(loaded(fold_ratio=ratio, ibias_choices=(10e-6,)), tail * 10e-6)[0]
        assert choice.tail_units == tail and choice.fold_units % 2 == 0
        assert 1.2 <= choice.ratio <= 1.5 and choice.fold_units > choice.tail_units


def test_a_ratio_that_used_to_round_to_i3_gives_a_larger_even_fold():
    # Two units at 1.2 used to round I4 to two units, equal to I3; the tail now takes five units
    choice = currents.candidates(loaded(fold_ratio=1.2, ibias_choices=(10e-6,)), 20e-6)[0]
    assert (choice.tail_units, choice.fold_units) == (5, 6)


def test_the_finer_reference_wins_when_it_takes_less_supply():
    # 52 uA: 6 units of 10 uA with I4 of 8 take 185 uA at the least; 11 units of 5 uA with 14 take 152.5 uA
    for order in ((10e-6, 5e-6), (5e-6, 10e-6)):
        (choice, _), _ = said(currents.choose, loaded(ibias_choices=order, slew=52e-6 / 3.4e-12), PeakTables(30.0))
        assert choice.ibias == pytest.approx(5e-6) and (choice.tail_units, choice.fold_units) == (11, 14)


def test_the_committed_targets_choose_eight_and_ten_units():
    (chosen, bound), lines = said(currents.choose, loaded(), PeakTables(15.0))
    assert bound == "slew" and chosen.ibias == pytest.approx(10e-6)
    assert (chosen.tail_units, chosen.fold_units) == (8, 10)
    assert "  I3 = 8 x 10 uA = 80 uA and I4 = 10 x 10 uA = 100 uA, I4/I3 = 1.250" in lines


# Supply budget

def least_supply():
    # I4 = 100 uA in each fold, the 10 uA reference, the 10 uA VPB1 branch and two quarter units
    return 2 * 100e-6 + 2 * 10e-6 + 2 * 2.5e-6


def test_a_budget_just_over_the_least_supply_passes():
    (chosen, _), _ = said(currents.choose, loaded(supply_budget=least_supply() * 1.001), PeakTables(15.0))
    assert chosen.tail_units == 8


def test_a_budget_just_under_the_least_supply_is_refused_naming_the_figures():
    with pytest.raises(SizingError) as caught:
        said(currents.choose, loaded(supply_budget=least_supply() * 0.999), PeakTables(15.0))
    print(caught.value)
    text = str(caught.value)
    assert "the least supply is 225.0 uA, over the budget of supply_ua = 224.775 uA" in text
    assert "I3 of at least 78.2 uA (slew)" in text and "lower slew_v_us, slew_margin_pct or load_pf" in text


def test_a_bandwidth_bound_target_over_budget_names_the_bandwidth():
    with pytest.raises(SizingError, match="lower gb_mhz or gb_margin_pct, or raise supply_ua"):
        said(currents.choose, loaded(gb=60e6, supply_budget=100e-6), PeakTables(15.0))


# Chosen currents of a written design

def test_the_design_file_gives_back_its_currents():
    from clue import design

    written = design.load(ROOT / "design" / "ota.toml")
    chosen = currents.from_design(loaded(), written)
    assert chosen.ibias == pytest.approx(written.ibias_ua * 1e-6)
    assert (chosen.tail_units, chosen.fold_units) == (written["M3"].units, written["M4"].units)


# Cascode bias branches

def branch_correction(margins):
    """A correction whose sinks carry 2.5, 5 and 10 uA, and whose diode search gives the margin that
    margins holds for each sink current and diode length."""
    from clue.sizing import gmid

    correction = object.__new__(gmid.Correction)
    correction.targets = loaded(ibias=10e-6)
    correction.devices = {"M3": SimpleNamespace(l=2.0)}
    correction.sinks = lambda device_type, unit, gate: [(1, 8.0, {"uA": 2.5}), (1, 4.0, {"uA": 5.0}),
                                                        (1, 2.0, {"uA": 10.0})]
    correction.calls = []

    def branch_diode(diode, length, branch, search):
        correction.calls.append((branch["uA"], length))
        margin = margins.get((branch["uA"], length))
        if margin is None:
            raise SizingError(f"{diode}: the best width leaves 20 mV, under the 50 mV margin")
        return 10.0, margin

    correction.branch_diode = branch_diode
    return correction


def test_the_branch_takes_the_least_current_that_keeps_the_margin():
    # At 2.5 uA no diode keeps the margin; at 5 uA the 8 um diode keeps the most
    margins = {(5.0, 2.0): 0.06, (5.0, 4.0): 0.07, (5.0, 8.0): 0.08, (10.0, 2.0): 0.1}
    correction = branch_correction(margins)
    fingers, sink, branch, diode, width, margin = correction.bias_branch("MB4", "M3", None, "MB5", None)
    print(correction.calls)
    assert (sink, branch["uA"], diode, margin) == (4.0, 5.0, 8.0, 0.08)
    assert correction.calls[:3] == [(2.5, 2.0), (2.5, 4.0), (2.5, 8.0)]


@pytest.mark.parametrize("margins, diode", [({(2.5, 2.0): 0.07, (2.5, 4.0): 0.06}, 2.0),
                                            ({(2.5, 2.0): 0.06, (2.5, 4.0): 0.07}, 4.0),
                                            ({(2.5, 2.0): 0.07, (2.5, 4.0): 0.07}, 2.0)])
def test_of_the_diodes_that_keep_the_margin_the_greatest_wins_in_either_order(margins, diode):
    assert branch_correction(margins).bias_branch("MB4", "M3", None, "MB5", None)[3] == diode


def test_a_branch_that_no_sink_can_bias_is_refused_naming_the_diode():
    with pytest.raises(SizingError, match="no bias branch for MB5 keeps the margin"):
        branch_correction({}).bias_branch("MB4", "M3", None, "MB5", None)


class SquareLaw:
    """A stand-in table of a square-law device, 10 um wide like the sweeps."""

    width = 10.0

    def point(self, l, vgs, vds, vsb=0.0):
        return {"id": 100e-6 / 2 * self.width / l * max(vgs - 0.8, 0.0) ** 2}

    def diode(self, l, id_w, vsb=0.0):
        from types import SimpleNamespace

        return SimpleNamespace(vgs=0.8 + math.sqrt(2 * id_w * l / 100e-6))


def test_a_sink_four_times_as_long_carries_a_quarter_of_the_reference():
    from types import SimpleNamespace

    from clue.sizing import gmid

    correction = object.__new__(gmid.Correction)
    correction.table = lambda device, corner: SquareLaw()
    found = correction.sink_currents("nfet", 10.0, lambda table: table.diode(2.0, 10e-6 / 10.0).vgs, 8.0)
    print({corner: round(value * 1e6, 4) for corner, value in found.items()})
    assert set(found) == set(currents.CORNERS)
    assert all(value == pytest.approx(2.5e-6) for value in found.values())


def test_a_refusal_at_the_tails_floor_says_so():
    # 2 uA of slew current, raised to five units of 2.5 uA, over a 30 uA budget
    tiny = loaded(slew=2e-6 / 3.4e-12, gb=1e6, ibias_choices=(2.5e-6,), supply_budget=30e-6)
    with pytest.raises(SizingError, match="raised to the 5 units of 2.5 uA that the quad's flanks take"):
        said(currents.choose, tiny, PeakTables(15.0))
