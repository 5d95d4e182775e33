"""Tests of the OTA's behavioural model and its check."""

import datetime
import json
import math
import shutil
from pathlib import Path

import pytest

from clue.views import model, model_check
from clue.views.model import ModelError, Parameter
from clue.views.model_check import Line

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
STANDIN = CASES / "standin.sp"
CORNER = model.TYPICAL
LOAD = {load.name: load for load in model_check.LOADS}

# The stand-in's own figures: 1 mS, 1 Gohm, and 90 uA up and 45 uA down, with no poles of its own in reach
STANDIN_VALUES = {
    "gm": 1e-3, "rout": 1e9, "cout": 0.0, "fold_hz": 1e10, "mirror_hz": 1e10, "source_hz": 1e10,
    "islew_rise": 90e-6, "islew_fall": 45e-6, "vos": 0.0, "isupply": 1e-6, "ibranch": 1e-6,
    "vcm_low": 1.4, "cm_headroom": 0.6, "vdsat_tail": 0.15, "vdsat_pair": 0.1, "vout_low": 0.3,
    "vout_high": 3.0, "vdsat_top": 0.1, "vdsat_bottom": 0.1, "ibias_ref": 10e-6, "vbias_ref": 1.0,
    "vdsat_bias": 0.15,
}


def standin_parameters(**changes):
    values = dict(STANDIN_VALUES, **changes)
    return [Parameter(name, values[name], "", "stand-in") for name in model.NAMES]


def write_model(path, **changes):
    path.write_text(model.render(standin_parameters(**changes), ["Stand-in model of the tests"]))
    return path


def standin_run(folder, changes=()):
    """A sign-off run folder whose ac and step decks hold the stand-in as their cells, with text of either
    bench replaced where asked."""
    texts = {bench: (ROOT / "benches" / f"{bench}.sp").read_text() for bench in model_check.BENCHES}
    for old, new in changes:
        assert any(old in text for text in texts.values()), old
        texts = {bench: text.replace(old, new) for bench, text in texts.items()}
    for bench, text in texts.items():
        where = folder / "spec" / bench / CORNER
        where.mkdir(parents=True)
        body = text.split("\n", 1)[1]
        (where / "run.sp").write_text(f"* run at tt, 3.3 V, 27 C\n.param vdd=3.3\n.include cells.spice\n{body}")
        shutil.copy(STANDIN, where / "cells.spice")
    return folder


def check(tmp_path, va, loads, changes=()):
    """The check's lines for a model against the stand-in at some loads."""
    run = standin_run(tmp_path / "run", changes)
    osdi = model_check.compile_model(va, tmp_path / "ota.osdi")
    _, lines = model_check.check_corner(run, CORNER, osdi, tmp_path / "check", 2, loads)
    for row in model_check.table(lines):
        print(row)
    return lines


# The model against the stand-in

@pytest.mark.parametrize("load", ["3p", "1.5p", "3p_100k"])
def test_the_written_model_holds_the_standin(tmp_path, load):
    lines = check(tmp_path, write_model(tmp_path / "ota.va"), [LOAD[load]])
    assert len(lines) == 5
    assert all(line.held for line in lines)


def test_a_model_with_its_edges_swapped_fails_on_the_standin(tmp_path):
    va = write_model(tmp_path / "ota.va", islew_rise=45e-6, islew_fall=90e-6)
    lines = check(tmp_path, va, [LOAD["3p"]])
    missed = {line.row for line in lines if not line.held}
    assert missed == {"slew_rise", "slew_fall"}


def test_a_fixed_slew_model_holds_at_3_pf_and_fails_at_1_5_pf(tmp_path):
    lines = check(tmp_path, CASES / "fixed_slew.va", [LOAD["3p"], LOAD["1.5p"]])
    held = {(line.load, line.row): line.held for line in lines}
    assert held["3 pF", "slew_rise"] and held["3 pF", "slew_fall"]
    assert not held["1.5 pF", "slew_rise"] and not held["1.5 pF", "slew_fall"]


