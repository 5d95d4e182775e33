"""Tests of the slew and UGB cross-checks."""

import json
from pathlib import Path

import pytest

from clue import crosscheck, runs
from clue.crosscheck import CrosscheckError
from clue.sizing.targets import load as load_targets

TARGETS = Path(__file__).resolve().parents[1] / "design" / "ota_targets.toml"
TYPICAL, SLOW = "tt_3v3_27c", "ss_3v0_125c"
CORNERS = (TYPICAL, SLOW)
# Each corner has its own figures, so a check that reads the wrong corner sees other numbers
FIGURES = {
    TYPICAL: {"slew_rise": 28.0, "slew_fall": 26.0, "ugb": 33.0, "ugb_tau": 35.0},
    SLOW: {"slew_rise": 19.0, "slew_fall": 17.0, "ugb": 21.0, "ugb_tau": 22.0},
}


def fake_run(folder, figures=FIGURES, drop=None, corners=CORNERS, at=None, **given):
    """A sign-off folder as signoff leaves it, with one part taken out where asked.

    Each figure given by name replaces the one in `figures` at the corner `at`, or at every corner.
    """
    figures = {corner: dict(figures[corner]) for corner in corners}
    for corner in ([at] if at else corners):
        figures[corner].update(given)

    items = [{"name": "slew_rise", "status": "pass", "text": "x"},
             {"name": "corners", "status": "pass", "text": ", ".join(corners)}]
    report = {"checks": {"spec": {"status": "pass", "items": items}}}
    if drop == "spec section":
        report = {"checks": {}}
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report) if drop != "garbled report" else "{ not json")
    rows = ["row,where,value,unit,netlist"]
    for corner in corners:
        for row in ("slew_rise", "slew_fall", "ugb"):
            if drop == f"{row} row" and corner == SLOW:
                continue
            rows.append(f"{row},{corner},{figures[corner][row]},x,layout")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    for corner in corners:
        log = folder / "spec" / "step" / corner / "run.log"
        log.parent.mkdir(parents=True)
        if drop == "step log" and corner == SLOW:
            continue
        text = f"slew_rise_v_us = {figures[corner]['slew_rise']}\n"
        if drop != "ugb_tau":
            text += f"ugb_tau_mhz = {figures[corner]['ugb_tau']}\n"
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
    figures = crosscheck.read_report(fake_run(tmp_path, slew_rise=measured * expected, slew_fall=expected, at=TYPICAL))
    lines = crosscheck.judge(figures, 90e-6, 90e-6, 3.4e-12)
    assert lines[0][4] is holds and lines[1][4] is True


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("ratio, holds", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_ugb_just_either_side_of_its_tolerance(tmp_path, corner, ratio, holds):
    figures = crosscheck.read_report(fake_run(tmp_path, ugb=ratio * 35.0, ugb_tau=35.0, at=corner))
    lines = crosscheck.judge(figures, 90e-6, 90e-6, 3.4e-12)
    assert {name: ok for name, *_, ok in lines if name.startswith("ugb")} == \
        {f"ugb at {other}": holds if other == corner else True for other in CORNERS}


def test_a_factor_of_two_fails(tmp_path):
    figures = crosscheck.read_report(fake_run(tmp_path, slew_rise=13.2, slew_fall=13.2, ugb=17.5, ugb_tau=35.0))
    assert not any(ok for *_, ok in crosscheck.judge(figures, 90e-6, 90e-6, 3.4e-12))


@pytest.mark.parametrize("rise, fall, holds", [(30.0, 20.0, True), (20.0, 30.0, False)], ids=["in order", "swapped"])
def test_swapped_edges_fail(tmp_path, rise, fall, holds):
    # The output sources 102 uA and sinks 68 uA: 30 V/us up and 20 V/us down into 3.4 pF
    figures = crosscheck.read_report(fake_run(tmp_path, slew_rise=rise, slew_fall=fall, at=TYPICAL))
    lines = crosscheck.judge(figures, 102e-6, 68e-6, 3.4e-12)
    assert lines[0][4] is holds and lines[1][4] is holds


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]], ids=["tt first", "tt last"])
@pytest.mark.parametrize("typical, slow, holds", [(26.47, 19.0, True), (19.0, 26.47, False)],
                         ids=["tt holds", "ss holds"])
def test_the_slew_is_read_at_tt_in_either_order(tmp_path, corners, typical, slow, holds):
    # 90 uA into 3.4 pF is 26.47 V/us, and only the corner that slews at that rate holds
    figures = {TYPICAL: dict(FIGURES[TYPICAL], slew_rise=typical, slew_fall=typical),
               SLOW: dict(FIGURES[SLOW], slew_rise=slow, slew_fall=slow)}
    lines = crosscheck.judge(crosscheck.read_report(fake_run(tmp_path, figures, corners=corners)),
                             90e-6, 90e-6, 3.4e-12)
    for line in lines:
        print(line)
    assert lines[0][4] is holds and lines[1][4] is holds


@pytest.mark.parametrize("corners", [CORNERS, CORNERS[::-1]], ids=["tt first", "tt last"])
def test_each_ugb_is_held_against_its_own_corner(tmp_path, corners):
    # 33 / 35 and 21 / 22 hold, and either pairing across the corners is off by a third or more
    figures = crosscheck.read_report(fake_run(tmp_path, corners=corners))
    lines = crosscheck.judge(figures, 90e-6, 90e-6, 3.4e-12)
    assert [line[:3] for line in lines if line[0].startswith("ugb")] == \
        [(f"ugb at {corner}", FIGURES[corner]["ugb"], FIGURES[corner]["ugb_tau"]) for corner in corners]
    assert all(ok for *_, ok in lines)


