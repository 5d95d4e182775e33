"""Tests of the OTA datasheet."""

import json
import shutil
from pathlib import Path

import pytest

from clue import montecarlo
from clue.views import datasheet
from clue.views.datasheet import DatasheetError, Figure, PlotRun, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases/datasheet")
DESIGN = Path("design/ota.toml")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # The configuration names its limits file from the project's root, as signoff does
    monkeypatch.chdir(ROOT)


@pytest.fixture
def case(tmp_path):
    """A copy of the small sign-off run, its configuration and its light-load and sample files."""
    shutil.copytree(CASES / "run", tmp_path / "run")
    return {"run": tmp_path / "run", "design": DESIGN, "config": CASES / "config.toml",
            "samples": CASES / "offset_samples.csv", "light": CASES / "light_loads.csv"}


def gather(case):
    return datasheet.gather(case["run"], case["design"], case["config"], case["samples"], case["light"])


def edit_values(case, change):
    table = case["run"] / "spec" / "values.csv"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(change(lines)) + "\n")


def test_the_case_reads_clean(case):
    sheet = gather(case)
    print({name: (figure.where, figure.margin) for name, figure in sheet["worst"].items()})
    assert sheet["worst"]["ugb"].where == "ss_3v0_125c"
    assert sheet["worst"]["ugb"].margin == pytest.approx(3.0)
    assert sheet["slower"] == "slew_fall"
    assert sheet["holding"] == 1.5
    assert [corner.name for corner in sheet["config"].corners] == ["tt_3v3_27c", "ss_3v0_125c", "ff_3v0_125c"]


@pytest.mark.parametrize("change, words", [
    (lambda lines: [line for line in lines if not line.startswith("slew_fall,")], "no slew_fall at tt_3v3_27c"),
    (lambda lines: [line for line in lines if not line.startswith("ugb,ff_3v0_125c")], "no ugb at ff_3v0_125c"),
    (lambda lines: [line.replace("22.4,", "2.2.4,") for line in lines], "values.csv:12: cannot read the row"),
    (lambda lines: [line.replace("240.5,uA", "nan,uA", 1) for line in lines], "not a finite number"),
    (lambda lines: lines + ["ugb,ss_3v0_125c,23.1,MHz,layout"], "ugb at ss_3v0_125c again"),
    (lambda lines: lines + ["ugb,sf_3v3_27c,25.0,MHz,layout"], "ugb at sf_3v3_27c, which is not a corner"),
    (lambda lines: lines + ["cmrr,tt_3v3_27c,90.0,dB,layout"], "row cmrr is not in"),
    (lambda lines: [line.replace(", sigma of 30 samples", "") for line in lines], "no offset_sigma at tt_3v3_27c, sigma"),
    (lambda lines: [line.replace("23.0,MHz", "23000,kHz") for line in lines], "ugb is in 'kHz'"),
    (lambda lines: [line.replace("30.2,MHz,layout", "30.2,MHz,schematic") for line in lines], "'schematic' netlist"),
], ids=["row missing", "corner missing", "garbled number", "nan", "row twice", "unknown corner", "unknown row",
        "offset without its samples", "other unit", "schematic"])
def test_a_bad_values_table_fails(case, change, words):
    edit_values(case, change)
    with pytest.raises(DatasheetError, match=words.replace("(", r"\(")):
        gather(case)


LEAST = Row("ugb", "ac.ugb_mhz", "MHz", "unity-gain frequency", low=20.0)
MOST = Row("supply_current", "op.supply_ua", "uA", "total supply current", high=350.0)


@pytest.mark.parametrize("row, first, second, corner, margin", [
    (LEAST, 23.0, 30.0, "a", 3.0), (LEAST, 30.0, 23.0, "b", 3.0),
    (MOST, 241.0, 239.0, "a", 109.0), (MOST, 239.0, 241.0, "b", 109.0),
])
def test_the_worst_corner_in_either_order(row, first, second, corner, margin):
    least = datasheet.worst([Figure(row, "a", first), Figure(row, "b", second)])
    print(f"{row.name}: {first} at a, {second} at b: worst at {least.where}, margin {least.margin}")
    assert least.where == corner
    assert least.margin == pytest.approx(margin)


