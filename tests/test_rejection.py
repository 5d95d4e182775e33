"""Tests of the cmrr and psrr benches."""

import math
import re
from pathlib import Path

import pytest

import decks

STANDIN = Path(__file__).parent / "cases" / "rejection" / "linear_ota.sp"

# Stand-in values, S
DIFFERENTIAL = 1e-3
COMMON = 1e-6
SUPPLY = 0.1e-6
OUTPUT = 1 / 2e6


def run_bench(tmp_path, bench, changes=()):
    """Run a bench on the stand-in, with text of the deck replaced where asked."""
    return decks.run(tmp_path, f"{bench}.sp", decks.deck(f"{bench}.sp", decks.standin(STANDIN), changes))


def hand_calculation():
    # The differential run also carries half the common-mode conductance, as INN sits at ground
    differential = DIFFERENTIAL + COMMON / 2
    cmrr = 20 * math.log10(differential / COMMON)
    psrr_vdd = 20 * math.log10(differential / SUPPLY)
    # A VSS ripple reaches OUT through the output resistance, less what the sources pull back
    psrr_vss = 20 * math.log10(differential / abs(OUTPUT - COMMON - SUPPLY))
    return cmrr, psrr_vdd, psrr_vss


def test_cmrr_matches_the_hand_calculation(tmp_path):
    status, output, found = run_bench(tmp_path, "cmrr")
    assert status == 0, output[-2000:]
    cmrr, _, _ = hand_calculation()
    print(f"hand calculation: {cmrr:.3f} dB")
    assert found["cmrr_db"] == pytest.approx(cmrr, abs=0.01)


def test_psrr_matches_the_hand_calculation(tmp_path):
    status, output, found = run_bench(tmp_path, "psrr")
    assert status == 0, output[-2000:]
    _, psrr_vdd, psrr_vss = hand_calculation()
    print(f"hand calculation: {psrr_vdd:.3f} dB from VDD, {psrr_vss:.3f} dB from VSS")
    assert found["psrr_vdd_db"] == pytest.approx(psrr_vdd, abs=0.01)
    assert found["psrr_vss_db"] == pytest.approx(psrr_vss, abs=0.01)


def test_a_failed_common_mode_measure_voids_cmrr(tmp_path):
    _, output, found = run_bench(tmp_path, "cmrr", [("common at=100", "common at=1e5")])
    assert "cmrr_db" not in found
    assert re.search(r"error|failed", output, re.I)


@pytest.mark.parametrize("measure", ["differential at=100", "from_vdd at=100", "from_vss at=100"])
def test_a_failed_psrr_measure_voids_the_figures_that_use_it(tmp_path, measure):
    _, output, found = run_bench(tmp_path, "psrr", [(measure, measure.replace("at=100", "at=1e5"))])
    assert re.search(r"error|failed", output, re.I)
    if measure.startswith("differential"):
        assert not found.keys() & {"psrr_vdd_db", "psrr_vss_db"}
    elif measure.startswith("from_vdd"):
        assert "psrr_vdd_db" not in found and "psrr_vss_db" in found
    else:
        assert "psrr_vss_db" not in found and "psrr_vdd_db" in found