def test_a_figure_that_the_bench_does_not_print_fails(tmp_path):
    with pytest.raises(ModelError, match="printed no slew_fall_v_us"):
        check(tmp_path, write_model(tmp_path / "ota.va"), [LOAD["3p"]],
              [('echo "slew_fall_v_us = $&slew_fall_v_us"\n', "")])


def test_a_garbled_figure_in_the_log_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read 'ugb_mhz = .* MHz' as one number"):
        check(tmp_path, write_model(tmp_path / "ota.va"), [LOAD["3p"]],
              [('echo "ugb_mhz = $&ugb_mhz"', 'echo "ugb_mhz = $&ugb_mhz MHz"')])


def test_a_truncated_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ugb_mhz = 30.19\npm_deg = 72.2\n")
    with pytest.raises(ModelError, match="printed no dc_gain_db"):
        model_check.read_log(log, "ac")
    with pytest.raises(ModelError, match="no log"):
        model_check.read_log(tmp_path / "absent.log", "ac")


def test_a_model_that_openvaf_refuses_fails_with_its_message(tmp_path):
    with pytest.raises(ModelError, match=r"OpenVAF refused the model: error: unexpected token 'end'; expected ';'"):
        model_check.compile_model(CASES / "bad.va", tmp_path / "bad.osdi")
    assert not (tmp_path / "bad.osdi").exists()


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(ModelError, match="no model"):
        model_check.compile_model(tmp_path / "absent.va", tmp_path / "ota.osdi")


def test_the_model_deck_loads_the_model_and_keeps_the_load(tmp_path):
    run = standin_run(tmp_path / "run")
    prepared = model_check.prepare(run, CORNER, tmp_path / "ota.osdi", tmp_path / "check", [LOAD["3p_100k"]])
    decks = {(job.dut, job.bench): deck for job, deck in prepared}
    assert set(decks) == {(dut, bench) for dut in ("extracted", "model") for bench in ("ac", "step")}
    for (dut, _), deck in decks.items():
        assert "rload OUT vmid 100k\nvmid vmid 0 {vdd/2}" in deck
        assert ("pre_osdi" in deck) == (dut == "model")
        assert ("cells.spice" in deck) == (dut == "extracted")


def test_a_deck_without_the_benchs_load_fails(tmp_path):
    run = standin_run(tmp_path / "run", [("cload=3p", "cload=2p")])
    with pytest.raises(ModelError, match="'cload=3p' 0 times, not once"):
        model_check.prepare(run, CORNER, tmp_path / "ota.osdi", tmp_path / "check")


# Judging

@pytest.mark.parametrize("figure, extracted, model_value, held", [
    ("dc_gain_db", 64.0, 64.99, True), ("dc_gain_db", 64.0, 65.01, False),
    ("dc_gain_db", 64.0, 63.01, True), ("dc_gain_db", 64.0, 62.99, False),
    ("ugb_mhz", 30.0, 32.97, True), ("ugb_mhz", 30.0, 33.03, False),
    ("ugb_mhz", 30.0, 27.03, True), ("ugb_mhz", 30.0, 26.97, False),
    ("pm_deg", 72.0, 76.99, True), ("pm_deg", 72.0, 77.01, False),
    ("pm_deg", 72.0, 67.01, True), ("pm_deg", 72.0, 66.99, False),
    ("slew_rise_v_us", 26.0, 28.59, True), ("slew_rise_v_us", 26.0, 28.61, False),
    ("slew_fall_v_us", 22.0, 19.81, True), ("slew_fall_v_us", 22.0, 19.79, False),
])
def test_each_limit_just_inside_and_past(figure, extracted, model_value, held):
    assert model_check.judge("3 pF", figure, model_value, extracted).held == held


def test_a_ratio_against_no_extracted_figure_fails():
    with pytest.raises(ModelError, match="not positive"):
        model_check.judge("3 pF", "ugb_mhz", 30.0, 0.0)


