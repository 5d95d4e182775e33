"""Tests of the model of the neuron's OTA and its check."""

import json
import shutil
from pathlib import Path

import pytest

from clue import cli
from clue.views import model, model_check
from clue.views.model import ModelError, Parameter

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_neuron"
STANDIN = CASES / "standin.sp"
RECORDED = CASES / "run"
DESIGN = ROOT / "design" / "ota_neuron.toml"
COMMITTED = ROOT / "views" / "ota_neuron.va"
CORNER = model.TYPICAL
LOAD = model.read_inputs(RECORDED)[0]
LOADS = {load.name: load for load in model_check.neuron_loads(LOAD)}

# The stand-in's own figures: 200 uS, 1 Gohm and 0.8 pF, and 36 uA up and 28 uA down, with no poles in reach
STANDIN_VALUES = {
    "gm": 200e-6, "rout": 1e9, "cout": 0.8e-12, "fold_hz": 1e10, "mirror_hz": 1e10, "source_hz": 1e10,
    "islew_rise": 36e-6, "islew_fall": 28e-6, "vos": 0.0, "isupply": 1e-6, "ibranch": 1e-6,
    "vcm_low": 1.4, "cm_headroom": 0.6, "vdsat_tail": 0.15, "vdsat_pair": 0.1, "vout_low": 0.3,
    "vout_high": 3.0, "vdsat_top": 0.1, "vdsat_bottom": 0.1, "ibias_ref": 5e-6, "vbias_ref": 1.0,
    "vdsat_bias": 0.15,
}

# Figures of a made-up schematic run, near the neuron's OTA
FIGURES = {
    "dc_gain": 64.1, "ugb": 33.84, "phase_margin": 74.28, "slew_rise": 37.96, "slew_fall": 30.05, "offset": -0.497,
    "swing_low": 0.370, "swing_high": 2.833, "supply_current": 106.0, "saturation_margin": 117.0,
}
PREDICTED = (555e6, 160e6, 517e6)


def standin_set(**changes):
    values = dict(STANDIN_VALUES, **changes)
    return [Parameter(name, values[name], "", "stand-in") for name in model.NAMES]


def standin_run(folder, load=LOAD):
    """A run folder whose ac and step decks carry the neuron's reference and load, on the stand-in."""
    for bench in model_check.BENCHES:
        title, text = model.neuron_bench(bench, 5, load)
        where = folder / "spec" / bench / CORNER
        where.mkdir(parents=True)
        (where / "run.sp").write_text(f"{title}\n.include cells.spice\n{text}")
        shutil.copy(STANDIN, where / "cells.spice")
    return folder


def operating_point():
    """A made-up operating point of every device the writer reads, at a third of the 3 pF OTA's currents."""
    devices = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "MB1")
    op = {name: {"id": 25e-6, "gm": 300e-6, "gds": 1.5e-6, "gmbs": 60e-6, "vdsat": 0.13} for name in devices}
    op["M1"].update(id=15e-6, gm=210e-6)
    op["M3"]["id"] = 30e-6
    op["M4"]["id"] = op["M5"]["id"] = 40e-6
    return op


def schematic_run(folder, figures=FIGURES, load=LOAD):
    """A schematic run's folder as the writer leaves it: its figures and its inputs."""
    model.schematic_values(figures, load, folder / "spec" / "values.csv")
    model.write_inputs(folder, load, operating_point(), 1.07, PREDICTED)
    return folder


def values(found):
    return {parameter.name: parameter.value for parameter in found}


# The writer

def test_each_parameter_follows_the_neurons_own_run(tmp_path):
    run, found = model.neuron_set(schematic_run(tmp_path / "run"), DESIGN)
    taken = values(found)
    total = taken["cout"] + LOAD
    print(f"total {total * 1e12:.4f} pF, islew_rise {taken['islew_rise'] * 1e6:.2f} uA")
    assert run["load"] == LOAD
    assert taken["islew_rise"] == pytest.approx(37.96e6 * total)
    assert taken["islew_fall"] == pytest.approx(30.05e6 * total)
    assert taken["isupply"] == pytest.approx(101e-6)
    assert taken["vos"] == pytest.approx(-0.497e-3)
    assert taken["ibias_ref"] == pytest.approx(5e-6) and taken["vbias_ref"] == 1.07
    assert taken["vout_low"] == 0.370 and taken["vout_high"] == 2.833
    assert taken["gm"] == 210e-6


