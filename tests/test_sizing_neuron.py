"""Tests of the neuron's sizing."""

import math
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from functools import partial
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from clue import design
from clue.devices.tables import Point, TableError
from clue.sizing import gmid, neuron, poles, run, targets
from clue.sizing.neuron import Load
from clue.sizing.targets import SizingError

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "neuron_targets.toml"
OTA_TARGETS = ROOT / "design" / "ota_targets.toml"
KIT = {"nfet": {"cgdo": 0.3e-9, "cgso": 0.3e-9, "cjs": 0.8e-3, "cjsws": 0.1e-9},
       "pfet": {"cgdo": 0.2e-9, "cgso": 0.2e-9, "cjs": 0.8e-3, "cjsws": 0.1e-9}}
MATCHING = {"nfet": 8.2e-3, "pfet": 12e-3}
# Compare by relative error alone, because pytest's default absolute tolerance of 1e-12 takes any two
# capacitances under a picofarad, or currents under a microamp, as equal
approx = partial(pytest.approx, rel=1e-6, abs=0)


def changed(tmp_path, old, new, path=TARGETS):
    text = path.read_text()
    assert old in text, old
    changed_path = tmp_path / "targets.toml"
    changed_path.write_text(text.replace(old, new, 1))
    return changed_path


def derived():
    return neuron.derived(26.67e6, 19.54e6, 0.17e-12, 109e-6)


class FixedTable:
    """A stand-in table, 10 um wide, with one gm/ID and gate capacitance everywhere."""

    width = 10.0
    body = np.array([0.0, 0.5, 1.0])

    def __init__(self, gm_id=20.0, cgg=20e-15, cgd=1e-15):
        self.gm_id, self.cgg, self.cgd = gm_id, cgg, cgd
        self.asked = []

    def at_current(self, l, id_w, vds, vsb=0.0):
        self.asked.append((l, id_w, vds, vsb))
        current = id_w * self.width
        return Point(l, 0.5, vds, vsb, self.width,
                     {"id": current, "gm": self.gm_id * current, "cgg": self.cgg, "cgd": self.cgd})


class SquareLawTable:
    """A stand-in table of a square-law device in saturation, 10 um wide."""

    width = 10.0
    drain = np.array([0.1, 3.3])

    def __init__(self, k, vt):
        self.k, self.vt = k, vt

    def point(self, l, vgs, vds, vsb=0.0):
        overdrive = max(vgs - self.vt, 0.0)
        return Point(l, vgs, vds, vsb, self.width, {"id": self.k / 2 * self.width / l * overdrive ** 2})


# The reset

def test_slew_and_ugb_of_the_reset_by_hand():
    # 1 V in half of 75 ns; the other 37.5 ns settle 1 V to 10 mV, ln(100) time constants
    slew = neuron.reset_slew(1.0, 0.5, 75e-9)
    ugb = neuron.reset_bandwidth(1.0, 10e-3, 0.5, 75e-9)
    hand = math.log(100) / (2 * math.pi * 37.5e-9)
    print(f"slew {slew / 1e6:.3f} V/us, UGB {ugb / 1e6:.3f} MHz against {hand / 1e6:.3f} MHz by hand")
    assert slew == approx(1.0 / 37.5e-9) and slew == approx(26.667e6, rel=1e-4)
    assert ugb == approx(hand) and ugb == approx(19.54e6, rel=1e-3)
    # A quarter of a 100 ns reset for 0.5 V, and 1 mV left after the other 75 ns
    assert neuron.reset_slew(0.5, 0.25, 100e-9) == approx(20e6)
    assert neuron.reset_bandwidth(0.5, 1e-3, 0.25, 100e-9) == approx(math.log(500) / (2 * math.pi * 75e-9))


def test_derived_targets_in_the_units_of_the_specification():
    found = neuron.derived(26.67e6, 19.54e6, 0.168e-12, 109e-6)
    assert found == {"slew_v_us": approx(26.67), "gb_mhz": approx(19.54),
                     "load_pf": approx(0.168), "supply_ua": approx(109.0)}


# Capacitors

@pytest.mark.parametrize("rate, step, farads", [(1e12, 1.0, 1e-12), (2e12, 1.0, 0.5e-12), (1e12, 0.5, 2e-12)])
def test_membrane_capacitance_by_hand(rate, step, farads):
    assert neuron.membrane_capacitance(rate, step) == approx(farads)


def test_the_membrane_is_drawn_at_least_as_large_in_squares():
    units, side, drawn = neuron.drawn(1e-12, "membrane capacitor")
    # 2 fF/um^2 x 22.2^2 + 0.19 fF/um x 4 x 22.2 = 1002.6 fF; 22.15 um gives 998.1 fF
    print(f"1 pF drawn as {units} x {side:g} um, {drawn * 1e15:.1f} fF")
    assert (units, side) == (1, 22.2) and drawn == approx(1002.55e-15, rel=1e-4)
    assert design.mim_capacitance(22.15, 22.15) < 1e-12
    assert neuron.drawn(10e-12, "membrane capacitor")[0] == 6


@pytest.mark.parametrize("share, refused", [(0.995, True), (1.0, False)])
def test_a_capacitor_under_the_least_mim_is_refused(share, refused):
    # The least cap_mim_m3_1, 2 x 2 um, is 8 fF + 1.52 fF
    farads = share * design.mim_capacitance(2.0, 2.0)
    assert design.mim_capacitance(2.0, 2.0) == approx(9.52e-15)
    if refused:
        with pytest.raises(SizingError, match="under the least cap_mim_m3_1"):
            neuron.drawn(farads, "timing capacitor")
    else:
        assert neuron.drawn(farads, "timing capacitor")[:2] == (1, 2.0)


def test_firing_rate_with_the_reset_by_hand():
    # 1 pF over 1 V at 100 nA takes 10 us, and the reset 75 ns more
    assert neuron.firing_rate(100e-9, 1e-12, 1.0, 75e-9) == approx(1 / 10.075e-6)
    assert neuron.firing_rate(1e-9, 1e-12, 1.0, 75e-9) == approx(1 / 1000.075e-6)


