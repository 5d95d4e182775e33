"""Tests of the sizing study's judging."""

import importlib.util
import json
import math
import os
import stat
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from clue.sizing import sizing_study as study
from clue.sizing.poles import Poles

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
    case.mim_pf = 0.79
    case.least_load = 0.16e-12
    case.predicted = ("ff_3v6_m40c", 68.04)
    case.sized = True
    return folder / "ota.spice"


def fake_lay_out(changes):
    """Layouts that pass every column, failing or crashing where asked by (target, column)."""
    def lay_out(case, folder, root=None):
        if changes.get((case.name, "build")) == "crash":
            raise RuntimeError("Magic died")
        checks = dict.fromkeys(study.LAYOUT_COLUMNS, study.Check(True, "clean"))
        for column in study.LAYOUT_COLUMNS:
            if (case.name, column) in changes:
                checks[column] = changes[(case.name, column)]
        return checks, 35956.3
    return lay_out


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
    monkeypatch.setattr(study, "lay_out", fake_lay_out({}))
    doc = tmp_path / "study.md"
    found = study.run(cases, tmp_path / "tables", tmp_path / "out", doc, jobs=2)
    text = doc.read_text()
    print(text[text.index("## Result"):])
    assert found == status
    assert words in text
    assert "2 of 2 designs build a layout clean in DRC, LVS and the layout check" in text
    if status:
        assert "no figure at ss_3v0_125c, missed" in text
        assert "1 of 2 targets meet every row" in text


@pytest.mark.parametrize("changes, status, words", [
    ({("b", "lvs"): study.Check(False, "ota: XM1_1 is W=11 in the schematic and W=10 in the layout")}, 0,
     "| b | 0.79 | 0.16 | 68.0 at ff_3v6_m40c | 70.0 at tt_3v3_27c | pass | pass | "
     "fail: ota: XM1_1 is W=11 in the schematic and W=10 in the layout | 35956 |"),
    ({("a", "layout check"): study.Check(False, "row 3: no p-tap ring")}, 0,
     "- a\n  - layout check: row 3: no p-tap ring"),
    ({("a", "drc"): study.Check(False, "build/signoff/study-a/report.json: no report", ran=False)}, 1,
     "## Runs that did not complete\n\n- a: build/signoff/study-a/report.json: no report"),
    ({("b", "build"): "crash"}, 1, "- b: the layout build crashed: RuntimeError: Magic died"),
])
def test_a_layout_problem_is_counted_apart_and_one_that_cannot_run_fails_the_study(tmp_path, monkeypatch, changes,
                                                                                    status, words):
    cases = tmp_path / "cases"
    cases.mkdir()
    for name in ("b", "a"):
        (cases / f"{name}.toml").write_text("")
    monkeypatch.setattr(study, "size", fake_size)
    monkeypatch.setattr(study, "execute", fake_execute({}))
    monkeypatch.setattr(study, "lay_out", fake_lay_out(changes))
    doc = tmp_path / "study.md"
    found = study.run(cases, tmp_path / "tables", tmp_path / "out", doc, jobs=2)
    text = doc.read_text()
    print(text[text.index("## Phase margin and layout"):])
    assert found == status
    assert words in text
    assert "2 of 2 targets meet every row at the three corners" in text
    assert "1 of 2 designs build a layout clean in DRC, LVS and the layout check" in text


# Layout columns

def passed():
    return dict.fromkeys(study.LAYOUT_COLUMNS, study.Check(True, "clean"))


def test_a_design_is_clean_only_when_every_layout_column_passes():
    case = study.Case("case", Path("case.toml"), sized=True, layout=passed())
    assert study.clean(case)
    for column in study.LAYOUT_COLUMNS:
        case.layout = {**passed(), column: study.Check(False, "a problem")}
        print(f"{column} failing: clean {study.clean(case)}")
        assert not study.clean(case)
        case.layout = {name: check for name, check in passed().items() if name != column}
        assert not study.clean(case)
        assert study.incomplete(case) == [f"{column}: no result"]


def test_an_unsized_target_has_no_clean_layout():
    assert not study.clean(study.Case("case", Path("case.toml"), layout=passed()))


def test_columns_that_could_not_run_are_listed_once():
    broken = study.Check(False, "no layout: Magic wrote no ota.gds", ran=False)
    case = study.Case("case", Path("case.toml"), sized=True, layout=dict.fromkeys(study.LAYOUT_COLUMNS, broken))
    assert study.incomplete(case) == ["no layout: Magic wrote no ota.gds"]
    case.layout = {**passed(), "drc": study.Check(False, "ota/m1.1: 2 of m1.1")}
    assert study.incomplete(case) == []


