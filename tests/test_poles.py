"""Tests of the poles, the phase margin and the MIM at OUT."""

import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from clue import design
from clue.devices.tables import Point
from clue.sizing import currents, design_file, poles, predict, run, targets
from clue.sizing.targets import SizingError

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "ota_targets.toml"
KIT = {"nfet": {"cgdo": 0.3e-9, "cgso": 0.3e-9, "cjs": 0.8e-3, "cjsws": 0.1e-9},
       "pfet": {"cgdo": 0.2e-9, "cgso": 0.2e-9, "cjs": 0.8e-3, "cjsws": 0.1e-9}}


class FixedTable:
    """A stand-in table, 10 um wide, whose every point has the same gm/ID and gate capacitances."""

    width = 10.0

    def __init__(self, gm_id=10.0, cgg=20e-15, cgd=1e-15):
        self.gm_id, self.cgg, self.cgd = gm_id, cgg, cgd

    def at_current(self, l, id_w, vds, vsb=0.0):
        current = id_w * self.width
        values = {"id": current, "gm": self.gm_id * current, "cgg": self.cgg, "cgd": self.cgd, "vdsat": 0.1}
        return Point(l, 1.0, vds, vsb, self.width, values)


def devices():
    unit = {"M1": ("nfet", 4, 2), "M2": ("nfet", 4, 2), "M3": ("nfet", 8, 1), "M4": ("pfet", 10, 2),
            "M5": ("pfet", 10, 2), "M6": ("pfet", 6, 1), "M7": ("pfet", 6, 1), "M8": ("nfet", 6, 1),
            "M9": ("nfet", 6, 1), "M10": ("nfet", 6, 2), "M11": ("nfet", 6, 2)}
    return {name: design.Device(name, kind, 10.0, 1.0, fingers, units) for name, (kind, units, fingers) in unit.items()}


def correction(table):
    return SimpleNamespace(table=lambda device, corner: table, top=0.3, bottom=0.25)


CURRENTS = {"M1": 40e-6, "M2": 40e-6, "M3": 80e-6, "M4": 100e-6, "M5": 100e-6,
            **{name: 60e-6 for name in ("M6", "M7", "M8", "M9", "M10", "M11")}}


# Poles against a hand calculation

def test_the_folding_pole_is_gm7_over_the_folding_node():
    table = FixedTable()
    found = poles.predict(correction(table), devices(), CURRENTS, ("tt", 27, 3.3), 3.4e-12, KIT)

    # M7: 6 units of 10 um at 60 uA, gm = 10 /V x 60 uA = 600 uS; its gate takes cgg of 60 um and both overlaps
    gm7 = 10.0 * 60e-6
    gate7 = 20e-15 * 6 + 2 * 0.2e-9 * 60e-6
    # The source junction of M7 (one stripe of two, six units), the drain junction and Cgd of M5 and M2
    source7 = 0.6 * (0.8e-3 * 6 * 10 * 0.29e-12 + 0.1e-9 * 2 * 6 * 10.29e-6)
    drain5 = 0.6 * (0.8e-3 * 10 * 10 * 0.29e-12 + 0.1e-9 * 2 * 10 * 10.29e-6)
    drain2 = 0.6 * (0.8e-3 * 4 * 10 * 0.29e-12 + 0.1e-9 * 2 * 4 * 10.29e-6)
    cgd5 = 1e-15 * 2 * 10 + 0.2e-9 * 200e-6
    cgd2 = 1e-15 * 2 * 4 + 0.3e-9 * 80e-6
    hand = gm7 / (2 * math.pi * (gate7 + source7 + drain5 + drain2 + cgd5 + cgd2))
    print(f"folding pole {found.fold / 1e6:.2f} MHz, by hand {hand / 1e6:.2f} MHz")
    assert found.fold == pytest.approx(hand, rel=1e-9)

    # gm1 = 10 /V x 40 uA over 3.4 pF
    assert found.ugb == pytest.approx(400e-6 / (2 * math.pi * 3.4e-12), rel=1e-9)


def test_the_phase_margin_adds_each_pole_and_the_mirror_doublet():
    found = poles.Poles(ugb=30e6, fold=300e6, mirror=100e6, source=600e6)
    lag = (math.atan(0.1) + math.atan(0.05) + math.atan(0.3) - math.atan(0.15))
    assert found.phase_margin == pytest.approx(90 - math.degrees(lag))
    # A pole at four times the UGB costs 14 deg on its own
    assert poles.Poles(30e6, 120e6, 1e15, 1e15).phase_margin == pytest.approx(90 - math.degrees(math.atan(0.25)))


def test_the_kit_gives_its_overlap_and_junction_capacitances():
    kit = poles.kit_capacitances()
    for device in ("nfet", "pfet"):
        assert 0.1e-9 < kit[device]["cgdo"] < 0.5e-9 and 0.3e-3 < kit[device]["cjs"] < 2e-3


def test_a_missing_model_card_fails(tmp_path):
    with pytest.raises(SizingError, match="model card is missing"):
        poles.kit_capacitances(tmp_path)


# The least load

@pytest.mark.parametrize("reverse", [False, True])
def test_the_least_load_is_found_where_the_worst_corner_crosses_60_deg(monkeypatch, reverse):
    # Each corner's phase margin rises with the load, one corner 4 deg under the other
    corners = [("tt", 27, 3.3), ("ff", -40, 3.6)][::-1 if reverse else 1]

    def margins(correction, devices, currents, load, kit, found):
        return {corner: SimpleNamespace(phase_margin=50 + 10 * load / 1e-12 - (4 if corner[0] == "ff" else 0))
                for corner in found}

    monkeypatch.setattr(poles, "margins", margins)
    least = poles.least_load(None, None, None, 0.4e-12, KIT, corners, 60.0, 3e-12)
    # 50 + 10 x (C + 0.4) - 4 = 60 at C = 1.0 pF
    assert least == pytest.approx(1.0e-12, rel=1e-6)