def test_timer_capacitance_by_hand():
    # 2 uA for 75 ns reaches 1.5 V on 100 fF
    assert neuron.timer_capacitance(2e-6, 75e-9, 1.5) == approx(100e-15)
    assert neuron.timer_capacitance(4e-6, 75e-9, 1.5) == approx(200e-15)


def inverter():
    return (design.Device("INV_N", "nfet", 0.42, 0.5, 1, 1), design.Device("INV_P", "pfet", 0.84, 0.5, 1, 1))


def test_the_inverter_threshold_of_square_law_devices_by_hand():
    nfet, pfet = SquareLawTable(100e-6, 0.8), SquareLawTable(40e-6, 0.8)
    trip = neuron.trip_point(nfet, pfet, *inverter(), 3.3)
    # Equal currents: VM = (VDD - VTP + VTN r) / (1 + r), r = sqrt(100 x 0.84 / (40 x 1.68))
    ratio = math.sqrt(100e-6 * 0.84 / (40e-6 * 1.68))
    hand = (3.3 - 0.8 + 0.8 * ratio) / (1 + ratio)
    print(f"inverter threshold {trip:.4f} V, by hand {hand:.4f} V")
    assert trip == approx(hand, abs=1e-6)


def test_an_inverter_that_never_switches_is_refused():
    with pytest.raises(SizingError, match="does not switch"):
        neuron.trip_point(SquareLawTable(100e-6, 3.4), SquareLawTable(40e-6, 0.8), *inverter(), 3.3)


# The leak

def test_the_leak_by_hand():
    device = design.Device("MLK", "nfet", 0.42, 4.0, 1, 1)
    sigma = neuron.leak_sigma(MATCHING, device, device, 19.43)
    # Two draws of 8.2 mV um / sqrt(0.42 x 4 um^2) = 6.327 mV, through gm/ID
    hand = math.sqrt(2) * 8.2e-3 / math.sqrt(0.42 * 4.0) * 19.43
    print(f"sigma {sigma:.4f} against {hand:.4f} by hand")
    assert sigma == approx(hand) and sigma == approx(0.1738, abs=1e-4)
    # 0.3 x 0.3 nA over 1 + 3 sigma
    assert neuron.leak_current(0.3, 0.3e-9, sigma) == approx(0.09e-9 / (1 + 3 * hand))
    assert neuron.leak_current(0.3, 0.3e-9, sigma) == approx(0.0592e-9, abs=0.0001e-9)


def test_a_longer_replica_draws_less_sigma():
    leak = design.Device("MLK", "nfet", 0.42, 4.0, 1, 1)
    replica = design.Device("MLR", "nfet", 0.42, 8.0, 1, 1)
    hand = math.hypot(8.2e-3 / math.sqrt(0.42 * 4.0), 8.2e-3 / math.sqrt(0.42 * 8.0)) * 20.0
    assert neuron.leak_sigma(MATCHING, leak, replica, 20.0) == approx(hand)
    assert neuron.leak_sigma(MATCHING, replica, leak, 20.0) == approx(hand)


def test_the_leak_at_threshold_takes_the_tables_at_its_own_bias():
    loaded = neuron.read_neuron(TARGETS)
    table = FixedTable(gm_id=20.0)
    leak, sigma, gm_id, body = neuron.leak_at_threshold(loaded, table, MATCHING)
    hand_sigma = math.sqrt(2) * 8.2e-3 / math.sqrt(0.42 * 4.0) * 20.0
    assert sigma == approx(hand_sigma) and gm_id == 20.0
    assert leak == approx(0.3 * 0.3e-9 / (1 + 3 * hand_sigma))
    # MLK sits with its source at the threshold and its drain at v_reset, at its own current
    l, id_w, vds, vsb = table.asked[-1]
    assert (l, vds, vsb, body) == (4.0, 1.0, 1.0, 1.0)
    assert id_w * 0.42 == approx(leak, rel=1e-5)


def test_a_threshold_over_the_swept_body_takes_the_top_of_the_sweep(tmp_path):
    loaded = neuron.read_neuron(changed(tmp_path, "v_threshold = 1.0", "v_threshold = 1.2"))
    table = FixedTable()
    assert neuron.leak_at_threshold(loaded, table, MATCHING)[3] == 1.0
    assert table.asked[-1][3] == 1.0 and table.asked[-1][2] == approx(0.8)


@pytest.mark.parametrize("value, written", [(0.059123e-9, 0.0591e-9), (0.0599999e-9, 0.0599e-9), (0.06e-9, 0.06e-9),
                                            (1.2345e-6, 1.23e-6)])
def test_written_figures_are_rounded_down(value, written):
    assert neuron.floor_digits(value) == approx(written, rel=1e-9)


# Supply

def test_every_branch_copies_by_aspect():
    loaded = neuron.read_neuron(TARGETS)
    flows = neuron.branches(loaded, 0.06e-9)
    print(flows)
    # MC4 is two units of MC3's size; MT2, MT4 and the clear's sink MT7 copy one to one
    assert flows["comparator"] == {"IBCMP": approx(1e-6), "MC2": approx(1e-6),
                                   "MC4": approx(2e-6), "MC10": approx(1e-6)}
    assert flows["timer"] == {"ITIMER": approx(2e-6), "MT2": approx(2e-6), "MT4": approx(2e-6),
                              "MT7": approx(2e-6)}
    assert flows["leak"] == {"ILEAK": approx(0.06e-9), "MLK": approx(0.06e-9)}

    # MC2 twice as wide doubles every copy of the comparator's reference
    devices = {**loaded.devices, "MC2": replace(loaded.devices["MC2"], w=4.0)}
    flows = neuron.branches(replace(loaded, devices=devices), 0.06e-9)
    assert flows["comparator"]["MC4"] == approx(4e-6) and flows["comparator"]["MC10"] == approx(2e-6)

    # MT7 copies MT1, not MT2: half as wide halves the sink alone, and MT1 twice as wide halves both copies
    devices = {**loaded.devices, "MT7": replace(loaded.devices["MT7"], w=1.0)}
    flows = neuron.branches(replace(loaded, devices=devices), 0.06e-9)
    assert flows["timer"]["MT7"] == approx(1e-6) and flows["timer"]["MT2"] == approx(2e-6)
    devices = {**loaded.devices, "MT1": replace(loaded.devices["MT1"], w=4.0)}
    flows = neuron.branches(replace(loaded, devices=devices), 0.06e-9)
    assert flows["timer"]["MT7"] == approx(1e-6) and flows["timer"]["MT2"] == approx(1e-6)


