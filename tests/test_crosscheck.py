"""Tests of the slew and UGB cross-checks."""

import json

import pytest

from clue import crosscheck
from clue.crosscheck import CrosscheckError

CORNERS = ("tt_3v3_27c", "ss_3v0_125c")


def fake_run(folder, slew_rise=28.0, slew_fall=26.0, ugb=33.0, ugb_tau=35.0, drop=None):
    """A sign-off folder as signoff leaves it, with one part taken out where asked."""
    items = [{"name": "slew_rise", "status": "pass", "text": "x"},
             {"name": "corners", "status": "pass", "text": ", ".join(CORNERS)}]
    report = {"checks": {"spec": {"status": "pass", "items": items}}}
    if drop == "spec section":
        report = {"checks": {}}
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report) if drop != "garbled report" else "{ not json")
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for row, value in (("slew_rise", slew_rise), ("slew_fall", slew_fall), ("ugb", ugb)):
            if drop == f"{row} row" and corner == CORNERS[1]:
                continue
            rows.append(f"{row},{corner},{value},x,layout")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    for corner in CORNERS:
        log = folder / "spec" / "step" / corner / "run.log"
        log.parent.mkdir(parents=True)
        if drop == "step log" and corner == CORNERS[1]:
            log.unlink(missing_ok=True)
            continue
        text = f"slew_rise_v_us = {slew_rise}\n"
        if drop != "ugb_tau":
            text += f"ugb_tau_mhz = {ugb_tau}\n"
        log.write_text(text)
    return folder


def test_a_clean_run_holds(tmp_path):
    figures = crosscheck.read_report(fake_run(tmp_path))
    lines = crosscheck.judge(figures, 90e-6, 90e-6, 3.4e-12)
    for line in lines:
        print(line)
    assert all(ok for *_, ok in lines) and len(lines) == 2 + len(CORNERS)


@pytest.mark.parametrize("measured, holds", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_slew_just_either_side_of_its_tolerance(tmp_path, measured, holds):
    # I / CL = 26.47 V/us for 90 uA into 3.4 pF
    expected = 90e-6 / 3.4e-12 / 1e6
    figures = crosscheck.read_report(fake_run(tmp_path, slew_rise=measured * expected, slew_fall=expected))
    lines = crosscheck.judge(figures, 90e-6, 90e-6, 3.4e-12)
    assert lines[0][4] is holds and lines[1][4] is True


@pytest.mark.parametrize("ugb, holds", [(35 * 1.149, True), (35 * 1.151, False), (35 * 0.851, True), (35 * 0.849, False)])
def test_ugb_just_either_side_of_its_tolerance(tmp_path, ugb, holds):
    figures = crosscheck.read_report(fake_run(tmp_path, ugb=ugb, ugb_tau=35.0))
    lines = crosscheck.judge(figures, 90e-6, 90e-6, 3.4e-12)
    assert all(ok is holds for name, *_, ok in lines if name.startswith("ugb"))


def test_a_factor_of_two_fails(tmp_path):
    figures = crosscheck.read_report(fake_run(tmp_path, slew_rise=13.2, slew_fall=13.2, ugb=17.5, ugb_tau=35.0))
    assert not any(ok for *_, ok in crosscheck.judge(figures, 90e-6, 90e-6, 3.4e-12))


@pytest.mark.parametrize("rise, fall, holds", [(30.0, 20.0, True), (20.0, 30.0, False)], ids=["in order", "swapped"])
def test_swapped_edges_fail(tmp_path, rise, fall, holds):
    # The output sources 102 uA and sinks 68 uA: 30 V/us up and 20 V/us down into 3.4 pF
    figures = crosscheck.read_report(fake_run(tmp_path, slew_rise=rise, slew_fall=fall))
    lines = crosscheck.judge(figures, 102e-6, 68e-6, 3.4e-12)
    assert lines[0][4] is holds and lines[1][4] is holds


def test_slewing_currents_of_each_edge():
    simulated = {"M3": {"id": 90e-6}, "M4": {"id": 120e-6}, "M5": {"id": 110e-6}}
    rise, fall = crosscheck.slewing_currents(simulated)
    assert rise == pytest.approx(80e-6) and fall == pytest.approx(100e-6)


@pytest.mark.parametrize("drop, words", [
    ("spec section", "no spec section"),
    ("garbled report", "report.json"),
    ("slew_fall row", "no slew_fall at ss_3v0_125c"),
    ("ugb row", "no ugb at ss_3v0_125c"),
    ("step log", "no log of the step bench at ss_3v0_125c"),
    ("ugb_tau", "printed no ugb_tau_mhz"),
])
def test_a_missing_part_of_the_run_fails(tmp_path, drop, words):
    with pytest.raises(CrosscheckError, match=words):
        crosscheck.read_report(fake_run(tmp_path, drop=drop))


def test_no_run_at_all_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="no report"):
        crosscheck.read_report(tmp_path)