@pytest.mark.parametrize("row, value, margin, met", [
    (LEAST, 20.0, 0.0, True), (LEAST, 20.001, 0.001, True), (LEAST, 19.999, -0.001, False),
    (MOST, 350.0, 0.0, True), (MOST, 349.99, 0.01, True), (MOST, 350.01, -0.01, False),
], ids=["min at", "min inside", "min past", "max at", "max inside", "max past"])
def test_the_margin_just_either_side_of_the_limit(row, value, margin, met):
    figure = Figure(row, "tt_3v3_27c", value)
    print(f"{row.name} = {value}: margin {figure.margin:+g} ({figure.percent:+.3f} %), met {figure.met}")
    assert figure.margin == pytest.approx(margin, abs=1e-9)
    assert figure.met is met
    assert figure.percent == pytest.approx(100 * margin / (row.low or row.high), abs=1e-6)


def test_a_missed_row_at_the_limit_of_a_case(case):
    # swing_high misses at two corners; its worst is the lower
    least = gather(case)["worst"]["swing_high"]
    assert (least.where, least.met) == ("ss_3v0_125c", False)
    assert least.margin == pytest.approx(2.482 - 2.8)


@pytest.mark.parametrize("change, words", [
    (lambda report: report["figures"].pop("fom_s"), "no figure fom_s"),
    (lambda report: report["figures"].pop("fom_l"), "no figure fom_l"),
    (lambda report: report["figures"].pop("ota.area_um2"), "no figure ota.area_um2"),
    (lambda report: report["figures"].update(fom_s="286"), "figure fom_s is '286'"),
    (lambda report: report.update(verdict="PARTIAL", not_run=["goals"]), "verdict PARTIAL"),
    (lambda report: report.update(verdict="FAIL"), "verdict FAIL"),
], ids=["no fom_s", "no fom_l", "no area", "fom_s as text", "partial run", "failed run"])
def test_a_bad_report_fails(case, change, words):
    path = case["run"] / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=words):
        gather(case)


@pytest.mark.parametrize("old, new, words", [
    ("| 2.482 | V | ss_3v0_125c | 2.482 | 2.871 | missed (stretch) |",
     "| 2.482 | V | ss_3v0_125c | 2.482 | 2.871 | met (stretch) |", "swing_high is met there, missed by values.csv"),
    ("at least 20 | 23 | MHz", "at least 20 | 24 | MHz", "worst ugb is 24, values.csv gives 23"),
], ids=["status", "worst"])
def test_a_spec_table_unlike_the_values_fails(case, old, new, words):
    table = case["run"] / "spec" / "table.md"
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=words):
        gather(case)


def test_a_design_without_its_least_load_fails(case, tmp_path):
    design = tmp_path / "ota.toml"
    design.write_text("\n".join(line for line in DESIGN.read_text().splitlines()
                                if not line.startswith("least_load_pf")) + "\n")
    case["design"] = design
    with pytest.raises(DatasheetError, match="no least_load_pf"):
        gather(case)


@pytest.mark.parametrize("loads, least", [
    ({0.65: (80.8, 51.1), 1.0: (66.0, 60.0), 3.0: (30.2, 72.2)}, 1.0),
    ({0.65: (80.8, 59.99), 1.0: (66.0, 61.0), 3.0: (30.2, 72.2)}, 1.0),
    ({0.65: (80.8, 61.0), 1.0: (66.0, 59.0), 3.0: (30.2, 72.2)}, 3.0),
    ({3.0: (30.2, 72.2), 1.0: (66.0, 59.0), 0.65: (80.8, 61.0)}, 3.0),
], ids=["at the limit", "just past", "a dip", "a dip, other order"])
def test_the_least_load_that_holds_the_margin(loads, least):
    assert datasheet.least_holding(loads, 60.0) == least


@pytest.mark.parametrize("ugb, holds", [(30.2 * 1.0099, True), (30.2 * 1.0101, False), (30.2 * 0.9899, False)],
                         ids=["inside", "past above", "past below"])
def test_a_light_load_run_of_another_design_fails(case, tmp_path, ugb, holds):
    light = tmp_path / "light.csv"
    light.write_text((CASES / "light_loads.csv").read_text().replace("3,30.2,72.2", f"3,{ugb},72.2"))
    case["light"] = light
    if holds:
        gather(case)
    else:
        with pytest.raises(DatasheetError, match="the sign-off run gave 30.2 MHz at tt_3v3_27c"):
            gather(case)


