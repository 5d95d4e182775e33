# Tests of the swing bench

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "swing"
SCRIPT = ROOT / "benches" / "swing.py"
FEEDBACK = 10e6
LOAD = 3e-12

# Load the script by path, since benches is not a package
spec = importlib.util.spec_from_file_location("swing_bench", SCRIPT)
swing = importlib.util.module_from_spec(spec)
sys.modules["swing_bench"] = swing
spec.loader.exec_module(swing)


def measured(name):
    result = swing.measure(CASES / name)
    print(f"{name}: low {result.low:.4f} V, high {result.high:.4f} V, slope {result.slope:.6f}, notes {len(result.notes)}")
    return result


def run_script(directory):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(directory)))
    print(result.stdout + result.stderr)
    return result


def figures_of(output):
    return {name: float(value) for name, value in decks.FIGURE.findall(output)}


# Cases

def test_cases_are_those_the_script_writes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    for path in sorted(tmp_path.glob("*.txt")):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


def test_knees_on_both_sides_match_the_hand_values():
    result = measured("knee.txt")
    assert result.slope == pytest.approx(-1.0, abs=1e-6)

    # Check the hard knee at OUT 0.4 V, on a sample
    assert result.low == pytest.approx(0.4, abs=1e-6)

    # Check the soft knee, where slope -exp(-(0.6 - VIN)) is 1 % low at VIN = 0.6 - ln(1/0.99) and OUT = 2.7 + 0.01
    assert result.high == pytest.approx(2.71, abs=0.005)
    assert result.notes == ()


def test_descending_sweep_gives_the_same_result():
    rising = measured("knee.txt")
    falling = measured("knee_descending.txt")
    assert (falling.low, falling.high, falling.slope) == (rising.low, rising.high, rising.slope)


def test_slope_just_inside_the_band_carries_the_range_on():
    # Slope -0.991 for 0.1 V of VIN beyond each knee, then -0.5
    result = measured("band_edge_inside.txt")
    assert result.low == pytest.approx(0.4 - 0.0991, abs=1e-6)
    assert result.high == pytest.approx(2.9 + 0.0991, abs=1e-6)


def test_slope_just_outside_the_band_ends_the_range():
    result = measured("band_edge_outside.txt")
    assert result.low == pytest.approx(0.4, abs=1e-6)
    assert result.high == pytest.approx(2.9, abs=1e-6)


def test_sweep_that_never_leaves_the_band_gives_its_ends_as_bounds(tmp_path):
    result = measured("never_leaves.txt")
    assert result.low == pytest.approx(1.65 - 0.998 * 1.65, abs=1e-6)
    assert result.high == pytest.approx(1.65 + 0.998 * 1.65, abs=1e-6)
    assert len(result.notes) == 2
    assert "upper bound" in result.notes[0] and "lower bound" in result.notes[1]

    # Check that the script prints the bounds with a note for each
    (tmp_path / swing.SWEEP_NAME).write_text((CASES / "never_leaves.txt").read_text())
    printed = run_script(tmp_path)
    assert printed.returncode == 0
    assert printed.stdout.count("note: ") == 2
    assert figures_of(printed.stdout)["vout_low_v"] == pytest.approx(0.0033, abs=1e-4)


@pytest.mark.parametrize("name, where", [
    ("truncated.txt", "truncated.txt, line 401"),
    ("short.txt", "short.txt: VIN runs from 0.0 V to 1.99 V"),
    ("garbled.txt", "garbled.txt, line 202"),
    ("missing_column.txt", "missing_column.txt, line 402"),
    ("absent.txt", "absent.txt: the sweep file is missing"),
])
def test_broken_sweep_fails_naming_the_file_and_line(name, where):
    with pytest.raises(swing.SweepError) as error:
        swing.measure(CASES / name)
    print(error.value)
    assert where in str(error.value)


def test_output_that_never_crosses_mid_supply_fails(tmp_path):
    path = tmp_path / swing.SWEEP_NAME
    rows = [(index * 0.005, 3.0 - index * 0.0001) for index in range(661)]
    path.write_text(" vin_sweep v(out) v(vdd)\n" + "".join(f" {vin:.8e} {out:.8e} 3.3 \n" for vin, out in rows))
    with pytest.raises(swing.SweepError, match="crosses VDD/2 = 1.65 V 0 times"):
        swing.measure(path)


# Limits of the input checks

@pytest.mark.parametrize("name", ["near_repeated_vin.txt", "vdd_step_inside.txt", "gap_inside.txt",
                                  "start_inside.txt", "end_inside.txt"])
def test_sweep_just_inside_an_input_limit_measures_as_the_knee(name):
    knee = measured("knee.txt")
    result = measured(name)
    assert result.slope == pytest.approx(knee.slope, abs=1e-6)
    assert result.low == pytest.approx(knee.low, abs=1e-6)
    assert result.high == pytest.approx(knee.high, abs=1e-6)
    assert result.notes == ()


