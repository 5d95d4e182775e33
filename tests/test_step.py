"""Tests of the step bench."""

import math
import re
from pathlib import Path

import pytest

import decks

STANDIN = Path(__file__).parent / "cases" / "step" / "limited_ota.sp"


def run_bench(tmp_path, changes=(), standin=STANDIN):
    """Run benches/step.sp on a stand-in, with text of the deck replaced where asked."""
    return decks.run(tmp_path, "step.sp", decks.deck("step.sp", decks.standin(standin), changes))


def hand_calculation():
    gm, limit, load = 1e-3, 90e-6, 3e-12
    slew = limit / load / 1e6
    tau = load / gm
    # Slewing until the error falls to limit/gm, then an exponential from there to 1 mV,
    # counted from the start of the 1 ns input edge
    linear = limit / gm
    settle = 0.5e-9 + (1.0 - linear) / (limit / load) + tau * math.log(linear / 1e-3)
    return slew, settle * 1e9, 1 / (2 * math.pi * tau) / 1e6


def test_step_figures_match_the_hand_calculation(tmp_path):
    status, output, figures = run_bench(tmp_path)
    assert status == 0, output[-2000:]
    slew, settle_ns, ugb_mhz = hand_calculation()
    print(f"hand calculation: {slew:.2f} V/us, {settle_ns:.1f} ns, {ugb_mhz:.2f} MHz")
    assert figures["slew_rise_v_us"] == pytest.approx(slew, rel=0.02)
    assert figures["slew_fall_v_us"] == pytest.approx(slew, rel=0.02)
    assert figures["settle_ns"] == pytest.approx(settle_ns, abs=2.0)
    assert figures["ugb_tau_mhz"] == pytest.approx(ugb_mhz, rel=0.03)


def test_the_rising_and_falling_edges_are_told_apart(tmp_path):
    # Make the stand-in source 90 uA and sink 45 uA, so the falling edge is the slower one
    slow_fall = tmp_path / "slow_fall.sp"
    slow_fall.write_text(STANDIN.read_text().replace("-90u", "-45u"))
    _, _, figures = run_bench(tmp_path, standin=slow_fall)
    assert figures["slew_rise_v_us"] == pytest.approx(30.0, rel=0.02)
    assert figures["slew_fall_v_us"] == pytest.approx(15.0, rel=0.02)


def test_an_output_still_moving_at_the_end_of_a_level_voids_the_run(tmp_path):
    # Judge the level's end 20 ns after the edge, while the output still slews
    _, output, _ = run_bench(tmp_path, [("at=1.99u", "at=1.03u"), ("at=1.89u", "at=1.02u")])
    print(output[-600:])
    assert not re.search(r"^settle_ns\s*=\s*[-+0-9.]", output, re.M)
    assert re.search(r"error|failed", output, re.I)