PARTS = {"OTA": 109e-6, "comparator": 5e-6, "timer": 6e-6, "leak": 0.12e-12}


@pytest.mark.parametrize("row, refused", [(119.999e-6, True), (120.0002e-6, False)], ids=["over", "under"])
def test_the_neuron_just_over_its_row_is_refused(row, refused):
    parts = {**PARTS, "OTA": 109e-6}
    if refused:
        with pytest.raises(SizingError) as error:
            neuron.whole_supply(parts, row, "here")
        message = str(error.value)
        print(message)
        assert "the neuron takes 120.000 uA, over the row of supply_ua = 119.999 uA" in message
        assert "OTA 109 uA, comparator 5 uA, timer 6 uA, leak 1.2e-07 uA" in message
        assert len(message.splitlines()) == 1
    else:
        assert neuron.whole_supply(parts, row, "here") == approx(120e-6)


def test_the_neuron_on_its_row_is_accepted():
    assert neuron.whole_supply({"OTA": 100e-6, "comparator": 20e-6}, 120e-6, "here") == approx(120e-6)


@pytest.mark.parametrize("row, refused", [(10.999e-6, True), (11.001e-6, False)])
def test_a_row_that_the_comparator_and_timer_take_leaves_no_budget(row, refused):
    loaded = replace(neuron.read_neuron(TARGETS), row=row)
    others = {"comparator": 5e-6, "timer": 6e-6}
    if refused:
        with pytest.raises(SizingError, match="leave nothing for the OTA"):
            neuron.budget(loaded, others)
    else:
        assert neuron.budget(loaded, others) == approx(0.001e-6)


# The load on OUT

def example_devices():
    return neuron.read_neuron(TARGETS).devices


def junction(w, stripes, kind):
    return 0.6 * (KIT[kind]["cjs"] * stripes * w * 0.29e-12 + KIT[kind]["cjsws"] * 2 * stripes * (w + 0.29) * 1e-6)


def test_the_load_sum_by_hand():
    found = neuron.neuron_load(example_devices(), KIT, 7e-15, 180e-15, 1e-12)
    # OUT: MC6's gate, the drains and overlaps of MSN (2 um) and MSP (8 um), and the source of MLK (0.42 um)
    out = (7e-15 + junction(2, 1, "nfet") + 0.3e-9 * 2e-6 + junction(8, 1, "pfet") + 0.2e-9 * 8e-6
           + junction(0.42, 1, "nfet"))
    # MEM: M2's gate, the sources and overlaps of the switch, and the drain of MLK
    mem = (180e-15 + junction(2, 1, "nfet") + 0.3e-9 * 2e-6 + junction(8, 1, "pfet") + 0.2e-9 * 8e-6
           + junction(0.42, 1, "nfet"))
    total = out + 1e-12 * mem / (1e-12 + mem)
    print(f"OUT {found.out * 1e15:.3f} fF, MEM {found.mem * 1e15:.3f} fF, load_pf {found.total * 1e15:.3f} fF "
          f"against {total * 1e15:.3f} fF by hand")
    assert found.out == approx(out) and found.mem == approx(mem)
    assert found.total == approx(total)


def test_the_membrane_puts_mem_on_out_in_series():
    load_sum = Load(out=10e-15, mem=250e-15, membrane=1e-12)
    assert load_sum.feedback == approx(0.8)
    assert load_sum.total == approx(10e-15 + 200e-15)


def test_the_comparator_gate_takes_half_its_tail():
    loaded = neuron.read_neuron(TARGETS)
    table = FixedTable(cgg=20e-15)
    found = neuron.comparator_gate(loaded, table, KIT, 2e-6)
    # MC6 is 4/1 um: 20 fF per 10 um, and both overlaps at 0.2 fF/um
    assert found == approx(20e-15 * 0.4 + 2 * 0.2e-9 * 4e-6)
    l, id_w, _, _ = table.asked[-1]
    assert l == 1.0 and id_w == approx(1e-6 / 4)


def unsized(*args, **kwargs):
    raise SizingError("no OTA without a MIM")


SWITCH = {("tt", 27, 3.3): 200.0, ("ss", 125, 3.0): 250.0}


def test_a_load_that_never_settles_is_refused(monkeypatch):
    loaded = neuron.read_neuron(TARGETS)
    start = replace(targets.load(TARGETS, derived()), ibias=5e-6)
    corrected = SimpleNamespace(figures={"i3": 25e-6})
    gates = iter([100e-15, 200e-15] * neuron.LOAD_ROUNDS)
    monkeypatch.setattr(neuron.currents, "choose", unsized)
    monkeypatch.setattr(neuron.run, "stable", lambda target, *args, **kwargs: (target, "", (), corrected, {}))
    monkeypatch.setattr(neuron, "pair_gate", lambda *args: next(gates))
    monkeypatch.setattr(neuron.folded_cascode, "to_devices",
                        lambda result: {"M2": design.Device("M2", "nfet", 10.0, 2.0, 1, 4)})
    with pytest.raises(SizingError, match=f"did not settle in {neuron.LOAD_ROUNDS} rounds"):
        neuron.settle_load(loaded, start, None, KIT, 7e-15, 1e-12, SWITCH, print)