def test_a_light_load_run_without_the_benches_load_fails(case, tmp_path):
    light = tmp_path / "light.csv"
    light.write_text((CASES / "light_loads.csv").read_text().replace("3,30.2,72.2\n", ""))
    case["light"] = light
    with pytest.raises(DatasheetError, match="no 3 pF load"):
        gather(case)


def test_no_load_that_holds_the_margin_fails():
    with pytest.raises(DatasheetError, match="no simulated load holds 60 deg"):
        datasheet.least_holding({1.0: (66.0, 58.0), 3.0: (30.2, 59.9)}, 60.0)


@pytest.mark.parametrize("text, words", [
    ("load_pf,ugb_mhz,pm_deg\n1,66.0,57.5\n", "no line saying how"),
    ("# made\nload,ugb,pm\n1,66.0,57.5\n", "the columns must be"),
    ("# made\nload_pf,ugb_mhz,pm_deg\n1,66.0,5x7.5\n", "light.csv:3: cannot read"),
    ("# made\nload_pf,ugb_mhz,pm_deg\n1,66.0\n", "light.csv:3: cannot read"),
    ("# made\nload_pf,ugb_mhz,pm_deg\n1,66.0,57.5\n1,66.0,57.5\n", "load 1 pF again"),
    ("# made\nload_pf,ugb_mhz,pm_deg\n", "no loads"),
], ids=["no source", "columns", "garbled", "short", "twice", "empty"])
def test_a_bad_light_load_file_fails(tmp_path, text, words):
    path = tmp_path / "light.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_light(path)


def test_the_light_load_file_from_a_sweep(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     'ugb,"tt_3v3_27c cload=0.65p",80.8,MHz,layout\n'
                     'phase_margin,"tt_3v3_27c cload=0.65p",51.1,deg,layout\n'
                     'ugb,"tt_3v3_27c cload=3p",30.2,MHz,layout\n'
                     'phase_margin,"tt_3v3_27c cload=3p",72.2,deg,layout\n'
                     'dc_gain,"tt_3v3_27c cload=3p",64.0,dB,layout\n')
    path = datasheet.write_light(table, tmp_path / "light.csv")
    print(path.read_text())
    source, loads = datasheet.read_light(path)
    assert "--at cload=0.65p,3p" in source
    assert loads == {0.65: (80.8, 51.1), 3.0: (30.2, 72.2)}


def test_a_sweep_without_a_phase_margin_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text('row,where,value,unit,netlist\nugb,"tt_3v3_27c cload=1p",66.0,MHz,layout\n')
    with pytest.raises(DatasheetError, match="no ugb and phase_margin at 1 pF"):
        datasheet.write_light(table, tmp_path / "light.csv")