def test_the_least_load_is_none_when_the_largest_fails_and_zero_when_none_is_needed(monkeypatch):
    monkeypatch.setattr(poles, "margins", lambda *args: {("tt", 27, 3.3): SimpleNamespace(phase_margin=59.9)})
    assert poles.least_load(None, None, None, 0.0, KIT, [("tt", 27, 3.3)], 60.0, 3e-12) is None
    monkeypatch.setattr(poles, "margins", lambda *args: {("tt", 27, 3.3): SimpleNamespace(phase_margin=60.0)})
    assert poles.least_load(None, None, None, 0.0, KIT, [("tt", 27, 3.3)], 60.0, 3e-12) == 0.0


# Attempts to hold the phase margin

def test_the_attempts_raise_the_cascode_current_then_keep_the_mirror_short_then_add_load():
    found = run.attempts(replace(targets.load(TARGETS), fold_ratio=1.2, load=3.4e-12))
    assert [item[0] for item in found[:4]] == [1.2, 1.3, 1.4, 1.5]
    assert found[4] == (1.2, ("M10",), 0.0) and found[7] == (1.5, ("M10",), 0.0)
    assert found[8][2] == pytest.approx(3.4e-12 * 0.25) and found[-1][2] == pytest.approx(3.4e-12 * (1.25 ** 8 - 1))


def staged(monkeypatch, margins):
    """run.stable with the sizing replaced by stand-ins whose phase margins come from the list, in turn."""
    left = list(margins)

    def choose(trial, tables, report):
        return replace(trial, ibias=10e-6, tail_units=8, fold_units=round(trial.fold_ratio * 8 / 2) * 2), "slew"

    monkeypatch.setattr(currents, "choose", choose)
    monkeypatch.setattr(run.gmid, "correct", lambda tables, chosen, grow: SimpleNamespace(
        figures={"i3": 80e-6, "i4": 100e-6, "quiescent": 60e-6}, devices={}))
    monkeypatch.setattr(run.folded_cascode, "to_devices", lambda result: {"M10": SimpleNamespace(l=2.0)})
    monkeypatch.setattr(run.gmid, "Correction", lambda tables, chosen: None)
    monkeypatch.setattr(poles, "margins", lambda *args: {("tt", 27, 3.3): SimpleNamespace(
        phase_margin=left.pop(0), ugb=30e6, fold=1e9, mirror=1e9)})


def test_a_margin_just_over_the_threshold_stops_the_attempts(monkeypatch):
    staged(monkeypatch, [64.99, 65.01])
    lines = []
    chosen, bound, fixed, corrected, found = run.stable(targets.load(TARGETS), None, KIT, report=lines.append)
    print("\n".join(lines))
    assert len(lines) == 2 and chosen.fold_units == 12


def test_a_margin_just_under_the_threshold_everywhere_is_refused_naming_the_best(monkeypatch):
    staged(monkeypatch, [64.99] * 40)
    with pytest.raises(SizingError, match="the predicted phase margin reaches 65.0 deg at best, at tt 27 C"):
        run.stable(targets.load(TARGETS), None, KIT, report=lambda text: None)


# The MIM at OUT

@pytest.mark.parametrize("picofarads, units, side", [(0.5, 1, 15.65), (1.8228, 1, 30.0), (1.83, 2, 21.25), (0.0, 0, 0.0)])
def test_mim_units_make_up_the_capacitance(picofarads, units, side):
    found = design_file.mim_units(picofarads * 1e-12)
    assert found[0] == units and found[1] == pytest.approx(side, abs=0.05)
    if units:
        # 2 fF/um^2 and 0.19 fF/um: the units hold the capacitance, and 0.05 um less of side would not
        assert units * design.mim_capacitance(found[1], found[1]) >= picofarads * 1e-12 - 1e-18
        assert units * design.mim_capacitance(found[1] - 0.05, found[1] - 0.05) < picofarads * 1e-12


def test_a_design_with_a_mim_writes_its_output_table(tmp_path, monkeypatch):
    result = SimpleNamespace(method="gm/ID", devices={name: SimpleNamespace(basis="") for name in design.OTA_DEVICES},
                             figures={"least_load": 0.3e-12})
    sized = design.load(ROOT / "design" / "ota.toml")
    chosen = replace(targets.load(TARGETS), mim=1.0e-12, ibias=10e-6)
    monkeypatch.setattr(design_file, "to_devices", lambda result: sized.devices)
    path = design_file.write(result, chosen, tmp_path / "ota.toml", "design/ota_targets.toml")
    output = design.load(path).output
    print(output)
    assert output.mim_units == 1 and output.mim_pf >= 1.0 and output.least_load_pf == pytest.approx(0.3)


# The loop gain against the prediction

@pytest.mark.parametrize("ugb, pm, misses", [
    (1.149, 4.9, 0), (0.851, -4.9, 0), (1.151, 0.0, 1), (0.849, 0.0, 1), (1.0, 5.1, 1), (1.0, -5.1, 1),
    (1.2, 6.0, 2),
])
def test_the_loop_misses_just_past_15_percent_and_5_deg(ugb, pm, misses):
    loop = predict.Loop(30e6, 70.0, 30e6 * ugb, 70.0 + pm)
    print(loop.misses())
    assert len(loop.misses()) == misses