def test_a_load_that_repeats_is_settled(monkeypatch):
    loaded = neuron.read_neuron(TARGETS)
    start = replace(targets.load(TARGETS, derived()), ibias=5e-6)
    corrected = SimpleNamespace(figures={"i3": 25e-6})
    monkeypatch.setattr(neuron.currents, "choose", unsized)
    monkeypatch.setattr(neuron.run, "stable", lambda target, *args, **kwargs: (target, "", (), corrected, {}))
    monkeypatch.setattr(neuron, "pair_gate", lambda *args: 150e-15)
    monkeypatch.setattr(neuron.folded_cascode, "to_devices",
                        lambda result: {"M2": design.Device("M2", "nfet", 10.0, 2.0, 1, 4)})
    settled, load_sum = neuron.settle_load(loaded, start, None, KIT, 7e-15, 1e-12, SWITCH, print)
    assert load_sum.mem > 150e-15 and settled.bench_load == approx(load_sum.total)
    assert settled.load - settled.bench_load == approx(0.05e-12)
    # The switch's pole is taken into the settled MEM at every corner
    assert [corner for corner, _ in settled.feedback] == list(SWITCH)
    assert [pole for _, pole in settled.feedback] == approx(
        [1 / (2 * math.pi * resistance * load_sum.mem) for resistance in SWITCH.values()])


# The loop in both states

def fake_states(monkeypatch, margins):
    monkeypatch.setattr(neuron.folded_cascode, "to_devices", lambda result: {})
    monkeypatch.setattr(neuron.gmid, "Correction", lambda tables, target: None)
    monkeypatch.setattr(neuron.poles, "device_currents", lambda result: {})
    loads = []

    def found(correction, devices, flowing, load_value, kit, corners, feedback):
        loads.append((load_value, feedback))
        return {corner: SimpleNamespace(phase_margin=value, ugb=50e6) for corner, value in margins.items()}

    monkeypatch.setattr(neuron.poles, "margins", found)
    return loads


@pytest.mark.parametrize("margins", [{("tt", 27, 3.3): 70.0, ("ss", -40, 3.0): 61.0},
                                     {("ss", -40, 3.0): 61.0, ("tt", 27, 3.3): 70.0}], ids=["rising", "falling"])
def test_both_states_take_the_worst_corner_in_both_orders(monkeypatch, margins):
    loads = fake_states(monkeypatch, margins)
    closed = ((("ss", -40, 3.0), 2e9),)
    chosen = replace(targets.load(TARGETS, derived()), load=0.67e-12, bench_load=0.17e-12, feedback=closed)
    load_sum = Load(out=10e-15, mem=250e-15, membrane=1e-12)
    lines = []
    least = neuron.both_states(None, chosen, None, KIT, load_sum, lines.append)
    print("\n".join(lines))
    assert list(least.values()) == [61.0, 61.0]
    assert all("61.0 deg at ss -40 C" in line for line in lines)
    # The node is the OTA's own 0.5 pF and OUT's 10 fF; closed, MEM adds on, integrating it is seen through 0.8
    assert [value for value, _ in loads] == [approx(0.51e-12 + 0.25e-12), approx(0.51e-12 / 0.8 + 0.25e-12)]
    # Only the closed switch puts its pole in the loop
    assert [feedback for _, feedback in loads] == [closed, ()]


@pytest.mark.parametrize("worst, refused", [(59.9, True), (60.0, False)])
def test_a_state_under_60_deg_is_refused(monkeypatch, worst, refused):
    fake_states(monkeypatch, {("tt", 27, 3.3): 70.0, ("ff", -40, 3.6): worst})
    chosen = replace(targets.load(TARGETS, derived()), load=0.67e-12, bench_load=0.17e-12)
    load_sum = Load(out=10e-15, mem=250e-15, membrane=1e-12)
    if refused:
        with pytest.raises(SizingError, match="59.9 deg at ff -40 C, under 60 deg"):
            neuron.both_states(None, chosen, None, KIT, load_sum, print)
    else:
        neuron.both_states(None, chosen, None, KIT, load_sum, print)


# M1 at its least width

def pair_correction(gm_id_reached):
    """A correction whose table cannot reach any gm/ID asked of it, and gives gm_id_reached at one finger a unit."""
    class Table:
        width = 10.0

        def at_gm_id(self, l, gm_id, vds, vsb=0.0):
            raise TableError(f"gm/ID = {gm_id:g} /V is outside the table")

        def at_current(self, l, id_w, vds, vsb=0.0):
            current = id_w * self.width
            return Point(l, 1.0, vds, vsb, self.width, {"id": current, "gm": gm_id_reached * current})

    correction = object.__new__(gmid.Correction)
    correction.targets = SimpleNamespace(gb=20e6, load=0.2e-12, units={"M1": 4}, length=lambda name: 1.0)
    correction.i3 = 25e-6
    correction.top = 0.45
    correction.least_pair = set()
    correction.table = lambda device, corner: Table()
    return correction


@pytest.mark.parametrize("reached, least", [(2.02, True), (2.0, False)], ids=["inside", "past"])
def test_a_pair_beyond_the_tables_takes_its_least_width_only_when_that_gives_gm1(reached, least):
    # gm1 = 2 pi 20 MHz 0.2 pF = 25.1 uS over 12.5 uA, gm/ID 2.01 /V
    correction = pair_correction(reached)
    corner = ("tt", 27, 3.3)
    if least:
        assert correction.pair_width(corner) == approx(40.0)
        assert correction.least_pair == {corner}
    else:
        with pytest.raises(TableError, match="outside the table"):
            correction.pair_width(corner)
        assert not correction.least_pair


# The targets file

def test_the_committed_targets_load():
    loaded = neuron.read_neuron(TARGETS)
    assert loaded.rate == approx(1e12) and loaded.step == approx(1.0)
    assert loaded.reset == approx(75e-9) and loaded.row == approx(120e-6)
    assert loaded.i_low == approx(0.3e-9) and loaded.error == approx(10e-3)
    assert sorted(loaded.devices) == sorted(neuron.TYPES)
    sized = targets.load(TARGETS, derived())
    assert sized.ibias_choices == (approx(5e-6),)
    # The slew and UGB carry the margins of the specification
    assert sized.slew == approx(26.67e6 * 1.15) and sized.gb == approx(19.54e6 * 1.15)
    assert sized.load == approx(0.22e-12) and sized.supply_budget == approx(109e-6)
    neuron.check_levels(loaded, sized)