def test_slewing_currents_of_each_edge():
    simulated = {"M3": {"id": 90e-6}, "M4": {"id": 120e-6}, "M5": {"id": 110e-6}}
    rise, fall = crosscheck.slewing_currents(simulated)
    assert rise == pytest.approx(80e-6) and fall == pytest.approx(100e-6)


# Verdict

def on_the_mark(monkeypatch):
    """Figures exactly at I/CL and ugb_tau for a schematic that sources 102 uA and sinks 78 uA."""
    simulated = {"M3": {"id": 90e-6}, "M4": {"id": 120e-6}, "M5": {"id": 132e-6}}
    monkeypatch.setattr(crosscheck.predict, "simulate", lambda design, out: simulated)
    load = load_targets(TARGETS).load
    figures = {corner: dict(FIGURES[corner], ugb=FIGURES[corner]["ugb_tau"]) for corner in CORNERS}
    figures[TYPICAL].update(slew_rise=102e-6 / load / 1e6, slew_fall=78e-6 / load / 1e6)
    return figures


def verdict(folder, tmp_path):
    """The exit status of the cross-check and whether each of its lines held."""
    said = []

    def report(line):
        print(line)
        said.append(line)

    status = crosscheck.run(folder, "design", TARGETS, tmp_path / "op", report=report)
    return status, {line.split(":")[0].strip(): "FAIL" not in line for line in said if line.startswith("  ")}


@pytest.mark.parametrize("figure, corner, tolerance", [
    ("slew_rise", TYPICAL, 0.20), ("slew_fall", TYPICAL, 0.20), ("ugb", TYPICAL, 0.15), ("ugb", SLOW, 0.15),
])
@pytest.mark.parametrize("share, holds", [(+0.999, True), (+1.001, False), (-0.999, True), (-1.001, False)],
                         ids=["inside above", "past above", "inside below", "past below"])
def test_the_verdict_just_either_side_of_each_limit(tmp_path, monkeypatch, figure, corner, tolerance, share, holds):
    figures = on_the_mark(monkeypatch)
    reference = figures[corner]["ugb_tau" if figure == "ugb" else figure]
    measured = reference * (1 + share * tolerance)
    print(f"{figure} at {corner}: {measured:.4f} against {reference:.4f}")
    status, lines = verdict(fake_run(tmp_path / "run", figures, at=corner, **{figure: measured}), tmp_path)
    names = ["slew_rise at tt_3v3_27c", "slew_fall at tt_3v3_27c", "ugb at tt_3v3_27c", "ugb at ss_3v0_125c"]
    assert lines == {name: holds or name != f"{figure} at {corner}" for name in names}
    assert status == (0 if holds else 1)


# Per-corner values

def test_values_read_each_row(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text('row,where,value,unit,netlist\nugb,tt_3v3_27c,33.5,MHz,layout\n'
                     'offset_sigma,"tt_3v3_27c, sigma of 30 samples",1.97,mV,layout\n')
    assert runs.values(table) == {("ugb", "tt_3v3_27c"): 33.5,
                                  ("offset_sigma", "tt_3v3_27c, sigma of 30 samples"): 1.97}


@pytest.mark.parametrize("second", ["33.5", "34.0"], ids=["same value", "another value"])
def test_values_a_row_twice_fails(tmp_path, second):
    table = tmp_path / "values.csv"
    table.write_text(f"row,where,value,unit,netlist\nugb,tt_3v3_27c,33.5,MHz,layout\n"
                     f"ugb,ss_3v0_125c,21.0,MHz,layout\nugb,tt_3v3_27c,{second},MHz,layout\n")
    with pytest.raises(runs.RunError, match=r"values.csv:4: ugb at tt_3v3_27c again, first on line 2"):
        runs.values(table)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN"])
def test_values_a_figure_that_is_not_finite_fails(tmp_path, value):
    table = tmp_path / "values.csv"
    table.write_text(f"row,where,value,unit,netlist\nugb,tt_3v3_27c,33.5,MHz,layout\n"
                     f"ugb,ss_3v0_125c,{value},MHz,layout\n")
    with pytest.raises(runs.RunError, match=rf"values.csv:3: ugb at ss_3v0_125c is {value}, not a finite number"):
        runs.values(table)


@pytest.mark.parametrize("text, words", [
    (None, "values.csv: no per-corner values"),
    ("", "values.csv:1: no row, where and value columns"),
    ("figure,corner,number\nugb,tt_3v3_27c,33.5\n", "values.csv:1: no row, where and value columns"),
    ("row,where,value,unit,netlist\nugb,tt_3v3_27c\n", "values.csv:2: cannot read the row"),
    ("row,where,value,unit,netlist\nugb,tt_3v3_27c,33.5.1,MHz,layout\n", "values.csv:2: cannot read the row"),
], ids=["missing", "empty", "other columns", "short row", "garbled number"])
def test_values_a_missing_or_garbled_table_fails(tmp_path, text, words):
    table = tmp_path / "values.csv"
    if text is not None:
        table.write_text(text)
    with pytest.raises(runs.RunError, match=words):
        runs.values(table)


def test_a_duplicate_row_in_the_run_fails(tmp_path):
    values = fake_run(tmp_path) / "spec" / "values.csv"
    values.write_text(values.read_text() + f"ugb,{SLOW},30.0,x,layout\n")
    with pytest.raises(CrosscheckError, match=f"ugb at {SLOW} again"):
        crosscheck.read_report(tmp_path)


# Missing parts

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