# Signoff's report

def section(status, *items):
    return {"status": status, "items": [{"name": name, "status": state, "text": text} for name, state, text in items]}


def write_report(path, checks, name="study-case", figures=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = {"ota.area_um2": 16759.08} if figures is None else figures
    path.write_text(json.dumps({"name": name, "verdict": "PARTIAL", "figures": figures, "checks": checks}))
    return path


def clean_checks():
    return {"drc": section("pass", ("ota", "pass", "no violation")),
            "lvs": section("pass", ("ota", "pass", "80 devices and 6 ports match"),
                           ("ota/port_order", "pass", "as the configuration's ports"))}


def test_a_clean_report_passes_both_checks_with_the_area(tmp_path):
    found, area = study.read_report(write_report(tmp_path / "report.json", clean_checks()), "study-case")
    print(found, area)
    assert all(check.passed for check in found.values()) and set(found) == {"drc", "lvs"}
    assert area == 16759.08


@pytest.mark.parametrize("text", [None, "", "{", "[1, 2]", '{"name": "study-case"}'])
def test_a_missing_or_garbled_report_fails_both_checks(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    found, area = study.read_report(path, "study-case")
    print(found)
    assert [check.passed or check.ran for check in found.values()] == [False, False]
    assert str(path) in found["drc"].text and area is None


def test_the_report_of_another_run_fails_both_checks(tmp_path):
    found, _ = study.read_report(write_report(tmp_path / "report.json", clean_checks(), name="ota"), "study-case")
    print(found["lvs"].text)
    assert not any(check.passed for check in found.values())
    assert "'ota', not 'study-case'" in found["lvs"].text


@pytest.mark.parametrize("missing", ["drc", "lvs"])
def test_a_missing_check_fails_that_column_alone(tmp_path, missing):
    checks = clean_checks()
    del checks[missing]
    found, _ = study.read_report(write_report(tmp_path / "report.json", checks), "study-case")
    print(found)
    assert not found[missing].passed and not found[missing].ran
    assert f"no {missing} section" in found[missing].text
    assert all(check.passed for name, check in found.items() if name != missing)


@pytest.mark.parametrize("items", [
    [("ota/m1.1", "fail", "KLayout: 2 of 'm1.1 : min. m1 width'"), ("ota/met1.6", "pass", "")],
    [("ota/met1.6", "pass", ""), ("ota/m1.1", "fail", "KLayout: 2 of 'm1.1 : min. m1 width'")],
    [("ota/m1.1", "fail", "KLayout: 2 of 'm1.1 : min. m1 width'"), ("ota/m1.6", "fail", "KLayout: 2 of 'm1.6'")],
])
def test_a_failed_check_gives_its_first_failing_item_in_either_order(tmp_path, items):
    checks = {**clean_checks(), "drc": section("fail", *items)}
    found, area = study.read_report(write_report(tmp_path / "report.json", checks), "study-case")
    print(found["drc"])
    assert not found["drc"].passed and found["drc"].ran
    assert found["drc"].text == "ota/m1.1: KLayout: 2 of 'm1.1 : min. m1 width'"
    assert found["lvs"].passed and area == 16759.08


@pytest.mark.parametrize("check, expected", [
    (section("pass", ("ota", "pass", "no violation"), ("ota/port_order", "fail", "INP and INN swapped")),
     "ota/port_order: INP and INN swapped"),
    (section("fail", ("ota/port_order", "fail", "INP and INN swapped"), ("ota", "pass", "no violation")),
     "ota/port_order: INP and INN swapped"),
    (section("pass"), "no items in the report"),
    (section("fail", ("ota", "pass", "no violation")), "status 'fail' with no failing item"),
    (section("n/a", ("ota", "n/a", "no layout")), "status 'n/a': no layout"),
    (section("error", ("ota", "error", "Magic timed out")), "status 'error': Magic timed out"),
    ({"status": "pass"}, "no items in the report"),
    ({"status": "pass", "items": ["ota"]}, "no items in the report"),
])
def test_a_check_passes_only_with_every_item_passed(tmp_path, check, expected):
    found, _ = study.read_report(write_report(tmp_path / "report.json", {**clean_checks(), "lvs": check}),
                                 "study-case")
    print(found["lvs"])
    assert not found["lvs"].passed
    assert found["lvs"].text == expected
    assert found["drc"].passed


@pytest.mark.parametrize("figures", [{}, {"ota.area_um2": "16759"}, {"ota.area_um2": float("nan")}, []])
def test_a_missing_or_garbled_area_is_none(tmp_path, figures):
    _, area = study.read_report(write_report(tmp_path / "report.json", clean_checks(), figures=figures), "study-case")
    assert area is None


# Signoff's run, with its exit status

FAKE_SIGNOFF = """#!/bin/sh
if [ "$1" = validate ]; then echo "validate said $VALIDATE"; exit "$VALIDATE"; fi
mkdir -p build/signoff/study-case
cp "$REPORT" build/signoff/study-case/report.json 2>/dev/null
echo "SIGNOFF $STATUS"
exit "$STATUS"
"""


@pytest.mark.parametrize("validate, status, drc, expected", [
    (0, 0, "pass", {"drc": True, "lvs": True}),
    (0, 1, "fail", {"drc": False, "lvs": True}),
    (0, 1, "pass", {"drc": False, "lvs": False}),
    (0, 2, "pass", {"drc": False, "lvs": False}),
    (0, 0, None, {"drc": False, "lvs": False}),
    (2, 0, "pass", {"drc": False, "lvs": False}),
])
def test_signoff_passes_a_check_only_on_its_report_and_its_exit_status(tmp_path, monkeypatch, validate, status, drc,
                                                                      expected):
    program = tmp_path / "bin" / "signoff"
    program.parent.mkdir()
    program.write_text(FAKE_SIGNOFF)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    report = tmp_path / "made.json"
    if drc is not None:
        checks = {**clean_checks(), "drc": section(drc, ("ota", drc, "2 of met1.1" if drc == "fail" else "none"))}
        write_report(report, checks)
    stale = write_report(tmp_path / "build" / "signoff" / "study-case" / "report.json", clean_checks())
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("VALIDATE", str(validate))
    monkeypatch.setenv("STATUS", str(status))
    monkeypatch.setenv("REPORT", str(report))
    folder = tmp_path / "build" / "sizing-study" / "case"
    folder.mkdir(parents=True)
    found, _ = study.sign_off(folder, "study-case", root=tmp_path)
    print(found)
    assert {check: verdict.passed for check, verdict in found.items()} == expected
    assert 'layout = "build/sizing-study/case/ota.gds"' in (folder / "signoff.toml").read_text()
    if drc is None:
        assert not stale.exists()


def test_the_study_configuration_is_valid_to_signoff(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text(study.signoff_config("study-case", tmp_path))
    print(config.read_text())
    result = study.subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert f'include = "{study.LIMITS}"' in config.read_text() and 'name = "study-case"' in config.read_text()


def test_a_folder_in_the_project_is_named_from_its_root():
    assert study.project_path(ROOT / "build" / "sizing-study" / "x") == "build/sizing-study/x"
    assert study.project_path("/tmp/x") == "/tmp/x"


# Magic's log

@pytest.mark.parametrize("text, expected", [
    ("Loading \"ota.tcl\"\n1 problems occurred.  See feedback entries.\n", "1 problems occurred.  See feedback entries."),
    ("Loading \"ota.tcl\"\nGenerating output for cell ota\n", None),
    ("Loading\nError parsing \"box\"\nmore\n", 'Error parsing "box"'),
    ("Loading\ninvalid command name \"fooo\"\nunknown command\n", "unknown command"),
    ("cell ota_x not found\n", "cell ota_x not found"),
])
def test_a_magic_log_is_searched_as_the_makefile_does(text, expected):
    assert study.magic_error(text) == expected
    makefile = (ROOT / "Makefile").read_text()
    assert f'grep -iE "{study.MAGIC_ERRORS.pattern}"' in makefile


# Phase margin

def poles(margins):
    """Poles with the given phase margin at each corner, from a mirror pole far off and one fold pole."""
    found = {}
    for corner, margin in margins.items():
        fold = 1e6 / math.tan(math.radians(90 - margin))
        found[corner] = Poles(ugb=1e6, fold=fold, mirror=1e15, source=1e15)
    return found


@pytest.mark.parametrize("margins, expected", [
    ({("tt", 27, 3.3): 70.0, ("ss", -40, 3.0): 64.0, ("ff", 125, 3.0): 66.0}, ("ss_3v0_m40c", 64.0)),
    ({("tt", 27, 3.3): 64.0, ("ss", -40, 3.0): 70.0, ("ff", 125, 3.0): 66.0}, ("tt_3v3_27c", 64.0)),
    ({("tt", 27, 3.3): 70.0, ("ss", -40, 3.0): 66.0, ("ff", -40, 3.6): 64.0}, ("ff_3v6_m40c", 64.0)),
])
def test_the_predicted_margin_is_the_least_in_either_order(margins, expected):
    corner, value = study.least_margin(poles(margins))
    print(corner, value)
    assert corner == expected[0] and value == pytest.approx(expected[1])


def test_a_garbled_or_absent_prediction_is_no_figure():
    found = poles({("tt", 27, 3.3): 70.0, ("ss", 125, 3.0): 66.0})
    found[("ss", 125, 3.0)] = Poles(ugb=float("nan"), fold=1e8, mirror=1e15, source=1e15)
    assert study.least_margin(found) == ("ss_3v0_125c", None)
    assert study.least_margin({}) == (None, None)
    assert study.least_margin(None) == (None, None)


def test_the_simulated_margin_is_the_ac_benchs_worst():
    figures = passing()
    figures["ss_3v0_125c"]["ac.pm_deg"] = 61.0
    figures["ff_3v6_m40c"]["ac.pm_deg"] = 62.0
    verdicts = study.judge(figures, study.rows(targets()), CORNERS)
    assert study.simulated_margin(verdicts) == ("ss_3v0_125c", 61.0)
    assert study.simulated_margin([]) == (None, None)


def test_the_layout_cells_give_the_mim_the_least_load_and_no_mim_as_0():
    case = study.Case("case", Path("case.toml"), sized=True, layout=passed(), area=35956.29, mim_pf=0.7874,
                      least_load=0.163e-12, predicted=("ff_3v6_m40c", 68.04))
    case.verdicts = study.judge(passing(), study.rows(targets()), CORNERS)
    print(study.layout_cells(case))
    assert study.layout_cells(case) == ("0.79", "0.16", "68.0 at ff_3v6_m40c", "70.0 at tt_3v3_27c", "pass", "pass",
                                        "pass", "35956")
    case.mim_pf, case.least_load, case.area, case.predicted = 0.0, None, None, (None, None)
    case.layout = {**passed(), "lvs": study.Check(False, "ota: 3 devices | 2 nets\nunmatched")}
    cells = study.layout_cells(case)
    assert cells[:3] == ("0", "none", "none") and cells[-1] == "none"
    assert cells[-2] == "fail: ota: 3 devices | 2 nets\nunmatched"
    assert study.cell(cells[-2]) == "fail: ota: 3 devices \\| 2 nets unmatched"


def test_a_design_that_cannot_be_laid_out_fails_every_column(tmp_path):
    checks, area = study.lay_out(study.Case("case", Path("case.toml"), sized=True), tmp_path)
    print(checks)
    assert area is None
    assert {column: (check.passed, check.ran) for column, check in checks.items()} == \
        dict.fromkeys(study.LAYOUT_COLUMNS, (False, False))
    assert checks["drc"].text == f"no layout: {tmp_path / 'ota.toml'}: no such design file"


def test_a_missing_gds_fails_the_layout_check(tmp_path):
    found = study.check_drawn(tmp_path / "ota.gds", ROOT / "design" / "ota.toml")
    print(found)
    assert not found.passed and not found.ran
    assert "no such GDS file" in found.text


def test_every_row_of_every_table_has_its_headers_cells():
    sized = study.Case("sized", Path("sized.toml"), sized=True, layout=passed(), area=35956.3, fom_s=300.0,
                       targets=SimpleNamespace(**vars(targets()), bench_load=3e-12, ibias=10e-6),
                       choice=(10e-6, 80e-6, 100e-6, "slew", 228e-6))
    sized.verdicts = study.judge(passing(), study.rows(targets()), CORNERS)
    refused = study.Case("refused", Path("refused.toml"), refusal="the least supply is 36.2 uA")
    failed = study.Case("failed", Path("failed.toml"), failures=["the sizing failed: no table"])
    text = study.markdown([sized, refused, failed], "clue sizing-study", "2026-12-25")
    tables = [block.splitlines() for block in text.split("\n\n") if block.startswith("| ")]
    print("\n\n".join("\n".join(lines) for lines in tables))
    assert len(tables) == 4
    for lines in tables:
        assert {line.replace("\\|", "").count("|") for line in lines} == {lines[0].count("|")}