@pytest.mark.parametrize("old, new, words", [
    ("rate_khz_per_na = 1.0\n", "", "neuron.rate_khz_per_na is missing"),
    ("reset_ns = 75.0\n", "", "neuron.reset_ns is missing"),
    ("supply_ua = 120.0\n", "", "neuron.supply_ua is missing"),
    ("reset_ns = 75.0", 'reset_ns = "75 ns"', "neuron.reset_ns must be a number, not '75 ns'"),
    ("rate_khz_per_na = 1.0", "rate_khz_per_na = nan", "neuron.rate_khz_per_na must be a number, not nan"),
    ("i_low_na = 0.3", "i_low_na = true", "neuron.i_low_na must be a number"),
    ("itimer_ua = 2.0", "itimer_ua = -2.0", "neuron.itimer_ua must be positive"),
    ("reset_ns = 75.0", "reset_ns = 0.0", "neuron.reset_ns must be positive"),
    ("slew_share = 0.5", "slew_share = 1.0", "neuron.slew_share must lie between 0 and 1"),
    ("leak_share = 0.3", "leak_share = 1.0", "neuron.leak_share must lie between 0 and 1"),
    ("v_threshold = 1.0", "v_threshold = 2.0", "v_reset must lie above v_threshold"),
    ("error_mv = 10.0", "error_mv = 1000.0", "error_mv must be under the threshold step of 1000 mV"),
    ("icmp_ua = 1.0", "icmp_ua = 1.0\nspeed = 2.0", "unknown key neuron.speed"),
    ("[neuron.device.MSN]", "[neuron.device.MSX]", "no size for neuron.device.MSN"),
    ("[neuron.device.MSN]\ntype = \"nfet\"", "[neuron.device.MSN]\ntype = \"pfet\"",
     'neuron.device.MSN.type must be "nfet"'),
    ("[neuron.device.MLK]\ntype = \"nfet\"\nw = 0.42", "[neuron.device.MLK]\ntype = \"nfet\"\nw = 0.3",
     "neuron.device.MLK is 0.3/4 um, under the kit's 0.42/0.5 um"),
    ("[neuron.device.MLK]\ntype = \"nfet\"\nw = 0.42", "[neuron.device.MLK]\ntype = \"nfet\"\nw = nan",
     "neuron.device.MLK.w must be a number"),
    ("[neuron.device.MLK]\ntype = \"nfet\"\nw = 0.42", "[neuron.device.MLK]\ntype = \"nfet\"\nw = \"wide\"",
     "neuron.device.MLK.w must be a number"),
    ("[neuron.device.MC4]\ntype = \"pfet\"\nw = 4\nl = 2\nfingers = 1\nunits = 2",
     "[neuron.device.MC4]\ntype = \"pfet\"\nw = 4\nl = 2\nfingers = 1\nunits = 0", "neuron.device.MC4.units must be"),
    ("[neuron.device.MC4]\ntype = \"pfet\"\nw = 4\nl = 2\nfingers = 1\n",
     "[neuron.device.MC4]\ntype = \"pfet\"\nw = 4\nl = 2\n", "neuron.device.MC4.fingers is missing"),
    ("[neuron.device.MC4]\ntype = \"pfet\"", "[neuron.device.MC4]\nm = 2\ntype = \"pfet\"",
     "unknown key neuron.device.MC4.m"),
    ("[neuron.device.NOR_P]", "[neuron.device.XX]\ntype = \"nfet\"\n\n[neuron.device.NOR_P]",
     "unknown device neuron.device.XX"),
    ("[neuron]", "[neuron", "targets.toml"),
])
def test_bad_neuron_targets_fail(tmp_path, old, new, words):
    with pytest.raises(SizingError, match=re.escape(words)):
        neuron.read_neuron(changed(tmp_path, old, new))


def test_a_missing_targets_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no such targets file"):
        neuron.read_neuron(tmp_path / "none.toml")


def test_a_targets_file_without_neuron_is_refused_for_a_neuron(tmp_path):
    with pytest.raises(SizingError, match=r"no \[neuron\] table, so --neuron has nothing to size"):
        neuron.read_neuron(OTA_TARGETS)
    with pytest.raises(SizingError, match=r"no \[neuron\] table"):
        targets.load(OTA_TARGETS, derived())


def test_a_neuron_targets_file_needs_the_neuron_sizing():
    with pytest.raises(SizingError, match=r"holds a \[neuron\] table, so it sizes a neuron"):
        targets.load(TARGETS)


@pytest.mark.parametrize("key, value", [("slew_v_us", "20.0"), ("gb_mhz", "20.0"), ("load_pf", "3.0"),
                                        ("supply_ua", "120.0")])
def test_both_the_ota_key_and_the_neuron_is_refused(tmp_path, key, value):
    path = changed(tmp_path, "offset_mv = 6.0", f"offset_mv = 6.0\n{key} = {value}")
    with pytest.raises(SizingError, match=f"specification.{key} is given as well as \\[neuron\\]"):
        targets.load(path, derived())


@pytest.mark.parametrize("old, new, words", [
    ("v_threshold = 1.0", "v_threshold = 0.59", "v_threshold = 0.59 V lies under specification.vout_min = 0.6 V"),
    ("v_reset = 2.0", "v_reset = 2.21", "v_reset = 2.21 V lies over specification.vout_max = 2.2 V"),
    ("vin_min = 1.6", "vin_min = 2.01", "v_reset = 2 V lies outside the input range 2.01 V to 2.2 V"),
])
def test_levels_outside_the_ranges_are_refused(tmp_path, old, new, words):
    path = changed(tmp_path, old, new)
    with pytest.raises(SizingError, match=words):
        neuron.check_levels(neuron.read_neuron(path), targets.load(path, derived()))


@pytest.mark.parametrize("old, new", [("v_threshold = 1.0", "v_threshold = 0.6"), ("v_reset = 2.0", "v_reset = 2.2"),
                                      ("vin_min = 1.6", "vin_min = 2.0")])