@pytest.mark.parametrize("first, second, expected", [(0, 1, 1), (1, 0, 0)])
def test_the_worst_line_in_either_order(first, second, expected):
    lines = [Line("3 pF", "slew_rise_v_us", 26.0, 26.5), Line("1.5 pF", "slew_rise_v_us", 48.0, 52.6)]
    ordered = [lines[first], lines[second]]
    assert model_check.worst(ordered) is ordered[expected]


def test_the_table_marks_a_miss():
    rows = model_check.table([Line("1.5 pF", "slew_rise_v_us", 45.0, 52.6), Line("3 pF", "pm_deg", 72.0, 72.2)])
    assert rows[2] == "| 1.5 pF | slew_rise | 45.00 V/us | 52.60 V/us | -14.4 % | 10 % | MISS |"
    assert rows[3] == "| 3 pF | phase_margin | 72.00 deg | 72.20 deg | -0.20 deg | 5 deg | held |"


# The writer's inputs

def sign_off_run(folder, verdict="PASS", margin=72.2):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "version": "1.6c"}))
    rows = {"dc_gain": 64.0, "ugb": 30.19, "phase_margin": margin, "slew_rise": 26.5, "slew_fall": 22.5,
            "supply_current": 240.5, "swing_low": 0.357, "swing_high": 2.871}
    lines = ["row,where,value,unit,netlist"] + [f"{row},{CORNER},{value},x,layout" for row, value in rows.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_the_run_reads_clean(tmp_path):
    found = model.read_run(sign_off_run(tmp_path))
    assert found["figures"]["slew_rise"] == 26.5 and found["version"] == "1.6c"


@pytest.mark.parametrize("damage, words", [
    (lambda run: (run / "report.json").unlink(), "no report"),
    (lambda run: (run / "report.json").write_text("{verdict"), "report.json"),
    (lambda run: (run / "report.json").write_text('{"verdict": "FAIL"}'), "verdict FAIL"),
    (lambda run: (run / "spec" / "values.csv").unlink(), "no per-corner values"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("26.5", "2.6.5")), "cannot read the row"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("slew_fall,", "slew_falls,")), "no slew_fall at"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("30.19", "-30.19")), "ugb at .* not positive"),
], ids=["no report", "garbled report", "failed run", "no values", "garbled value", "row missing", "negative"])
def test_a_missing_or_garbled_run_fails(tmp_path, damage, words):
    run = sign_off_run(tmp_path)
    damage(run)
    with pytest.raises(ModelError, match=words):
        model.read_run(run)


def test_missing_or_garbled_offset_samples_fail(tmp_path):
    with pytest.raises(ModelError, match="no samples"):
        model.mean_offset(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# made by hand --samples 2\nsample,vos_mv\n1,-0.5\n2,x\n")
    with pytest.raises(ModelError, match="cannot read"):
        model.mean_offset(garbled)


def operating_point():
    """A made-up operating point of every device the writer reads."""
    devices = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "MB1")
    op = {name: {"id": 60e-6, "gm": 800e-6, "gds": 4e-6, "gmbs": 150e-6, "vdsat": 0.12} for name in devices}
    op["M1"].update(id=40e-6, gm=670e-6)
    op["M3"]["id"] = 80e-6
    op["M4"]["id"] = op["M5"]["id"] = 100e-6
    return op


def derive(folder, margin=72.2):
    run = model.read_run(sign_off_run(folder, margin=margin))
    predicted = (650e6, 90e6, 420e6)
    design = model.ota_design.load(ROOT / "design" / "ota.toml")
    return run, model.parameters(run, operating_point(), 0.98, design, predicted, ("samples", 500, -0.37e-3),
                                 (1.4, 0.6))


def test_each_edge_takes_its_own_extracted_slew(tmp_path):
    run, found = derive(tmp_path)
    values = {parameter.name: parameter.value for parameter in found}
    total = values["cout"] + model.BENCH_LOAD
    assert values["islew_rise"] == pytest.approx(26.5e6 * total)
    assert values["islew_fall"] == pytest.approx(22.5e6 * total)
    assert values["isupply"] == pytest.approx(230.5e-6)
    assert values["vout_low"] == 0.357 and values["vout_high"] == 2.871


