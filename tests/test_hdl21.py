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
    ("XMB1_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.45", "XMB1_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=4.45",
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