def test_levels_on_the_ranges_are_accepted(tmp_path, old, new):
    path = changed(tmp_path, old, new)
    neuron.check_levels(neuron.read_neuron(path), targets.load(path, derived()))


# The command

def clue(*words):
    result = subprocess.run([sys.executable, "-m", "clue.cli", "size", *words], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stdout, result.stderr)
    return result.returncode, result.stderr


def test_the_command_refuses_neuron_targets_without_a_neuron_file(tmp_path):
    status, error = clue("--targets", str(TARGETS), "--out", str(tmp_path / "ota.toml"))
    assert status == 2 and "Traceback" not in error
    assert "holds a [neuron] table" in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "ota.toml").exists()


def test_the_command_refuses_a_neuron_file_for_ota_targets(tmp_path):
    status, error = clue("--targets", str(OTA_TARGETS), "--out", str(tmp_path / "ota.toml"),
                         "--neuron", str(tmp_path / "neuron.toml"))
    assert status == 2 and "Traceback" not in error
    assert "no [neuron] table, so --neuron has nothing to size" in error
    assert not (tmp_path / "neuron.toml").exists()


# The committed files

def test_the_committed_neuron_file_carries_the_targets():
    written = tomllib.loads((ROOT / "design" / "neuron.toml").read_text())
    loaded = neuron.read_neuron(TARGETS)
    ota = design.load(ROOT / written["ota"]["design"])
    assert written["ota"] == {"design": "design/ota_neuron.toml", "cell": "ota_neuron"}
    assert written["ports"]["ibias_ua"] == ota.ibias_ua == 5
    assert written["ports"]["v_reset"] == loaded.v_reset and written["ports"]["v_threshold"] == loaded.v_threshold
    # The leak reference stays under the share of the lowest current at three sigma
    assert 0 < written["ports"]["ileak_na"] <= 0.3 * 0.3 / (1 + 3 * 0.17)
    membrane = design.mim_capacitance(written["membrane"]["w"], written["membrane"]["l"]) * written["membrane"]["units"]
    assert membrane == approx(1e-12, rel=0.01)
    assert list(written["device"]) == list(neuron.TYPES)
    for name, device in loaded.devices.items():
        assert written["device"][name] == {"type": device.type, "w": device.w, "l": device.l,
                                           "fingers": device.fingers, "units": device.units}
    print(f"ILEAK {written['ports']['ileak_na']} nA, membrane {membrane * 1e12:.3f} pF, OTA MIM "
          f"{ota.output.mim_pf:.3f} pF")


# The whole run, with stand-ins for the tables and the OTA's sizing

class StandInTable(FixedTable):
    """A stand-in table: one gm/ID and cgg at any current, and the square law at any VGS."""

    drain = np.array([0.1, 3.3])

    def __init__(self, k, vt):
        super().__init__()
        self.square = SquareLawTable(k, vt)
        self.points = []

    def point(self, l, vgs, vds, vsb=0.0):
        self.points.append((l, vgs, vds, vsb))
        return self.square.point(l, vgs, vds, vsb)


def fake_sizing(monkeypatch, over_budget):
    """Stand in for the tables and the OTA's sizing; the OTA takes 1 nA more or less than its budget."""
    tables = {"nfet": StandInTable(100e-6, 0.8), "pfet": StandInTable(40e-6, 0.8)}
    monkeypatch.setattr(neuron, "Tables", lambda folder: SimpleNamespace(get=lambda device, *corner: tables[device]))
    monkeypatch.setattr(neuron, "settle_load", lambda loaded, sized, *args: (
        replace(sized, ibias=5e-6, tail_units=5, fold_units=6), Load(10e-15, 190e-15, 1e-12)))
    written = []

    def sized(chosen, *args):
        supply = chosen.supply_budget + (1e-9 if over_budget else -1e-9)
        return chosen, None, SimpleNamespace(figures={"supply": supply})

    monkeypatch.setattr(neuron.run, "sized", sized)
    monkeypatch.setattr(neuron.run, "summary", lambda *args: None)
    monkeypatch.setattr(neuron, "both_states", lambda *args: None)
    monkeypatch.setattr(neuron.folded_cascode, "to_devices",
                        lambda result: {name: design.Device(name, "pfet", 10.0, 0.5, 1, 2) for name in ("M7", "M9")})
    monkeypatch.setattr(neuron.design_file, "write", lambda result, chosen, path, source: written.append(path) or path)
    return written


@pytest.mark.parametrize("over_budget", [True, False], ids=["over", "under"])
def test_the_run_refuses_a_neuron_over_its_row_before_writing(monkeypatch, tmp_path, over_budget):
    written = fake_sizing(monkeypatch, over_budget)
    out = tmp_path / "neuron.toml"
    lines = []
    if over_budget:
        with pytest.raises(SizingError, match=r"the neuron takes 120\.001 uA, over the row of supply_ua = 120 uA"):
            neuron.size(TARGETS, "tables", tmp_path / "ota.toml", tmp_path / "square.toml", out, lines.append)
        assert not written and not out.exists()
    else:
        neuron.size(TARGETS, "tables", tmp_path / "ota.toml", tmp_path / "square.toml", out, lines.append)
        assert written == [tmp_path / "ota.toml", tmp_path / "square.toml"]
        data = tomllib.loads(out.read_text())
        assert data["ota"]["design"] == (tmp_path / "ota.toml").as_posix() and data["ports"]["ibias_ua"] == 5
        assert list(data["device"]) == list(neuron.TYPES)
        assert any(line.startswith("  120.0 uA of the 120 uA row: OTA 107 uA") for line in lines)
    print("\n".join(lines))


# The closed switch in the loop

TT, SS, FF = ("tt", 27, 3.3), ("ss", 125, 3.0), ("ff", -40, 3.6)


