"""Tests of the Hdl21 netlist."""

import re
from pathlib import Path

import pytest

from clue import cli, design
from clue.netlist import compare

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ota.toml"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    assert HDL21_PYTHON.exists(), ".venv-hdl21 is missing; `make venv-hdl21` makes it"
    jinja, hdl21 = folder / "jinja.spice", folder / "hdl21.spice"
    assert cli.main(["netlist", "--design", str(DESIGN), "--out", str(jinja), "--writer", "jinja"]) == 0
    assert cli.main(["netlist", "--design", str(DESIGN), "--out", str(hdl21), "--writer", "hdl21"]) == 0
    return jinja, hdl21


def test_hdl21_and_jinja_netlists_agree_device_by_device(netlists):
    count, problems = compare.compare(*netlists)
    print(f"{count} MOS devices compared, {len(problems)} differences")
    assert count == sum(device.units for device in design.load(DESIGN).devices.values()) and problems == []


def test_hdl21_netlist_repeats_units_and_never_multiplies(netlists):
    text = netlists[1].read_text().lower()
    assert not re.search(r"\bm\s*=|\bmult\s*=", text)
    assert text.count("xm3_") == design.load(DESIGN)["M3"].units


def edited(netlist, tmp_path, old, new):
    text = netlist.read_text()
    assert old in text, old
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("XM1_1 FOLDA INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20", "XM1_1 FOLDA INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=19.8",
     "xm1_1: w 20.0 against 19.8"),
    ("XM7_1 OUT VPB2 FOLDB", "XM7_1 OUT VPB2 FOLDA", "xm7_1: nets"),
    ("XMB5_1 VPB2 VPB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5", "XMB5_1 VPB2 VPB2 VDD VDD sky130_fd_pr__nfet_g5v0d10v5",
     "xmb5_1: model"),
    ("XM4_1 FOLDA VPB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2", "XM4_1 FOLDA VPB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1",
     "xm4_1: nf 2.0 against 1.0"),
    ("XM3_8 ", "XM3_10 ", "xm3_8: only in"),
    ("XMB1_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10", "XMB1_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=10",
     "xmb1_1: m None against 2.0"),
    ("l=0.5 ", "l=0.5u ", ": l 0.5 against 5e-07"),
])
def test_a_difference_is_found(netlists, tmp_path, old, new, words):
    count, problems = compare.compare(netlists[0], edited(netlists[0], tmp_path, old, new))
    print(problems)
    assert any(words in problem for problem in problems)