def test_the_own_capacitance_and_poles_give_the_extracted_loop(tmp_path):
    run, found = derive(tmp_path)
    values = {parameter.name: parameter.value for parameter in found}
    poles = (values["fold_hz"], values["mirror_hz"], values["source_hz"])
    ugb = run["figures"]["ugb"] * 1e6
    assert model.capacitance_at(ugb, values["gm"], values["rout"], poles) == pytest.approx(
        values["cout"] + model.BENCH_LOAD)
    assert model.phase_margin(ugb, values["gm"], values["rout"], poles) == pytest.approx(72.2, abs=1e-6)


def test_a_phase_margin_that_no_pole_factor_reaches_fails(tmp_path):
    # The dominant pole alone takes 90 deg
    with pytest.raises(ModelError, match="no factor from 0.0625 to 16 on the predicted poles gives the extracted "
                                         "phase margin of 91 deg"):
        derive(tmp_path, margin=91.0)


def test_the_cascoded_output_resistance_by_hand():
    # ro of 250 kohm everywhere, gm + gmbs of 950 uS, and M5 parallel with M2 under M7
    upper = 250e3 + 125e3 + 950e-6 * 250e3 * 125e3
    lower = 250e3 + 250e3 + 950e-6 * 250e3 * 250e3
    assert model.output_resistance(operating_point()) == pytest.approx(upper * lower / (upper + lower))


# The parameters of a written model

def test_a_parameter_that_is_missing_or_not_finite_fails():
    found = standin_parameters()
    with pytest.raises(ModelError, match="islew_fall is missing"):
        model.render([item for item in found if item.name != "islew_fall"], [])
    with pytest.raises(ModelError, match="islew_rise is nan"):
        model.render(standin_parameters(islew_rise=math.nan), [])
    with pytest.raises(ModelError, match="rout is -1, out of its range"):
        model.render(standin_parameters(rout=-1.0), [])


def test_the_committed_model_is_held_to_the_writers():
    fresh = model.render(standin_parameters(), ["Run: signoff 1.6c, SIGNOFF PASS, 2026-12-25 21:32 UTC"])
    header = ["Run: signoff 1.6c, SIGNOFF OPEN, 2027-01-02 08:00 UTC"]
    assert model.differences(model.render(standin_parameters(gm=1.009e-3), header), fresh, "ota.va", 0.01) == []
    off = model.render(standin_parameters(gm=1.011e-3), header)
    assert model.differences(off, fresh, "ota.va", 0.01) == [
        "ota.va: gm = 0.001011, the writer gives 0.001 from this run"]
    changed = fresh.replace("limit = islew_rise * triode", "limit = islew_fall * triode")
    assert "is not the writer's" in model.differences(changed, fresh, "ota.va", 0.01)[0]
    dropped = fresh.replace("parameter real vos", "parameter real offset")
    assert "ota.va: no parameter vos" in model.differences(dropped, fresh, "ota.va", 0.01)


def test_the_committed_model_is_generated_and_names_its_run():
    text = (ROOT / "views" / "ota.va").read_text()
    assert "Generated by `clue model` (clue/views/model.py, `make model`)" in text
    assert "sign-off run" in text and "report.json written" in text
    assert set(model.read_parameters(text, "views/ota.va")) == set(model.NAMES)


def test_the_module_name_is_the_wrappers():
    text = (ROOT / "views" / "ota.va").read_text()
    assert f"module {model.MODULE}(VDD, VSS, INP, INN, OUT, IBIAS);" in text
    assert model.wrapper()[1] == "nmodel VDD VSS INP INN OUT IBIAS ota_model"


def test_the_writer_stamps_the_run_time(tmp_path):
    run = model.read_run(sign_off_run(tmp_path))
    assert run["written"].tzinfo == datetime.timezone.utc
    lines = model.provenance(tmp_path, run, "samples.csv")
    assert "signoff 1.6c, SIGNOFF PASS" in " ".join(lines)