def test_the_phase_margin_with_a_feedback_pole_by_hand():
    found = poles.Poles(ugb=20e6, fold=200e6, mirror=100e6, source=400e6, feedback=80e6)
    old = math.atan(0.1) + math.atan(0.05) + math.atan(0.2) - math.atan(0.1)
    hand = 90 - math.degrees(old + math.atan(0.25))
    print(f"phase margin {found.phase_margin:.3f} deg, by hand {hand:.3f} deg")
    assert found.phase_margin == approx(hand, abs=1e-9)

    # A pole at infinity leaves the margin without one
    assert replace(found, feedback=math.inf).phase_margin == approx(90 - math.degrees(old), abs=1e-9)
    assert poles.Poles(20e6, 200e6, 100e6, 400e6).phase_margin == replace(found, feedback=math.inf).phase_margin

    # Half the pole costs atan(0.5) in place of atan(0.25)
    halved = replace(found, feedback=40e6)
    assert halved.phase_margin == approx(90 - math.degrees(old + math.atan(0.5)), abs=1e-9)
    assert halved.phase_margin < found.phase_margin - 10


def ota_devices():
    kinds = {"M1": "nfet", "M2": "nfet", "M3": "nfet", "M4": "pfet", "M5": "pfet", "M6": "pfet", "M7": "pfet",
             "M8": "nfet", "M9": "nfet", "M10": "nfet", "M11": "nfet"}
    return {name: design.Device(name, kind, 10.0, 1.0, 1, 4) for name, kind in kinds.items()}


OTA_CURRENTS = {"M1": 20e-6, "M2": 20e-6, "M3": 40e-6, "M4": 50e-6, "M5": 50e-6,
                **{name: 30e-6 for name in ("M6", "M7", "M8", "M9", "M10", "M11")}}


def stand_in_margins(feedback=()):
    correction = SimpleNamespace(table=lambda device, corner: FixedTable(gm_id=10.0), top=0.3, bottom=0.25)
    return poles.margins(correction, ota_devices(), OTA_CURRENTS, 1e-12, KIT, (TT, SS, FF), feedback)


@pytest.mark.parametrize("pairs, least", [(((TT, 40e6), (SS, 20e6)), SS), (((TT, 20e6), (SS, 40e6)), TT),
                                          (((SS, 20e6), (TT, 40e6)), SS)], ids=["rising", "falling", "listed_out_of_order"])
def test_margins_give_each_listed_corner_its_own_feedback_pole(pairs, least):
    found = stand_in_margins(pairs)
    alone = stand_in_margins()
    for corner, pole in pairs:
        assert found[corner].feedback == pole
        assert found[corner].phase_margin < alone[corner].phase_margin
    # A corner that is not listed gets no feedback pole
    assert found[FF].feedback == math.inf and found[FF] == alone[FF]
    assert alone[TT].feedback == alone[SS].feedback == math.inf
    # The stand-in gives every corner the same OTA poles, so the lower feedback pole sets the least margin
    worst = min(found, key=lambda key: found[key].phase_margin)
    print({neuron.currents.corner_name(key): round(value.phase_margin, 2) for key, value in found.items()})
    assert worst == least


@pytest.mark.parametrize("pairs", [((TT,),), ((TT, 20e6, 1.0),), (5.0,)], ids=["short", "long", "bare"])
def test_garbled_feedback_pairs_fail(pairs):
    with pytest.raises((TypeError, ValueError)):
        stand_in_margins(pairs)


def switch_tables(top=2.0, nfet_vt=0.8, pfet_vt=0.8):
    """The square-law stand-ins, swept in VSB from 0 V up to top."""
    found = {"nfet": StandInTable(100e-6, nfet_vt), "pfet": StandInTable(40e-6, pfet_vt)}
    for table in found.values():
        table.body = np.array([0.0, top / 2, top])
    return SimpleNamespace(get=lambda device, process, temp: found[device]), found


# Each device's drain current at the reset level of 2 V and VDD 3.3 V, scaled from the 10 um table
MSN_ID = 100e-6 / 2 * 10 / 0.5 * (3.3 - 2.0 - 0.8) ** 2 * 2 / 10
MSP_ID = 40e-6 / 2 * 10 / 0.5 * (2.0 - 0.8) ** 2 * 8 / 10


def test_the_closed_switch_by_hand():
    tables, found = switch_tables()
    resistance = neuron.switch_resistance(tables, example_devices(), 2.0, TT)
    # MSN 2/0.5 um at VGS 1.3 V and MSP 8/0.5 um at VSG 2 V, each at the least swept VDS of 0.1 V
    hand = 1 / (1 / (0.1 / MSN_ID) + 1 / (0.1 / MSP_ID))
    print(f"closed switch {resistance:.2f} ohm, by hand {hand:.2f} ohm (MSN {0.1 / MSN_ID:.0f} ohm, "
          f"MSP {0.1 / MSP_ID:.0f} ohm)")
    assert resistance == approx(hand) and resistance == approx(195.77, abs=0.01)
    # Each side's source sits on the reset level, the n side's 2 V above its body and the p side's 1.3 V under
    assert found["nfet"].points == [approx((0.5, 1.3, 0.1, 2.0))]
    assert found["pfet"].points == [approx((0.5, 2.0, 0.1, 1.3))]


@pytest.mark.parametrize("top, n_body, p_body", [(2.0, 2.0, 1.3), (1.99, 1.99, 1.3), (1.31, 1.31, 1.3),
                                                 (1.29, 1.29, 1.29), (1.0, 1.0, 1.0)])
def test_a_source_above_the_swept_body_takes_the_top_of_the_sweep(top, n_body, p_body):
    tables, found = switch_tables(top)
    resistance = neuron.switch_resistance(tables, example_devices(), 2.0, TT)
    assert found["nfet"].points[-1][3] == approx(n_body)
    assert found["pfet"].points[-1][3] == approx(p_body)
    assert resistance == approx(0.1 / (MSN_ID + MSP_ID))