@pytest.mark.parametrize("name, says", [
    pytest.param("repeated_vin.txt", "lines 202 and 203: VIN 1.0 V appears twice", id="repeated_vin"),
    pytest.param("vdd_step_outside.txt", "line 402: VDD 3.3000011 V differs from 3.3 V on line 2",
                 id="vdd_step"),
    pytest.param("gap_outside.txt", "lines 201 and 202: VIN jumps from 0.995 V to 1.003 V", id="gap"),
    pytest.param("missing_row.txt", "lines 201 and 202: VIN jumps from 0.995 V to 1.005 V", id="missing_row"),
    pytest.param("start_outside.txt", "VIN runs from 0.0011 V to 3.3 V", id="start"),
    pytest.param("end_outside.txt", "VIN runs from 0.0 V to 3.2989 V", id="end"),
    pytest.param("glitch_above_mid.txt", "OUT crosses VDD/2 = 1.65 V 3 times", id="crossings"),
])
def test_sweep_just_past_an_input_limit_fails(name, says):
    with pytest.raises(swing.SweepError) as error:
        swing.measure(CASES / name)
    print(error.value)
    assert f"{name}, {says}" in str(error.value) or f"{name}: {says}" in str(error.value)


def test_glitch_that_stays_below_mid_supply_ends_the_range():
    result = measured("glitch_below_mid.txt")
    assert result.slope == pytest.approx(-1.0, abs=1e-6)
    assert result.low == pytest.approx(1.605, abs=1e-6)
    assert result.high == pytest.approx(measured("knee.txt").high, abs=1e-6)


def test_script_exits_non_zero_on_a_missing_sweep(tmp_path):
    printed = run_script(tmp_path)
    assert printed.returncode != 0
    assert f"{tmp_path / swing.SWEEP_NAME}: the sweep file is missing" in printed.stderr
    assert "vout_" not in printed.stdout


# Schematic at tt

def run_on_schematic(folder, bench, changes=()):
    status, output, found = decks.run(folder, bench, decks.deck(bench, decks.schematic(), changes))
    assert status == 0, output[-2000:]
    return found


@pytest.fixture(scope="module")
def ramp(tmp_path_factory):
    """The bench's slow ramp on the schematic at tt, run once, with what its script printed."""
    folder = tmp_path_factory.mktemp("ramp")
    print("running benches/swing.sp on the schematic at tt")
    run_on_schematic(folder, "swing.sp")
    printed = run_script(folder)
    assert printed.returncode == 0
    return folder, figures_of(printed.stdout)


def test_bench_on_the_schematic_matches_the_loop_gain(tmp_path, ramp):
    folder, figures = ramp
    low, high, slope = figures["vout_low_v"], figures["vout_high_v"], figures["slope_mid"]
    assert 0.0 < low < 0.8
    assert 2.4 < high < 3.3

    # Read the slope from the two rows around VDD/2 without the script
    rows = [[float(field) for field in line.split()] for line in (folder / swing.SWEEP_NAME).read_text().splitlines()[1:]]
    for (vin, out, vdd), (next_vin, next_out, _) in zip(rows, rows[1:]):
        if out >= vdd / 2 > next_out:
            assert slope == pytest.approx((next_out - out) / (next_vin - vin), abs=2e-6)
            break
    else:
        pytest.fail("OUT never crosses VDD/2 in the sweep")

    # Take the open-loop gain with the bench's 20 Mohm load from the ac bench, in its follower loop
    print("running benches/ac.sp on the schematic at tt, loaded by 20 Mohm")
    loop = run_on_schematic(tmp_path, "ac.sp", [("cload OUT 0 {cload}", "cload OUT 0 {cload}\nrload OUT INP 20meg")])
    gain = 10 ** (loop["dc_gain_db"] / 20)
    gm = 2 * math.pi * loop["ugb_mhz"] * 1e6 * LOAD

    # Work out the inverting gain (1 - 1/(gm R))/(1 + 2/A), whose second term is the current fed forward through R
    hand = (1 - 1 / (gm * FEEDBACK)) / (1 + 2 / gain)
    print(f"A = {gain:.0f}, gm = {gm * 1e6:.0f} uS, hand slope -{hand:.6f}, bench slope {slope:.6f}")
    assert 1 + slope == pytest.approx(1 - hand, rel=0.05)


def test_ramp_matches_a_dc_sweep_on_the_schematic(tmp_path, ramp):
    _, ramped = ramp

    # Sweep the same stage by a dc analysis in 5 mV steps, which converges on the schematic
    changes = [("vin VIN 0 pwl(0 0 10u 0 4.01m {vdd})", "vin VIN 0 0"),
               ("tran 5u 4.01m 10u 2u", "dc vin 0 $&supply 5m"),
               ("set num_threads=1", "set num_threads=1\nlet supply = @vdd[dc]"),
               ("linearize v(vin) v(out) v(vdd)", "")]
    print("running the same stage as a dc sweep")
    run_on_schematic(tmp_path, "swing.sp", changes)
    direct = figures_of(run_script(tmp_path).stdout)

    print(f"ramp: {ramped}\ndc sweep: {direct}")
    assert ramped["slope_mid"] == pytest.approx(direct["slope_mid"], abs=1e-4)
    for name in ("vout_low_v", "vout_high_v"):
        assert ramped[name] == pytest.approx(direct[name], abs=0.01), name
