"""Tests of the noise bench."""

import math
import re
from pathlib import Path

import pytest

import decks
from clue import noise, spice
from clue.sizing import predict

DESIGN = Path(__file__).resolve().parents[1] / "design" / "ota.toml"
CELSIUS_AT_300K = 300 - 273.15


def operating_point(gm=1e-3):
    return {name: {"id": 1e-4, "vdsat": 0.1, "gm": gm} for name in noise.DEVICES}


def bench_deck(changes=()):
    """benches/noise.sp on the schematic netlist at tt, 27 C."""
    return decks.deck("noise.sp", [*decks.schematic(), f".temp {predict.TEMP}"], changes)


# Hand calculation

def test_equal_gm_gives_three_times_the_pair_alone():
    density = noise.thermal_density(operating_point(), CELSIUS_AT_300K, gamma=1.0)
    expected = math.sqrt(2 * 4 * noise.BOLTZMANN * 300 / 1e-3 * 3)
    print(f"equal gm of 1 mS at 300 K: {density * 1e9:.3f} nV/rtHz")
    assert density == pytest.approx(expected, rel=1e-9)


def test_folding_and_mirror_gm_add_in_their_own_ratio():
    point = operating_point()
    point["M4"]["gm"] = point["M5"]["gm"] = 2e-3
    point["M10"]["gm"] = point["M11"]["gm"] = 0.5e-3
    density = noise.thermal_density(point, CELSIUS_AT_300K, gamma=2 / 3)
    expected = math.sqrt(2 * 4 * noise.BOLTZMANN * 300 * (2 / 3) / 1e-3 * (1 + 2 + 0.5))
    assert density == pytest.approx(expected, rel=1e-9)


def test_a_missing_gm_names_the_device_and_the_source():
    point = operating_point()
    del point["M10"]
    with pytest.raises(noise.NoiseError, match=r"build/op/op\.log: no gm for M10"):
        noise.thermal_density(point, 27, source="build/op/op.log")


@pytest.mark.parametrize("value", [0.0, -1e-3, math.nan, "1m", None])
def test_a_garbled_gm_is_refused(value):
    point = operating_point()
    point["M4"]["gm"] = value
    with pytest.raises(noise.NoiseError, match="gm of M4"):
        noise.thermal_density(point, 27)


def test_a_power_ratio_just_inside_the_range_passes_at_both_ends():
    hand = 10e-9
    assert noise.compare(hand * math.sqrt(1.999), hand) == pytest.approx(1.999)
    assert noise.compare(hand * math.sqrt(1.001), hand) == pytest.approx(1.001)


@pytest.mark.parametrize("power", [2.001, 0.999, 0.5, 4.0])
def test_a_power_ratio_just_past_the_range_fails_at_both_ends(power):
    hand = 10e-9
    with pytest.raises(noise.NoiseError, match="outside 1 to 2"):
        noise.compare(hand * math.sqrt(power), hand)


@pytest.mark.parametrize("simulated, hand", [(0.0, 10e-9), (10e-9, math.nan), (-5e-9, 10e-9)])
def test_a_density_that_is_not_a_positive_number_is_refused(simulated, hand):
    with pytest.raises(noise.NoiseError, match="not a positive number"):
        noise.compare(simulated, hand)


# Bench

def test_simulated_noise_matches_the_hand_calculation(tmp_path):
    print("running benches/noise.sp on the schematic netlist at tt")
    figures = spice.run(bench_deck(), tmp_path / "noise", "noise")
    simulated = figures["vn_1mhz_nv"] * 1e-9

    print("running the operating point for gm")
    point = predict.simulate(DESIGN, tmp_path / "op")
    hand = noise.thermal_density(point, predict.TEMP, source=str(tmp_path / "op" / "op.log"))
    # The hand figure leaves out 1/f noise, which at 1 MHz is close to a third of the simulated
    # power at tt (the pair's share equals its thermal noise there), so the ratio sits near 1.2
    ratio = noise.compare(simulated, hand)
    print(f"simulated {simulated * 1e9:.2f} nV/rtHz, hand {hand * 1e9:.2f} nV/rtHz at gamma {noise.GAMMA}, "
          f"power ratio {ratio:.3f}")
    assert noise.POWER_RANGE[0] <= ratio <= noise.POWER_RANGE[1]

    # Half or twice the simulated power must fall outside
    for scale in (0.5, 2.0):
        with pytest.raises(noise.NoiseError, match="outside"):
            noise.compare(simulated * math.sqrt(scale), hand)


def test_a_failed_noise_measure_voids_the_run(tmp_path):
    print("running benches/noise.sp with the measure beyond its sweep")
    with pytest.raises(spice.SpiceError, match="measure  vn"):
        spice.run(bench_deck([("at=1meg", "at=1g")]), tmp_path, "noise")
    log = (tmp_path / "noise.log").read_text()
    assert not re.search(r"^vn_1mhz_nv\s*=\s*[-+0-9.]", log, re.M)
