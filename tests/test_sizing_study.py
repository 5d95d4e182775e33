"""Tests of the sizing study's judging."""

import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from clue.sizing import sizing_study as study

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [corner[0] for corner in study.CORNERS]

# Load the op bench by path, since benches is not a package
spec = importlib.util.spec_from_file_location("op_bench_study", ROOT / "benches" / "op.py")
op = importlib.util.module_from_spec(spec)
sys.modules["op_bench_study"] = op
spec.loader.exec_module(op)


def targets(gb_mhz=20.0, slew_v_us=20.0, supply_ua=350.0, margin_mv=50.0):
    return SimpleNamespace(gb_row=gb_mhz * 1e6, slew_row=slew_v_us * 1e6, supply_budget=supply_ua * 1e-6,
                           margin=margin_mv * 1e-3)


def passing():
    """Figures that meet every row of the default targets at every corner."""
    figures = {"ac.dc_gain_db": 61.0, "ac.ugb_mhz": 23.0, "ac.pm_deg": 70.0, "step.slew_rise_v_us": 24.0,
               "step.slew_fall_v_us": 23.0, "op.supply_ua": 230.0, "op.sat_margin_mv": 80.0}
    return {corner: dict(figures) for corner in CORNERS}


# Limits

@pytest.mark.parametrize("sense, limit, value, expected", [
    ("min", 55.0, 55.0, True),
    ("min", 55.0, 55.001, True),
    ("min", 55.0, 54.999, False),
    ("max", 350.0, 350.0, True),
    ("max", 350.0, 349.999, True),
    ("max", 350.0, 350.001, False),
])
def test_a_limit_is_met_just_inside_and_missed_just_past(sense, limit, value, expected):
    print(f"{value} against {sense} {limit}: {study.met(value, sense, limit)}")
    assert study.met(value, sense, limit) is expected


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), float("-inf"), "61.0", True])
@pytest.mark.parametrize("sense", ["min", "max"])
def test_a_missing_or_garbled_figure_never_meets_its_limit(sense, value):
    assert study.met(value, sense, 0.0) is False


def test_an_unknown_sense_fails():
    with pytest.raises(ValueError):
        study.met(1.0, "least", 0.0)


# Worst corner

@pytest.mark.parametrize("sense, values, expected", [
    ("min", {"tt": 62.0, "ss": 58.0, "ff": 65.0}, ("ss", 58.0)),
    ("min", {"tt": 58.0, "ss": 62.0, "ff": 65.0}, ("tt", 58.0)),
    ("min", {"tt": 65.0, "ss": 62.0, "ff": 58.0}, ("ff", 58.0)),
    ("max", {"tt": 230.0, "ss": 210.0, "ff": 240.0}, ("ff", 240.0)),
    ("max", {"tt": 240.0, "ss": 210.0, "ff": 230.0}, ("tt", 240.0)),
])
def test_worst_takes_the_least_or_greatest_in_either_order(sense, values, expected):
    print(f"{sense} of {values}: {study.worst(values, sense)}")
    assert study.worst(values, sense) == expected


@pytest.mark.parametrize("value", [None, float("nan"), "abc"])
@pytest.mark.parametrize("sense", ["min", "max"])
def test_worst_names_the_corner_of_a_missing_or_garbled_figure(sense, value):
    assert study.worst({"tt": 60.0, "ss": value, "ff": 70.0}, sense) == ("ss", None)


def test_worst_of_no_corners_fails():
    with pytest.raises(ValueError):
        study.worst({}, "min")


# Rows of a target

def test_the_rows_take_the_targets_own_limits():
    limits = {row.name: (row.sense, row.limit) for row in study.rows(targets(30.0, 40.0, 520.0, 50.0))}
    print(limits)
    assert limits == {"dc_gain": ("min", 55.0), "ugb": ("min", 30.0), "phase_margin": ("min", 60.0),
                      "slew_rise": ("min", 40.0), "slew_fall": ("min", 40.0), "supply_current": ("max", 520.0),
                      "saturation_margin": ("min", 50.0)}


def test_figures_that_meet_every_row_are_met():
    verdicts = study.judge(passing(), study.rows(targets()), CORNERS)
    assert [verdict.met for verdict in verdicts] == [True] * len(study.ROWS)


@pytest.mark.parametrize("figure, value, row", [
    ("ac.dc_gain_db", 54.9, "dc_gain"),
    ("ac.ugb_mhz", 19.9, "ugb"),
    ("ac.pm_deg", 59.9, "phase_margin"),
    ("step.slew_rise_v_us", 19.9, "slew_rise"),
    ("step.slew_fall_v_us", 19.9, "slew_fall"),
    ("op.supply_ua", 350.1, "supply_current"),
    ("op.sat_margin_mv", 49.9, "saturation_margin"),
])
def test_a_row_missed_at_one_corner_is_missed_there(figure, value, row):
    figures = passing()
    figures["ff_3v6_m40c"][figure] = value
    verdicts = {verdict.row.name: verdict for verdict in study.judge(figures, study.rows(targets()), CORNERS)}
    print(study.reason(verdicts[row]))
    assert not verdicts[row].met
    assert (verdicts[row].corner, verdicts[row].value) == ("ff_3v6_m40c", value)
    assert [name for name, verdict in verdicts.items() if not verdict.met] == [row]
    assert "ff_3v6_m40c" in study.reason(verdicts[row])