def test_the_own_capacitance_and_poles_give_the_schematic_loop_at_the_neurons_load(tmp_path):
    _, found = model.neuron_set(schematic_run(tmp_path / "run"), DESIGN)
    taken = values(found)
    poles = (taken["fold_hz"], taken["mirror_hz"], taken["source_hz"])
    ugb = FIGURES["ugb"] * 1e6
    assert model.capacitance_at(ugb, taken["gm"], taken["rout"], poles) == pytest.approx(taken["cout"] + LOAD)
    assert model.phase_margin(ugb, taken["gm"], taken["rout"], poles) == pytest.approx(74.28, abs=1e-6)


def test_a_ugb_that_needs_less_than_the_neurons_load_fails(tmp_path):
    run = schematic_run(tmp_path / "run", dict(FIGURES, ugb=400.0))
    with pytest.raises(ModelError, match="the schematic UGB of 400 MHz needs .* less than the bench's 0.1714 pF"):
        model.neuron_set(run, DESIGN)


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def drop_device(run):
    inputs = json.loads((run / model.INPUTS).read_text())
    del inputs["op"]["M9"]
    (run / model.INPUTS).write_text(json.dumps(inputs))


def change_input(run, key, value):
    inputs = json.loads((run / model.INPUTS).read_text())
    inputs[key] = value
    (run / model.INPUTS).write_text(json.dumps(inputs))


@pytest.mark.parametrize("damage, words", [
    (lambda run: (run / "spec" / "values.csv").unlink(), "no per-corner values"),
    (lambda run: rewrite(run / "spec" / "values.csv", "37.96", "37..96"), "cannot read the row"),
    (lambda run: rewrite(run / "spec" / "values.csv", "slew_fall,", "slew_falls,"), "no slew_fall at"),
    (lambda run: rewrite(run / "spec" / "values.csv", "load,tt_3v3_27c,171.4,", "load,tt_3v3_27c,342.8,"),
     "the run has 342.8 fF on OUT, the neuron puts 171.4 fF there"),
    (lambda run: rewrite(run / "spec" / "values.csv", ",33.84,", ",-33.84,"), "ugb at .* not positive"),
    (lambda run: rewrite(run / "spec" / "values.csv", ",0.37,", ",2.9,"), "swing from 2.9 V to 2.833 V"),
    (lambda run: (run / model.INPUTS).unlink(), "no inputs of the run"),
    (lambda run: (run / model.INPUTS).write_text('{"load": 1.714e-13,'), "inputs.json: Expecting"),
    (drop_device, "no operating point of M9"),
    (lambda run: rewrite(run / model.INPUTS, '"gm": 0.00021', '"gm": NaN'), "M1.gm is nan, not a finite number"),
    (lambda run: change_input(run, "predicted", [555e6, 160e6]), "fold, mirror and source poles"),
    (lambda run: change_input(run, "vbias", "1.07"), "vbias is '1.07', not a finite number"),
], ids=["no values", "garbled value", "row missing", "other load", "negative", "swing reversed", "no inputs",
        "garbled inputs", "device missing", "nan", "two poles", "text"])
def test_a_missing_or_garbled_schematic_run_fails(tmp_path, damage, words):
    run = schematic_run(tmp_path / "run")
    damage(run)
    with pytest.raises(ModelError, match=words):
        model.neuron_set(run, DESIGN)


def test_a_bench_without_the_reference_or_the_load_fails(tmp_path):
    for name in ("ac", "step"):
        shutil.copy(ROOT / "benches" / f"{name}.sp", tmp_path / f"{name}.sp")
    rewrite(tmp_path / "ac.sp", "ibias VDD IBIAS 10u", "ibias VDD IBIAS 20u")
    with pytest.raises(ModelError, match="'ibias VDD IBIAS 10u' 0 times, not once"):
        model.neuron_bench("ac", 5, LOAD, tmp_path)
    rewrite(tmp_path / "step.sp", "cload=3p", "cload=3p cload=3p")
    with pytest.raises(ModelError, match="'cload=3p' 2 times, not once"):
        model.neuron_bench("step", 5, LOAD, tmp_path)
    with pytest.raises(ModelError, match="no bench"):
        model.neuron_bench("slew", 5, LOAD, tmp_path)


