"""Tests of the Monte Carlo summary."""

import math

import pytest

from clue import montecarlo
from clue.montecarlo import MonteCarloError

CORNER = "tt_3v3_27c"


def fake_run(folder, values, sigma=None, garble=None, garbled="vos_mv = -0.4 1.2\n"):
    """A `signoff sim` spec folder with one sample folder and run.log for each value."""
    for number, value in enumerate(values, 1):
        sample = folder / "offset" / f"{CORNER}_sample_{number}"
        sample.mkdir(parents=True)
        text = f"vos_mv = {value}\n"
        if garble == number:
            text = garbled
        (sample / "run.log").write_text(text)
    if sigma is None:
        sigma = montecarlo.summary(values)["sigma"]
    (folder / "values.csv").write_text(f'row,where,value,unit,netlist\noffset_sigma,"{CORNER}, sigma",{sigma},mV,layout\n')
    return folder


def test_summary_against_a_hand_calculation():
    # Mean 0.5, deviations -1.5, -0.5, 0.5, 1.5: sigma = sqrt(5 / 3)
    figures = montecarlo.summary([-1.0, 0.0, 1.0, 2.0])
    print(figures)
    assert figures["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert figures["mean"] == pytest.approx(0.5)
    assert figures["worst"] == 2.0
    assert figures["within"] == 1.0


@pytest.mark.parametrize("values, worst", [([-3.5, 2.0, 3.0], -3.5), ([3.0, 2.0, -3.5], -3.5),
                                           ([3.5, -2.0, -3.0], 3.5), ([-3.0, -2.0, 3.5], 3.5)])
def test_the_worst_sample_is_the_farthest_from_zero_in_either_order(values, worst):
    assert montecarlo.summary(values)["worst"] == worst


@pytest.mark.parametrize("value, inside", [(2.999, True), (3.001, False), (-2.999, True), (-3.001, False)])
def test_share_just_either_side_of_3_mV(value, inside):
    assert montecarlo.summary([0.0, value])["within"] == (1.0 if inside else 0.5)


def test_a_clean_run_passes(tmp_path):
    values = [0.3, -1.2, 2.5, -3.4, 0.9]
    assert montecarlo.run(fake_run(tmp_path, values), CORNER, 5) == 0


def test_a_sigma_unlike_signoffs_fails(tmp_path):
    values = [0.3, -1.2, 2.5, -3.4, 0.9]
    sigma = montecarlo.summary(values)["sigma"]
    assert montecarlo.run(fake_run(tmp_path, values, sigma=2 * sigma), CORNER, 5) == 1


@pytest.mark.parametrize("error, holds", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_sigma_just_either_side_of_its_tolerance(tmp_path, error, holds):
    values = [0.3, -1.2, 2.5, -3.4, 0.9]
    theirs = montecarlo.summary(values)["sigma"] * (1 + error)
    print(f"signoff's sigma off by {error:+.2e}")
    assert montecarlo.run(fake_run(tmp_path, values, sigma=theirs), CORNER, 5) == (0 if holds else 1)


def test_a_missing_sample_fails(tmp_path):
    fake_run(tmp_path, [0.1, 0.2, 0.3])
    with pytest.raises(MonteCarloError, match="1 of 4 samples"):
        montecarlo.run(tmp_path, CORNER, 4)


def test_an_extra_sample_fails(tmp_path):
    fake_run(tmp_path, [0.1, 0.2, 0.3])
    with pytest.raises(MonteCarloError, match="beyond 2"):
        montecarlo.run(tmp_path, CORNER, 2)


@pytest.mark.parametrize("garbled, words", [
    ("vos_mv = -0.4 1.2\n", "run.log:1: cannot read 'vos_mv = -0.4 1.2'"),
    ("vos_mv = nan\n", "run.log:1: 'vos_mv = nan' is not a finite number"),
    ("vos_mv = 0.2\nvos_mv = 0.3\n", "run.log:2: 'vos_mv = 0.3' differs"),
    ("settle_ns = 12.0\n", "run.log: no vos_mv printed"),
], ids=["two numbers", "nan", "printed twice", "no figure"])
def test_a_garbled_log_fails(tmp_path, garbled, words):
    fake_run(tmp_path, [0.1, 0.2, 0.3], garble=2, garbled=garbled)
    with pytest.raises(MonteCarloError, match=f"{CORNER}_sample_2/{words}"):
        montecarlo.run(tmp_path, CORNER, 3)


def test_no_run_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="make mc500"):
        montecarlo.run(tmp_path, CORNER, 3)


def test_no_sigma_from_signoff_fails(tmp_path):
    fake_run(tmp_path, [0.1, 0.2, 0.3])
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MonteCarloError, match="no offset_sigma row"):
        montecarlo.run(tmp_path, CORNER, 3)


def test_a_garbled_sigma_from_signoff_fails(tmp_path):
    fake_run(tmp_path, [0.1, 0.2, 0.3])
    (tmp_path / "values.csv").write_text('row,where,value,unit,netlist\noffset_sigma,"tt, sigma",1.2.3,mV,layout\n')
    with pytest.raises(MonteCarloError, match="values.csv:2: cannot read the row"):
        montecarlo.run(tmp_path, CORNER, 3)


def test_one_sample_is_too_few():
    with pytest.raises(MonteCarloError, match="fewer than two"):
        montecarlo.summary([1.0])