def fake_waves(sheet):
    """Each plot's run read from the hand-written waves in place of ngspice."""
    folder = CASES / "waves"
    found = {}
    for name, bench, corner, file in [("bode_tt", "ac", "tt_3v3_27c", "bode_tt.txt"),
                                      ("bode_worst", "ac", "ss_3v0_125c", "bode_ss.txt"),
                                      ("step_tt", "step", "tt_3v3_27c", "step.txt"),
                                      ("step_worst", "step", "ss_3v0_125c", "step.txt")]:
        plot = PlotRun(bench, corner, CASES / "run" / "spec" / bench / corner, folder)
        found[name] = (plot, datasheet.read_waves(folder / file, datasheet.WRITES[bench][1]))
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The page and plots of the case, drawn once from the hand-written waves."""
    folder = tmp_path_factory.mktemp("page")
    shutil.copytree(CASES / "run", folder / "run")
    case = {"run": folder / "run", "design": DESIGN, "config": CASES / "config.toml",
            "samples": CASES / "offset_samples.csv", "light": CASES / "light_loads.csv"}
    sheet = gather(case)
    out = folder / "doc" / "datasheet.md"
    datasheet.draw(sheet, fake_waves(sheet), folder / "doc" / "datasheet", out)
    sheet["command"] = "clue datasheet"
    out.write_text(datasheet.render(sheet))
    return out


@pytest.fixture
def page(written, tmp_path):
    """A copy of the page and its plots to damage."""
    shutil.copytree(written.parent, tmp_path / "doc")
    return tmp_path / "doc" / written.name


def test_the_page_has_every_section(page):
    headings, images = datasheet.check_page(page)
    print(headings, images)
    assert headings == list(datasheet.SECTIONS)
    assert images[0] == "datasheet/bode_tt.png"
    text = page.read_text()
    for words in ("| ugb | unity-gain frequency", "| 23.00 | ss_3v0_125c | +3.00 MHz, +15.0 % | met |",
                  "**2.482 (-0.318, -11.4 %)**", "| fom_s | 286.3 MHz pF/mA", "15,918 um^2",
                  "1.33 pF or more", "is 1.5 pF", "| 40 samples |", "ended SIGNOFF PASS"):
        assert words in text


@pytest.mark.parametrize("section", datasheet.SECTIONS)
def test_a_page_without_a_section_fails(page, section):
    page.write_text(page.read_text().replace(f"## {section}\n", ""))
    with pytest.raises(DatasheetError, match=f"no section '{section}'"):
        datasheet.check_page(page)


@pytest.mark.parametrize("damage, words", [
    (lambda path: path.unlink(), "cannot read the figure datasheet/step_worst.png"),
    (lambda path: path.write_text("not a picture"), "cannot read the figure datasheet/step_worst.png"),
], ids=["missing", "not a PNG"])
def test_a_page_with_a_bad_figure_fails(page, damage, words):
    damage(page.parent / "datasheet" / "step_worst.png")
    with pytest.raises(DatasheetError, match=words):
        datasheet.check_page(page)


def test_a_page_without_a_figure_link_fails(page):
    text = page.read_text()
    page.write_text(text.replace("![Step at tt_3v3_27c](datasheet/step_tt.png)", ""))
    with pytest.raises(DatasheetError, match="4 figures, not 5"):
        datasheet.check_page(page)


def test_the_plots_are_small(page):
    import matplotlib.image

    for path in sorted((page.parent / "datasheet").glob("*.png")):
        pixels = matplotlib.image.imread(path)
        print(path.name, pixels.shape)
        assert pixels.shape[:2] == (400, 600)


@pytest.mark.parametrize("text, words", [
    (" frequency loop_db\n", "the columns must be"),
    (" frequency loop_db loop_deg\n 1e1 60 0\n 1e2 6x0 0\n", "bode.txt:3: cannot read"),
    (" frequency loop_db loop_deg\n 1e1 60 0\n 1e2 nan 0\n", "bode.txt:3: not a finite number"),
    (" frequency loop_db loop_deg\n 1e1 60 0\n 1e2 60\n", "bode.txt:3: cannot read"),
    (" frequency loop_db loop_deg\n 1e1 60 0\n 1e2 59 0\n", "2 points, too few"),
], ids=["columns", "garbled", "nan", "short line", "too few"])
def test_a_bad_waves_file_fails(tmp_path, text, words):
    path = tmp_path / "bode.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_waves(path, datasheet.WRITES["ac"][1])


def test_a_loop_gain_that_never_crosses_0_dB_fails(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text(" frequency loop_db loop_deg\n" + "".join(f" {10 ** n} {60 - n} {-n}\n" for n in range(1, 13)))
    waves = datasheet.read_waves(path, datasheet.WRITES["ac"][1])
    with pytest.raises(DatasheetError, match="never falls through 0 dB"):
        datasheet.bode_figures(waves, path)


def test_the_bode_figures_of_the_two_pole_waves():
    # The second pole is placed for 72.2 deg at a UGB of 30.2 MHz, and the first, 0.06 deg short of 90, adds it
    path = CASES / "waves" / "bode_tt.txt"
    waves = datasheet.read_waves(path, datasheet.WRITES["ac"][1])
    ugb, margin = datasheet.bode_figures(waves, path)
    print(f"UGB {ugb:.3f} MHz, phase margin {margin:.2f} deg")
    assert ugb == pytest.approx(30.2, rel=2e-3)
    assert margin == pytest.approx(72.26, abs=0.05)


@pytest.mark.parametrize("figures, holds", [((30.2, 72.2), True), ((30.2 * 1.012, 72.2), False),
                                            ((30.2, 73.3), False), ((30.2, 71.3), True)],
                         ids=["same", "UGB past", "phase past", "phase inside"])
def test_waves_unlike_the_sign_off_run_fail(figures, holds):
    path = CASES / "waves" / "bode_tt.txt"
    waves = datasheet.read_waves(path, datasheet.WRITES["ac"][1])
    if holds:
        datasheet.check_bode(waves, figures, path)
    else:
        with pytest.raises(DatasheetError, match="the sign-off run gave"):
            datasheet.check_bode(waves, figures, path)


def test_a_deck_run_writes_its_waves(tmp_path):
    plot, deck = datasheet.prepare(CASES / "run", "ac", "tt_3v3_27c", tmp_path)
    assert (plot.folder / "cells.spice").is_file()
    assert deck.splitlines()[-3:] == ["wrdata bode.txt loop_db loop_deg", ".endc", ".end"]
    printed = datasheet.simulate([(plot, deck)], jobs=1)[0]
    waves = datasheet.read_waves(plot.folder / "bode.txt", datasheet.WRITES["ac"][1])
    ugb, margin = datasheet.bode_figures(waves, plot.deck)
    print(f"printed {printed}, from the waves {ugb:.3f} MHz and {margin:.2f} deg")
    assert ugb == pytest.approx(printed["ugb_mhz"], rel=2e-3)
    assert margin == pytest.approx(printed["pm_deg"], abs=0.1)
    datasheet.check_bode(waves, (printed["ugb_mhz"], printed["pm_deg"]), plot.deck)


def test_a_deck_without_its_control_end_fails(tmp_path):
    source = tmp_path / "run" / "spec" / "ac" / "tt_3v3_27c"
    shutil.copytree(CASES / "run" / "spec" / "ac" / "tt_3v3_27c", source)
    deck = source / "run.sp"
    deck.write_text(deck.read_text().replace(".endc\n", ""))
    with pytest.raises(DatasheetError, match="no .endc"):
        datasheet.prepare(tmp_path / "run", "ac", "tt_3v3_27c", tmp_path / "runs")


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no deck of the sign-off run"):
        datasheet.prepare(CASES / "run", "step", "tt_3v3_27c", tmp_path)


@pytest.mark.parametrize("printed, holds", [(30.2 * 1.0099, True), (30.2 * 1.0101, False),
                                            (30.2 * 0.9901, True), (30.2 * 0.9899, False)])
def test_a_rerun_just_either_side_of_its_tolerance(case, printed, holds):
    sheet = gather(case)
    plot = PlotRun("ac", "tt_3v3_27c", Path("source"), Path("runs/ac_tt_3v3_27c"))
    found = {"ugb_mhz": printed, "pm_deg": 72.2}
    if holds:
        datasheet.check_rerun(plot, found, sheet["figures"])
    else:
        with pytest.raises(DatasheetError, match="ugb_mhz = .*, the sign-off run gave 30.2"):
            datasheet.check_rerun(plot, found, sheet["figures"])


def test_a_rerun_without_a_figure_fails(case):
    sheet = gather(case)
    plot = PlotRun("step", "tt_3v3_27c", Path("source"), Path("runs/step_tt_3v3_27c"))
    with pytest.raises(DatasheetError, match="no slew_fall_v_us printed"):
        datasheet.check_rerun(plot, {"slew_rise_v_us": 26.5}, sheet["figures"])


def test_the_sample_file_feeds_the_offset_section(case):
    sheet = gather(case)
    source, values = sheet["samples"]
    assert len(values) == 40
    assert sheet["offset"] == montecarlo.summary(values)


def test_the_command_reaches_the_datasheet():
    from clue import cli

    args = cli.build_parser().parse_args(["datasheet", "--run", "build/other", "--jobs", "2"])
    assert args.run is cli.datasheet
    assert (args.folder, args.jobs, args.out) == ("build/other", 2, "doc/datasheet.md")


def test_a_plot_pair_at_one_corner_names_its_run_once():
    plot = PlotRun("ac", "tt_3v3_27c", Path("build/signoff/ota/spec/ac/tt_3v3_27c"),
                   Path("build/datasheet/runs/ac_tt_3v3_27c"))
    text = datasheet.run_list({"bode_tt": plot, "bode_worst": plot}, "bode")
    assert text == ("Run: build/datasheet/runs/ac_tt_3v3_27c/run.sp, a copy of "
                    "build/signoff/ota/spec/ac/tt_3v3_27c/run.sp that also writes its waveforms.")