def test_a_bench_script_that_fails_or_prints_garble_fails(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text("import sys\nprint('op: error: no IBIAS', file=sys.stderr)\nsys.exit(1)\n")
    with pytest.raises(ModelError, match="bench.py exited with status 1: op: error: no IBIAS"):
        model_check.bench_script(script, [], tmp_path)
    script.write_text("print('supply_ua = 106 uA')\n")
    with pytest.raises(ModelError, match="cannot read 'supply_ua = 106 uA' as one number"):
        model_check.bench_script(script, [], tmp_path)


# The decks

def test_the_decks_carry_the_neurons_reference_and_loads(tmp_path):
    deck = model.schematic_deck("step", 5, LOAD)
    assert "ibias VDD IBIAS 5u" in deck and ".param vdd=3.3 cload=171.4f" in deck
    assert "10u" not in deck and "cload=3p" not in deck
    run = standin_run(tmp_path / "run")
    setup = model_check.neuron_setup(LOAD, model.neuron_wrapper(model.ota_design.CELL))
    prepared = model_check.prepare(run, CORNER, tmp_path / "ota_neuron.osdi", tmp_path / "check", LOADS.values(),
                                   setup)
    decks = {(job.dut, job.bench, job.load.name): deck for job, deck in prepared}
    assert len(decks) == 12
    assert "cload=342.8f" in decks["model", "ac", "neuron_doubled"]
    assert "rload OUT vmid 100k" in decks["schematic", "step", "neuron_100k"]
    assert "ota_neuron_behavioural" in (tmp_path / "check" / CORNER / "model" / "ac_neuron" /
                                        model_check.WRAPPER).read_text()


def test_a_run_made_at_another_load_fails(tmp_path):
    run = standin_run(tmp_path / "run", load=2 * LOAD)
    setup = model_check.neuron_setup(LOAD, model.neuron_wrapper(model.ota_design.CELL))
    with pytest.raises(ModelError, match="'cload=171.4f' 0 times, not once"):
        model_check.prepare(run, CORNER, tmp_path / "ota_neuron.osdi", tmp_path / "check", LOADS.values(), setup)


# The model against the stand-in

def check(tmp_path, va, loads, placed):
    run = standin_run(tmp_path / "run")
    osdi = model_check.compile_model(va, tmp_path / "model.osdi")
    setup = model_check.neuron_setup(LOAD, placed)
    _, lines = model_check.check_corner(run, CORNER, osdi, tmp_path / "check", 2, loads, print, setup)
    for row in model_check.table(lines, reference=model.SCHEMATIC):
        print(row)
    return lines


@pytest.mark.parametrize("load", ["neuron", "neuron_doubled", "neuron_100k"])
def test_the_written_set_holds_the_standin(tmp_path, load):
    va = tmp_path / "ota_neuron.va"
    va.write_text(model.render_neuron(standin_set(), ["Stand-in model of the tests"]))
    lines = check(tmp_path, va, [LOADS[load]], model.neuron_wrapper(model.ota_design.CELL))
    assert len(lines) == 5
    assert all(line.held for line in lines)


# Judging, with the limits of the 3 pF check

@pytest.mark.parametrize("figure, schematic, model_value, held", [
    ("dc_gain_db", 64.1, 65.09, True), ("dc_gain_db", 64.1, 65.11, False),
    ("ugb_mhz", 33.8, 30.43, True), ("ugb_mhz", 33.8, 30.41, False),
    ("pm_deg", 74.3, 79.29, True), ("pm_deg", 74.3, 69.29, False),
    ("slew_rise_v_us", 38.0, 41.79, True), ("slew_rise_v_us", 38.0, 41.81, False),
    ("slew_fall_v_us", 30.0, 27.01, True), ("slew_fall_v_us", 30.0, 26.99, False),
])
def test_the_neurons_check_takes_each_limit_of_the_3_pf_check(figure, schematic, model_value, held):
    load = LOADS["neuron"]
    bench = next(name for name, figures in model_check.BENCHES.items() if figure in figures)
    found = {}
    for dut in (model.SCHEMATIC, "model"):
        for name, figures in model_check.BENCHES.items():
            found[dut, name, load.name] = {each: 1.0 for each in figures}
    found[model.SCHEMATIC, bench, load.name][figure] = schematic
    found["model", bench, load.name][figure] = model_value
    lines = model_check.compare(found, [load], model.SCHEMATIC)
    line = next(line for line in lines if line.figure == figure)
    assert line.held == held
    assert line.load == "171.4 fF"


def test_a_rerun_that_is_not_the_schematic_runs_fails(tmp_path):
    run = schematic_run(tmp_path / "run")
    setup = model_check.neuron_setup(LOAD, model.neuron_wrapper(model.ota_design.CELL))
    found = {(model.SCHEMATIC, "ac", "neuron"): {"dc_gain_db": 64.1, "ugb_mhz": 33.84, "pm_deg": 74.28},
             (model.SCHEMATIC, "step", "neuron"): {"slew_rise_v_us": 37.96, "slew_fall_v_us": 30.05}}
    model_check.check_rerun(found, run, CORNER, LOADS.values(), setup)
    found[model.SCHEMATIC, "step", "neuron"]["slew_fall_v_us"] = 30.5
    with pytest.raises(ModelError, match="slew_fall_v_us = 30.5, the schematic run gave 30.05"):
        model_check.check_rerun(found, run, CORNER, LOADS.values(), setup)


# The 3 pF OTA's set is not the neuron's

def test_the_3_pf_set_misses_the_neurons_ota_at_its_load(tmp_path):
    run = tmp_path / "run"
    model.schematic_decks(DESIGN, LOAD, run)
    three = model_check.compile_model(ROOT / "views" / "ota.va", tmp_path / "ota.osdi")
    own = model_check.compile_model(COMMITTED, tmp_path / "ota_neuron.osdi")
    loads = [LOADS["neuron"]]

    # Run the schematic once, and each set on the same decks
    setup = model_check.neuron_setup(LOAD, model.wrapper())
    found = model_check.simulate(model_check.prepare(run, CORNER, three, tmp_path / "three", loads, setup), 2)
    setup = model_check.neuron_setup(LOAD, model.neuron_wrapper(model.ota_design.CELL))
    prepared = model_check.prepare(run, CORNER, own, tmp_path / "own", loads, setup)
    theirs = model_check.simulate([item for item in prepared if item[0].dut == "model"], 2)
    theirs.update({key: value for key, value in found.items() if key[0] == model.SCHEMATIC})

    lines = {"3 pF OTA's set": model_check.compare(found, loads, model.SCHEMATIC),
             "neuron's set": model_check.compare(theirs, loads, model.SCHEMATIC)}
    for name, judged in lines.items():
        print(f"\n{name} against the neuron's OTA at {LOAD * 1e15:.1f} fF:")
        for row in model_check.table(judged, reference=model.SCHEMATIC):
            print(row)
    missed = {line.row for line in lines["3 pF OTA's set"] if not line.held}
    assert {"ugb", "slew_rise", "slew_fall"} <= missed
    assert all(line.held for line in lines["neuron's set"])


# The committed set

def test_the_committed_set_is_the_writers_from_its_recorded_run():
    load, *_ = model.read_inputs(RECORDED)
    _, found = model.neuron_set(RECORDED, DESIGN)
    provenance = model.neuron_provenance("build/model-neuron/schematic", "design/ota_neuron.toml", load)
    fresh = model.render_neuron(found, provenance)
    assert model.differences(COMMITTED.read_text(), fresh, "views/ota_neuron.va", 0.0) == []
    assert COMMITTED.read_text() == fresh


def test_the_committed_set_names_its_module_cell_and_run():
    text = COMMITTED.read_text()
    assert "Generated by `clue model --neuron` (clue/views/model.py, `make model-neuron`)" in text
    assert "the neuron's 171.4 fF on OUT" in text
    assert f"module {model.NEURON_MODULE}(VDD, VSS, INP, INN, OUT, IBIAS);" in text
    assert "//   .subckt ota_neuron VDD VSS INP INN OUT IBIAS" in text
    assert model.NEURON_MODULE != model.MODULE and model.NEURON_CARD != model.MODEL_CARD
    assert set(model.read_parameters(text, "views/ota_neuron.va")) == set(model.NAMES)
    assert model.read_parameters(text, "views/ota_neuron.va")["ibias_ref"] == pytest.approx(5e-6)


# The command line

@pytest.mark.parametrize("words, said", [
    (["model", "--neuron", "--samples", "offset.csv"], "--samples is for the 3 pF OTA, not with --neuron"),
    (["check-model", "--neuron", "--run", "build/signoff/ota"], "--run is for the 3 pF OTA, not with --neuron"),
    (["check-model", "--neuron", "--study", "ss_3v0_125c"], "--study is for the 3 pF OTA, not with --neuron"),
], ids=["samples", "run", "study"])
def test_an_option_of_the_3_pf_ota_is_refused_with_neuron(capsys, words, said):
    assert cli.main(words) == 2
    assert said in capsys.readouterr().err