def test_missing_or_empty_netlist_fails(netlists, tmp_path):
    with pytest.raises(compare.CompareError, match="no such netlist"):
        compare.compare(netlists[0], tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n.end\n")
    with pytest.raises(compare.CompareError, match="no MOS device"):
        compare.compare(tmp_path / "empty.spice", netlists[0])


def test_without_the_venv_the_jinja_template_stands_in_and_says_so(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    out = tmp_path / "ota.spice"
    assert cli.main(["netlist", "--design", str(DESIGN), "--out", str(out)]) == 0
    said = capsys.readouterr().out
    assert ".venv-hdl21 is absent" in said and "fallback" in said and "Jinja2 template" in said
    assert out.exists()
    assert cli.main(["netlist", "--design", str(DESIGN), "--out", str(out), "--writer", "hdl21"]) == 2


# Netlists of a design with a MIM at OUT

MIM_DESIGN = ROOT / "tests" / "cases" / "design" / "ota_mim.toml"


@pytest.fixture(scope="module")
def mim_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim_netlists")
    assert HDL21_PYTHON.exists(), ".venv-hdl21 is missing; `make venv-hdl21` makes it"
    jinja, hdl21 = folder / "jinja.spice", folder / "hdl21.spice"
    for writer, out in (("jinja", jinja), ("hdl21", hdl21)):
        assert cli.main(["netlist", "--design", str(MIM_DESIGN), "--out", str(out), "--writer", writer]) == 0
    return jinja, hdl21


def test_hdl21_and_jinja_netlists_agree_on_the_mim_units(mim_netlists):
    sizes = design.load(MIM_DESIGN)
    count, problems = compare.compare(*mim_netlists)
    print(f"{count} devices and capacitors compared, {len(problems)} differences")
    assert problems == []
    assert count == sum(device.units for device in sizes.devices.values()) + sizes.output.mim_units


def test_hdl21_netlist_writes_each_mim_unit_top_plate_first(mim_netlists):
    output = design.load(MIM_DESIGN).output
    _, _, capacitors = compare.parse(mim_netlists[1])
    assert sorted(capacitors) == [("ota", f"xcm_{k + 1}") for k in range(output.mim_units)]
    for fields in capacitors.values():
        assert fields == {"nets": ["out", "vss"], "model": design.MIM_MODEL, "w": output.mim_w, "l": output.mim_l}
    assert not re.search(r"\bm\s*=|\bmult\s*=|\bmf\s*=", mim_netlists[1].read_text().lower())


@pytest.mark.parametrize("old, new, words", [
    ("XCM_2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n", "", "xcm_2: only in"),
    ("XCM_2 ", "XCM_3 ", "xcm_2: only in"),
    ("XCM_1 OUT VSS", "XCM_1 VSS OUT", "xcm_1: nets ['out', 'vss'] against ['vss', 'out']"),
    ("XCM_1 OUT VSS", "XCM_1 FOLDB VSS", "xcm_1: nets ['out', 'vss'] against ['foldb', 'vss']"),
    ("XCM_2 OUT VSS", "XCM_2 OUT VDD", "xcm_2: nets ['out', 'vss'] against ['out', 'vdd']"),
    ("XCM_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20", "XCM_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=19.5",
     "xcm_1: l 20.0 against 19.5"),
    ("XCM_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20", "XCM_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20.0001",
     "xcm_1: w 20.0 against 20.0001"),
    ("XCM_2 OUT VSS sky130_fd_pr__cap_mim_m3_1", "XCM_2 OUT VSS sky130_fd_pr__cap_mim_m3_2", "xcm_2: model"),
    ("XCM_2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20", "XCM_2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2",
     "xcm_2: m None against 2.0"),
])
def test_a_missing_or_moved_capacitor_is_found_in_either_order(mim_netlists, tmp_path, old, new, words):
    changed = edited(mim_netlists[0], tmp_path, old, new)
    _, problems = compare.compare(mim_netlists[0], changed)
    print(problems)
    assert any(words in problem for problem in problems)
    _, problems = compare.compare(changed, mim_netlists[0])
    assert len(problems) == len(set(problems)) > 0


def test_capacitor_width_just_inside_the_tolerance_agrees(mim_netlists, tmp_path):
    changed = edited(mim_netlists[0], tmp_path, "XCM_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20",
                     "XCM_1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20.000000001")
    assert compare.compare(mim_netlists[0], changed)[1] == []


def test_a_netlist_without_its_mim_units_differs_by_each_unit(mim_netlists, tmp_path):
    text = mim_netlists[0].read_text()
    path = tmp_path / "no_mim.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XCM_")) + "\n")
    count, problems = compare.compare(mim_netlists[0], path)
    units = design.load(MIM_DESIGN).output.mim_units
    assert sorted(problems) == [f"ota.xcm_{k + 1}: only in {mim_netlists[0]}" for k in range(units)]


@pytest.mark.parametrize("line", [
    "XR1 OUT VSS sky130_fd_pr__res_generic_m1 w=1 l=1",
    "XD1 OUT VSS VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
    "C1 OUT VSS 1p",
])
def test_an_instance_that_cannot_be_compared_fails(mim_netlists, tmp_path, line):
    changed = edited(mim_netlists[0], tmp_path, "XCM_1 ", f"{line}\nXCM_1 ")
    with pytest.raises(compare.CompareError, match="neither a MOS device, a kit capacitor nor a subcircuit"):
        compare.compare(mim_netlists[0], changed)