@pytest.mark.parametrize("nfet_vt, pfet_vt, conducts", [
    (1.3, 2.0, None), (3.4, 3.4, None), (1.29, 2.0, "MSN"), (1.3, 1.99, "MSP"), (3.4, 0.8, "MSP"), (0.8, 3.4, "MSN"),
])
def test_a_switch_that_does_not_conduct_is_refused(nfet_vt, pfet_vt, conducts):
    tables, _ = switch_tables(nfet_vt=nfet_vt, pfet_vt=pfet_vt)
    if conducts is None:
        with pytest.raises(SizingError, match="the reset switch does not conduct at tt 27 C"):
            neuron.switch_resistance(tables, example_devices(), 2.0, TT)
        return
    # One side on its own closes the switch
    resistance = neuron.switch_resistance(tables, example_devices(), 2.0, TT)
    device, drive, vt, k = ("MSN", 1.3, nfet_vt, 100e-6) if conducts == "MSN" else ("MSP", 2.0, pfet_vt, 40e-6)
    current = k / 2 * 10 / 0.5 * (drive - vt) ** 2 * example_devices()[device].w / 10
    assert resistance == approx(0.1 / current, rel=1e-6)


def test_a_switch_outside_the_tables_fails_naming_its_device():
    tables, found = switch_tables()

    def outside(*args):
        raise TableError("VGS = 2 V is outside the table")

    found["pfet"].point = outside
    with pytest.raises(SizingError, match="MSP closed at ss 125 C: VGS = 2 V is outside the table"):
        neuron.switch_resistance(tables, example_devices(), 2.0, SS)


def test_the_feedback_poles_by_hand():
    load_sum = Load(out=10e-15, mem=250e-15, membrane=1e-12)
    found = neuron.feedback_poles({TT: 200.0, SS: 400.0}, load_sum)
    # 200 ohm into 250 fF is 3.18 GHz, twice the resistance half that
    assert [corner for corner, _ in found] == [TT, SS]
    assert [pole for _, pole in found] == approx([1 / (2 * math.pi * 200 * 250e-15),
                                                         1 / (2 * math.pi * 400 * 250e-15)])
    assert found[0][1] == approx(3.183e9, rel=1e-3)
    # Only what hangs on MEM counts
    other = Load(out=40e-15, mem=250e-15, membrane=2e-12)
    assert neuron.feedback_poles({TT: 200.0, SS: 400.0}, other) == found


def fake_poles(monkeypatch, predict):
    monkeypatch.setattr(neuron.folded_cascode, "to_devices", lambda result: {"M10": SimpleNamespace(l=1.0)})
    monkeypatch.setattr(neuron.gmid, "Correction", lambda tables, target: None)
    monkeypatch.setattr(neuron.poles, "device_currents", lambda result: {})
    monkeypatch.setattr(neuron.poles, "predict", predict)


@pytest.mark.parametrize("lag, refused", [(10.1, True), (9.9, False)], ids=["past", "inside"])
def test_a_switch_pole_that_takes_the_closed_loop_under_60_deg_is_refused(monkeypatch, lag, refused):
    # The OTA's own poles cost 20 deg at every corner, and the switch's pole the lag at ff alone
    def predict(correction, devices, flowing, corner, load, kit, feedback=math.inf):
        return poles.Poles(ugb=20e6, fold=20e6 / math.tan(math.radians(20)), mirror=math.inf, source=math.inf,
                           feedback=feedback)

    fake_poles(monkeypatch, predict)
    pole = 20e6 / math.tan(math.radians(lag))
    chosen = replace(targets.load(TARGETS, derived()), load=0.67e-12, bench_load=0.17e-12, feedback=((FF, pole),))
    load_sum = Load(out=10e-15, mem=250e-15, membrane=1e-12)
    lines = []
    if refused:
        with pytest.raises(SizingError, match="switch closed, MEM on OUT, the predicted phase margin is 59.9 deg "
                                              "at ff -40 C, under 60 deg"):
            neuron.both_states(None, chosen, None, KIT, load_sum, lines.append)
    else:
        least = neuron.both_states(None, chosen, None, KIT, load_sum, lines.append)
        assert least == {"switch closed, MEM on OUT": approx(60.1),
                         "integrating, through the feedback factor": approx(70.0)}
    print("\n".join(lines))


def attempt_margins(monkeypatch, feedback):
    """run.stable with stand-ins whose UGB falls as the MIM grows, and a folding pole at 60 MHz."""
    def choose(trial, tables, report):
        return replace(trial, ibias=5e-6, tail_units=4, fold_units=round(trial.fold_ratio * 4)), "slew"

    def predict(correction, devices, flowing, corner, load, kit, feedback=math.inf):
        return poles.Poles(ugb=40e6 * 1e-12 / load, fold=60e6, mirror=math.inf, source=math.inf, feedback=feedback)

    monkeypatch.setattr(run.currents, "choose", choose)
    monkeypatch.setattr(run.gmid, "correct", lambda tables, chosen, grow: SimpleNamespace(
        figures={"i3": 25e-6, "i4": 30e-6, "quiescent": 20e-6}))
    monkeypatch.setattr(run.offset, "grower", lambda widened=(): None)
    fake_poles(monkeypatch, predict)
    start = replace(targets.load(TARGETS, derived()), load=1e-12, feedback=feedback)
    lines = []
    chosen, _, _, _, found = run.stable(start, None, KIT, report=lines.append)
    print("\n".join(lines))
    return chosen, found


def test_a_switch_pole_that_cuts_the_margin_takes_more_mim(monkeypatch):
    # 40 MHz into 1 pF against 60 MHz holds 65 deg from 1.25^2 pF on, and with 100 MHz more at ss 125 C
    # from 1.25^4 pF
    alone, found_alone = attempt_margins(monkeypatch, ())
    closed, found_closed = attempt_margins(monkeypatch, ((SS, 100e6),))
    assert alone.mim == approx(1e-12 * (1.25 ** 2 - 1))
    assert closed.mim == approx(1e-12 * (1.25 ** 4 - 1))
    assert closed.feedback == ((SS, 100e6),)
    assert min(found_closed, key=lambda key: found_closed[key].phase_margin) == SS
    assert min(item.phase_margin for item in found_closed.values()) >= run.PM_TARGET + run.PM_MARGIN
