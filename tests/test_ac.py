"""Tests of the ac bench."""

import math
import re
from pathlib import Path

import pytest

import decks

STANDIN = Path(__file__).parent / "cases" / "ac" / "two_pole_ota.sp"


def run_bench(tmp_path, standin=STANDIN):
    """Run benches/ac.sp on a stand-in OTA."""
    return decks.run(tmp_path, "ac.sp", decks.deck("ac.sp", decks.standin(standin)))


def hand_calculation():
    # T(s) = 1000 / ((1 + s R C) (1 + s / p2)), R C pole at 53 kHz, p2 at 53.05 MHz
    gain = 1e-3 * 1e3 * 1e-3 * 1e6
    second = 1 / (2 * math.pi * 1e3 * 3e-12)
    first = 1 / (2 * math.pi * 1e6 * 3e-12)

    def magnitude(f):
        return gain / math.hypot(1, f / first) / math.hypot(1, f / second)

    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    ugb = math.sqrt(low * high)
    phase = -math.degrees(math.atan(ugb / first)) - math.degrees(math.atan(ugb / second))
    return 20 * math.log10(gain), ugb / 1e6, 180 + phase


def test_loop_gain_matches_the_hand_calculation(tmp_path):
    status, output, figures = run_bench(tmp_path)
    assert status == 0, output
    gain_db, ugb_mhz, pm_deg = hand_calculation()
    print(f"hand calculation: {gain_db:.3f} dB, {ugb_mhz:.3f} MHz, {pm_deg:.2f} deg")
    assert figures["dc_gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["ugb_mhz"] == pytest.approx(ugb_mhz, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=0.5)


def test_loop_that_never_crosses_unity_gives_no_figure(tmp_path):
    weak = tmp_path / "weak_ota.sp"
    weak.write_text(STANDIN.read_text().replace("gsecond VSS OUT mid VSS 1m", "gsecond VSS OUT mid VSS 1n"))
    _, output, _ = run_bench(tmp_path, weak)
    print(output[-400:])
    assert not re.search(r"^ugb_mhz\s*=\s*[-+0-9.]", output, re.M)
    assert not re.search(r"^pm_deg\s*=\s*[-+0-9.]", output, re.M)
    assert re.search(r"error", output, re.I)