@pytest.mark.parametrize("change", ["figure", "corner", "garbled"])
def test_a_missing_figure_or_corner_is_a_miss(change):
    figures = passing()
    if change == "figure":
        del figures["ss_3v0_125c"]["ac.pm_deg"]
    elif change == "corner":
        del figures["ss_3v0_125c"]
    else:
        figures["ss_3v0_125c"]["ac.pm_deg"] = math.nan
    verdicts = {verdict.row.name: verdict for verdict in study.judge(figures, study.rows(targets()), CORNERS)}
    print(study.reason(verdicts["phase_margin"]))
    assert not verdicts["phase_margin"].met
    assert verdicts["phase_margin"].corner == "ss_3v0_125c"
    assert "no figure ac.pm_deg at ss_3v0_125c" in study.reason(verdicts["phase_margin"])


def test_a_target_with_a_failed_run_does_not_meet_every_row():
    case = study.Case("case", Path("case.toml"), sized=True, failures=["tt_3v3_27c step: ngspice failed"])
    case.verdicts = study.judge(passing(), study.rows(targets()), CORNERS)
    assert not study.meets_every_row(case)
    case.failures = []
    assert study.meets_every_row(case)


# Decks at the target's load and reference

def test_the_deck_takes_the_corner_the_load_and_the_reference(tmp_path):
    text = study.deck_text("step", study.CORNERS[1], tmp_path / "ota.spice", "10p", "2.5u")
    head = text.splitlines()[:5]
    print("\n".join(head))
    assert head[1].startswith(".lib ") and head[1].endswith(" ss")
    assert head[2:4] == [".temp 125", f'.include "{(tmp_path / "ota.spice").resolve()}"']
    assert ".param vdd=3 cload=10p" in text and "ibias VDD IBIAS 2.5u" in text
    assert study.PARAMETERS not in text and study.REFERENCE not in text


def test_the_op_bench_takes_the_load_and_the_reference():
    options = op.arguments(["--load", "10p", "--ibias", "2.5u"])
    deck = op.build_deck(Path("/h.sp"), Path("/n.sp"), op.PORTS, [op.Device("x0", "m", "d", "g", "s", "b")], 3.3,
                         options.ibias, options.load)
    assert "ib vdd ibias 2.5u" in deck and "cload out 0 10p" in deck
    defaults = op.arguments([])
    assert (defaults.load, defaults.ibias) == ("3p", "10u")


def test_the_op_bench_refuses_a_garbled_value():
    with pytest.raises(SystemExit):
        op.arguments(["--load", "ten"])


# The study's run, with the sizing and the benches stood in for

def fake_size(case, tables_folder, folder, report):
    case.targets = SimpleNamespace(**vars(targets()), bench_load=3e-12, ibias=10e-6)
    case.choice = (10e-6, 80e-6, 100e-6, "slew", 228e-6)
    case.fom_s = 300.0
    case.sized = True
    return folder / "ota.spice"


def fake_execute(changes):
    """Benches that print the passing figures, changed or failing where asked by (target, corner, bench)."""
    def execute(job):
        where = (job.case.name, job.corner[0], job.bench)
        if changes.get(where) == "fail":
            raise study.spice.SpiceError(f"{job.folder}/{job.bench}.sp: ngspice said 'error'")
        figures = {name: value for name, value in passing()[job.corner[0]].items() if name.startswith(job.bench + ".")}
        figures.update(changes.get(where, {}))
        return figures
    return execute


@pytest.mark.parametrize("changes, status, words", [
    ({}, 0, "2 of 2 targets meet every row at the three corners"),
    ({("b", "ff_3v6_m40c", "ac"): {"ac.pm_deg": 50.0}}, 0,
     "- b\n  - phase_margin 50.0 deg at ff_3v6_m40c, under the limit of 60 deg"),
    ({("a", "ss_3v0_125c", "step"): "fail"}, 1, "## Runs that did not complete\n\n- a: ss_3v0_125c step: "),
])
def test_a_miss_is_a_result_and_a_failed_run_fails_the_study(tmp_path, monkeypatch, changes, status, words):
    cases = tmp_path / "cases"
    cases.mkdir()
    for name in ("b", "a"):
        (cases / f"{name}.toml").write_text("")
    monkeypatch.setattr(study, "size", fake_size)
    monkeypatch.setattr(study, "execute", fake_execute(changes))
    doc = tmp_path / "study.md"
    found = study.run(cases, tmp_path / "tables", tmp_path / "out", doc, jobs=2)
    text = doc.read_text()
    print(text[text.index("## Result"):])
    assert found == status
    assert words in text
    if status:
        assert "no figure at ss_3v0_125c, missed" in text
        assert "1 of 2 targets meet every row" in text
