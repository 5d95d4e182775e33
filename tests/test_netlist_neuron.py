"""Tests of the neuron netlist and its design file."""

import re
from pathlib import Path

import pytest

from clue import cli, design, neuron_design, spice
from clue.design import DesignError
from clue.netlist import compare, jinja_neuron, jinja_ota, reader

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "neuron" / "neuron.toml"
OTA_CASE = ROOT / "tests" / "cases" / "neuron" / "ota_neuron.toml"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"

PORTS = {
    "ota_neuron": "VDD VSS INP INN OUT IBIAS",
    "inv": "VDD VSS A Y",
    "nor2": "VDD VSS A B Y",
    "integrator": "VDD VSS VRST VTH INN MEM OUT SW SWB IBIAS ILEAK",
    "comparator": "VDD VSS VTH IN IB CMP HOLD",
    "timer": "VDD VSS RSTB CLR IT DONE",
    "neuron": "VDD VSS MEM VRST VTH IBIAS IBCMP ITIMER ILEAK SPIKE",
}

# Nets and model or cell of every instance of the neuron's own cells, a device's body last
TOPOLOGY = {
    "inv": {
        "XMP": "Y A VDD VDD pfet", "XMN": "Y A VSS VSS nfet",
    },
    "nor2": {
        "XMPA": "MID A VDD VDD pfet", "XMPB": "Y B MID VDD pfet", "XMNA": "Y A VSS VSS nfet", "XMNB": "Y B VSS VSS nfet",
    },
    "integrator": {
        "XOTA": "VDD VSS VRST INN OUT IBIAS ota_neuron", "XCM": "MEM OUT mim",
        "XMSN": "OUT SW MEM VSS nfet", "XMSP": "OUT SWB MEM VDD pfet",
        "XMLK": "MEM ILEAK OUT VSS nfet", "XMLR": "ILEAK ILEAK VTH VSS nfet",
    },
    "comparator": {
        "XMC1": "IB IB VSS VSS nfet", "XMC2": "PC IB VSS VSS nfet", "XMC3": "PC PC VDD VDD pfet",
        "XMC4": "TAIL PC VDD VDD pfet", "XMC5": "D1 VTH TAIL VDD pfet", "XMC6": "D2 IN TAIL VDD pfet",
        "XMC7": "D1 D1 VSS VSS nfet", "XMC8": "D2 D1 VSS VSS nfet", "XMC9": "CMPB D2 VSS VSS nfet",
        "XMC10": "CMPB PC VDD VDD pfet", "XMC11": "CMPB HOLD VSS VSS nfet", "XINV": "VDD VSS CMPB CMP inv",
    },
    "timer": {
        "XMT1": "IT IT VSS VSS nfet", "XMT2": "PT IT VSS VSS nfet", "XMT3": "PT PT VDD VDD pfet",
        "XMT4": "SRC PT VDD VDD pfet", "XMT5": "CT RSTB SRC VDD pfet", "XMT6": "CT CLR SINK VSS nfet",
        "XMT7": "SINK IT VSS VSS nfet",
        "XCT": "CT VSS mim", "XI1": "VDD VSS CT CTB inv", "XI2": "VDD VSS CTB DONE inv",
    },
    "neuron": {
        "XINT": "VDD VSS VRST VTH MEM MEM OUT SW SWB IBIAS ILEAK integrator",
        "XCMP": "VDD VSS VTH OUT IBCMP CMP HOLD comparator",
        "XHOLD": "VDD VSS RSTB DONE HOLD nor2",
        "XSET": "VDD VSS CMP Q QB nor2",
        "XCLR": "VDD VSS RES QB Q nor2",
        "XRSTB": "VDD VSS Q RSTB inv",
        "XSWB": "VDD VSS Q SWB inv",
        "XSW": "VDD VSS SWB SW inv",
        "XD1": "VDD VSS RSTB RSTD inv",
        "XD2": "VDD VSS RSTD CLR inv",
        "XT": "VDD VSS RSTB CLR ITIMER DONE timer",
        "XDB": "VDD VSS DONE DONEB inv",
        "XR": "VDD VSS DONEB CMP RES nor2",
        "XO": "VDD VSS RSTB SPIKE inv",
    },
}
SIZES = {"XMP": "INV_P", "XMN": "INV_N", "XMPA": "NOR_P", "XMPB": "NOR_P", "XMNA": "NOR_N", "XMNB": "NOR_N"}
MODELS = {**design.MODELS, "mim": design.MIM_MODEL}
CELLS = ("ota_neuron", "inv", "nor2", "integrator", "comparator", "timer", "neuron")


def write_both(folder, neuron):
    assert HDL21_PYTHON.exists(), ".venv-hdl21 is missing; `make venv-hdl21` makes it"
    written = []
    for writer in ("jinja", "hdl21"):
        out = folder / f"{writer}.spice"
        assert cli.main(["netlist", "--neuron", str(neuron), "--out", str(out), "--writer", writer]) == 0
        written.append(out)
    return written


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return write_both(tmp_path_factory.mktemp("neuron"), CASE)


def cells(path):
    return reader.read(path.read_text())


def base(name):
    """The instance name without the unit number that the writers add to a device or a capacitor."""
    return re.sub(r"_\d+$", "", name)


def expected_count(neuron):
    ota = neuron.ota
    count = sum(device.units for device in ota.devices.values()) + ota.output.mim_units
    for cell in TOPOLOGY.values():
        for name, nets in cell.items():
            if nets.endswith("fet"):
                count += neuron[SIZES.get(name, name[1:])].units
    return count + neuron.membrane.units + neuron.timer_cap.units


# Both writers

def test_hdl21_and_jinja_neuron_netlists_agree(netlists):
    count, problems = compare.compare(*netlists)
    print(f"{count} devices and capacitors compared, {len(problems)} differences")
    assert problems == []
    assert count == expected_count(neuron_design.load(CASE))


def test_subcircuits_come_in_order_with_their_ports_in_order(netlists):
    for path in netlists:
        order = re.findall(r"^\.subckt (\S+)", path.read_text(), re.M | re.I)
        print(f"{path.name}: {' '.join(order)}")
        assert order == list(CELLS)
        found = cells(path)
        assert sorted(found) == sorted(["", *CELLS])
        for cell, ports in PORTS.items():
            assert found[cell].ports == ports.split(), f"{path.name}: {cell}"
        assert found[""].instances == []


def test_every_instance_joins_the_nets_of_the_circuit(netlists):
    sizes = neuron_design.load(CASE)
    for path in netlists:
        found = cells(path)
        for cell, expected in TOPOLOGY.items():
            seen = set()
            for item in found[cell].instances:
                name = base(item.name)
                assert name in expected, f"{path.name}: {cell}.{item.name} is not in the circuit"
                *nets, kind = expected[name].split()
                assert list(item.nodes) == nets, f"{path.name}: {cell}.{item.name}"
                assert item.model == MODELS.get(kind, kind), f"{path.name}: {cell}.{item.name}"
                if kind.endswith("fet"):
                    device = sizes[SIZES.get(name, name[1:])]
                    assert (float(item.params["w"]), float(item.params["l"]), int(item.params["nf"])) == \
                        pytest.approx((device.w * device.fingers, device.l, device.fingers)), item.name
                seen.add(name)
            assert seen == set(expected), f"{path.name}: {cell} lacks {sorted(set(expected) - seen)}"
        print(f"{path.name}: every instance on its nets")


def test_a_device_of_two_units_is_two_instances_and_nothing_multiplies(netlists):
    assert neuron_design.load(CASE)["MC4"].units == 2
    for path in netlists:
        text = path.read_text()
        comparator = cells(path)["comparator"].instances
        names = [item.name for item in comparator if base(item.name) == "XMC4"]
        print(f"{path.name}: {names}")
        assert names == ["XMC4_1", "XMC4_2"]
        assert not re.search(r"\b(m|mult|mf)\s*=", text, re.I)


def test_mim_top_plate_comes_first(netlists):
    for path in netlists:
        found = cells(path)
        membrane = [item for item in found["integrator"].instances if item.model == design.MIM_MODEL]
        timing = [item for item in found["timer"].instances if item.model == design.MIM_MODEL]
        assert [(item.name, item.nodes) for item in membrane] == [("XCM_1", ("MEM", "OUT"))]
        assert [(item.name, item.nodes) for item in timing] == [("XCT_1", ("CT", "VSS"))]
        assert membrane[0].params == {"w": "22.35", "l": "22.35"} and timing[0].params == {"w": "7", "l": "7"}


def test_title_and_generated_lines(netlists):
    for path in netlists:
        title, generated = path.read_text().splitlines()[:2]
        print(generated)
        assert title == "* Leaky integrate-and-fire neuron"
        assert generated.startswith("* Generated by `clue netlist`")
        assert generated.endswith(f"from {CASE.as_posix()} and tests/cases/neuron/ota_neuron.toml; "
                                  f"edit those files, not this one.")


def test_repeated_units_and_sides_in_both_writers(tmp_path):
    text = CASE.read_text()
    for table, old, new in (
        ("device.MSN", "units = 1", "units = 3"),
        ("device.NOR_P", "units = 1", "units = 2"),
        ("device.MC9", "fingers = 1", "fingers = 2"),
        ("membrane", "units = 1", "units = 2"),
        ("timer_cap", "w = 7", "w = 9.5"),
    ):
        start = text.index(f"[{table}]\n")
        at = text.index(old, start)
        text = text[:at] + new + text[at + len(old):]
    (tmp_path / "case").mkdir()
    path = tmp_path / "case" / "neuron.toml"
    path.write_text(text)
    netlists = write_both(tmp_path, path)
    count, problems = compare.compare(*netlists)
    print(f"{count} devices and capacitors compared, {len(problems)} differences")
    assert problems == [] and count == expected_count(neuron_design.load(path))
    for netlist in netlists:
        found = cells(netlist)
        names = [item.name for cell in ("integrator", "nor2", "timer") for item in found[cell].instances]
        assert {"XMSN_1", "XMSN_2", "XMSN_3", "XMPA_1", "XMPA_2", "XMPB_1", "XMPB_2", "XCM_1", "XCM_2"} <= set(names)
        assert "XMSN_4" not in names and "XCM_3" not in names
        second = [item for item in found["comparator"].instances if item.name == "XMC9_1"][0]
        assert second.params["nf"] == "2" and second.params["w"] == "4"
        assert [item.params["w"] for item in found["timer"].instances if item.name == "XCT_1"] == ["9.5"]


# The OTA inside the neuron

def test_the_neuron_holds_the_ota_writer_own_subcircuit_under_its_cell_name(netlists, tmp_path):
    ota = design.load(OTA_CASE)
    jinja = jinja_ota.render(ota, "ota_neuron")
    body = jinja[jinja.index(".subckt "):]
    assert body.startswith(".subckt ota_neuron VDD VSS INP INN OUT IBIAS\n") and body.endswith(".ends ota_neuron\n")
    assert body in netlists[0].read_text()
    assert "\nXOTA VDD VSS VRST INN OUT IBIAS ota_neuron\n" in netlists[0].read_text()

    # Write the same OTA alone with Hdl21 and find its subcircuit in the neuron's
    alone = tmp_path / "ota.spice"
    assert cli.main(["netlist", "--design", str(OTA_CASE), "--out", str(alone), "--writer", "hdl21"]) == 0
    block = re.search(r"^\.SUBCKT ota\n.*?^\.ENDS\n", alone.read_text(), re.M | re.S)[0]
    assert block.replace(".SUBCKT ota\n", ".SUBCKT ota_neuron\n") in netlists[1].read_text()
    print(f"the OTA's subcircuit: {body.count(chr(10))} lines from the template, {block.count(chr(10))} from Hdl21")


def test_the_ota_netlist_of_the_ota_design_keeps_its_cell():
    ota = design.load(ROOT / "design" / "ota.toml")
    text = jinja_ota.render(ota)
    assert re.search(r"^\.subckt ota VDD VSS INP INN OUT IBIAS$", text, re.M) and text.endswith(".ends ota\n")
    assert "ota_neuron" not in text
    renamed = jinja_ota.render(ota, "ota_neuron")
    assert renamed.replace(".subckt ota_neuron ", ".subckt ota ").replace(".ends ota_neuron\n", ".ends ota\n") == text


# The comparison across the hierarchy

def edited(netlist, tmp_path, old, new):
    text = netlist.read_text()
    assert old in text, old
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    return path


HIERARCHY_CHANGES = [
    ("XINT VDD VSS VRST VTH MEM MEM OUT", "XINT VDD VSS VRST VTH MEM OUT OUT", "neuron.xint: nets"),
    ("XSW VDD VSS SWB SW inv", "XSW VDD VSS SW SWB inv", "neuron.xsw: nets"),
    ("XO VDD VSS RSTB SPIKE inv\n", "", "neuron.xo: only in"),
    ("XI2 VDD VSS CTB DONE inv", "XI2 VDD VSS CTB DONE nor2", "timer.xi2: model"),
    ("XCM_1 MEM OUT", "XCM_1 OUT MEM", "integrator.xcm_1: nets ['mem', 'out'] against ['out', 'mem']"),
    ("XCT_1 CT VSS", "XCT_1 VSS CT", "timer.xct_1: nets ['ct', 'vss'] against ['vss', 'ct']"),
    ("XMC4_2 TAIL PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n", "",
     "comparator.xmc4_2: only in"),
    (".subckt nor2 VDD VSS A B Y", ".subckt nor2 VDD VSS B A Y", "subckt nor2: ports"),
]


@pytest.mark.parametrize("old, new, words", HIERARCHY_CHANGES,
                         ids=[words.split(":")[0] for _, _, words in HIERARCHY_CHANGES])
def test_a_changed_instance_of_the_hierarchy_is_found_in_either_order(netlists, tmp_path, old, new, words):
    changed = edited(netlists[0], tmp_path, old, new)
    _, problems = compare.compare(netlists[0], changed)
    print(problems)
    assert any(words in problem for problem in problems)
    _, problems = compare.compare(changed, netlists[0])
    assert problems


def test_four_port_subcircuit_instances_are_not_taken_for_devices(netlists):
    expected = {(cell, name.lower()) for cell, instances in TOPOLOGY.items() for name, nets in instances.items()
                if nets.split()[-1] in CELLS}
    for path in netlists:
        _, devices, _, calls = compare.parse_all(path)
        assert set(calls) == expected
        assert {fields["model"] for fields in devices.values()} == set(design.MODELS.values())


# The design file

def rewritten(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text, old
    path = tmp_path / "neuron.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def table_changed(tmp_path, table, key, value):
    """The case with one key of one table set to a new value, or dropped when the value is None."""
    text = CASE.read_text()
    start = text.index(f"[{table}]\n")
    line = re.compile(rf"^{key} = .*\n", re.M).search(text, start)
    assert line, f"no {key} in {table}"
    new = "" if value is None else f"{key} = {value}\n"
    path = tmp_path / "neuron.toml"
    path.write_text(text[:line.start()] + new + text[line.end():])
    return path


def fails(path, words):
    with pytest.raises(DesignError) as error:
        neuron_design.load(path)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{path}: ") and words in message and "\n" not in message


@pytest.mark.parametrize("table, key, words", [
    ("ota", "cell", "ota.cell is missing"),
    ("ports", "icmp_ua", "ports.icmp_ua is missing"),
    ("membrane", "l", "membrane.l is missing"),
    ("device.MC4", "fingers", "device.MC4.fingers is missing"),
    ("device.INV_P", "type", "device.INV_P.type is missing"),
])
def test_a_missing_key_is_named(tmp_path, table, key, words):
    fails(table_changed(tmp_path, table, key, None), words)


TABLE_CHANGES = [
    ("[timer_cap]\nunits = 1\nw = 7\nl = 7\n", "", "no [timer_cap] table"),
    ("[device.MT6]\n", "[device.MX6]\n", "device.MT6 is missing"),
    ("[device.NOR_P]\n", "[device.MT8]\ntype = \"nfet\"\nw = 1\nl = 1\nfingers = 1\nunits = 1\n\n[device.NOR_P]\n",
     "unknown device device.MT8"),
    ("[device.MSN]\ntype = \"nfet\"\n", "[device.MSN]\ntype = \"nfet\"\nm = 2\n", "unknown key device.MSN.m"),
    ("[ports]\n", "[ports]\nvdd = 3.3\n", "unknown key ports.vdd"),
    ("[membrane]\n", "[layout]\nrows = 1\n\n[membrane]\n", "unknown table [layout]"),
    ("[ota]\ndesign = \"tests/cases/neuron/ota_neuron.toml\"\ncell = \"ota_neuron\"\n", "",
     "no [ota] table"),
    ("# Leaky integrate-and-fire neuron, sizes for the netlist tests\n\n[ota]\n"
     "design = \"tests/cases/neuron/ota_neuron.toml\"\ncell = \"ota_neuron\"\n",
     "ota = \"tests/cases/neuron/ota_neuron.toml\"\n", "ota must be a table, not 'tests/cases/neuron/ota_neuron.toml'"),
    ("[device.MSN]\ntype = \"nfet\"\nw = 2\nl = 0.5\nfingers = 1\nunits = 1\n", "[device]\nMSN = 2\n",
     "device.MSN must be a table, not 2"),
]


@pytest.mark.parametrize("old, new, words", TABLE_CHANGES, ids=[words for _, _, words in TABLE_CHANGES])
def test_a_missing_or_unknown_table_is_named(tmp_path, old, new, words):
    fails(rewritten(tmp_path, old, new), words)


@pytest.mark.parametrize("table, key, value, words", [
    ("device.MSN", "type", '"pfet"', "device.MSN.type must be 'nfet', not 'pfet'"),
    ("device.MSP", "type", '"nfet"', "device.MSP.type must be 'pfet', not 'nfet'"),
    ("device.MLK", "type", "1", "device.MLK.type must be 'nfet', not 1"),
    ("device.MSN", "w", '"2"', "device.MSN.w must be a positive number, not '2'"),
    ("device.MSN", "w", "nan", "device.MSN.w must be a positive number, not nan"),
    ("device.MSN", "w", "inf", "device.MSN.w must be a positive number, not inf"),
    ("device.MSN", "w", "0.3", "device.MSN.w is 0.3 um, under the kit's least 0.42 um"),
    ("device.MSN", "w", "0.4199", "device.MSN.w is 0.4199 um, under the kit's least 0.42 um"),
    ("device.MSN", "w", "-2", "device.MSN.w must be a positive number, not -2"),
    ("device.MC7", "l", "0.4999", "device.MC7.l is 0.4999 um, under the kit's least 0.5 um"),
    ("device.MC7", "l", "true", "device.MC7.l must be a positive number, not True"),
    ("device.MT3", "units", "0", "device.MT3.units must be a whole number of 1 or more, not 0"),
    ("device.MT3", "units", "1.5", "device.MT3.units must be a whole number of 1 or more, not 1.5"),
    ("device.MT3", "units", "1.0", "device.MT3.units must be a whole number of 1 or more, not 1.0"),
    ("device.MT3", "fingers", "0", "device.MT3.fingers must be a whole number of 1 or more, not 0"),
    ("device.MT3", "fingers", '"2"', "device.MT3.fingers must be a whole number of 1 or more, not '2'"),
    ("membrane", "w", "1.99", "membrane.w is 1.99 um, outside the kit's 2 to 30 um"),
    ("membrane", "l", "30.01", "membrane.l is 30.01 um, outside the kit's 2 to 30 um"),
    ("timer_cap", "w", "nan", "timer_cap.w must be a positive number, not nan"),
    ("timer_cap", "units", "0", "timer_cap.units must be a whole number of 1 or more, not 0"),
    ("ports", "v_reset", '"2.0"', "ports.v_reset must be a positive number, not '2.0'"),
    ("ports", "ileak_na", "0", "ports.ileak_na must be a positive number, not 0"),
    ("ports", "ileak_na", "-0.06", "ports.ileak_na must be a positive number, not -0.06"),
    ("ports", "itimer_ua", "nan", "ports.itimer_ua must be a positive number, not nan"),
    ("ports", "v_threshold", "2.0", "ports.v_threshold is 2 V, not under ports.v_reset of 2 V"),
    ("ports", "ibias_ua", "5.01", "ports.ibias_ua is 5.01 uA, but the OTA of tests/cases/neuron/ota_neuron.toml is "
     "sized for 5 uA"),
    ("ports", "ibias_ua", "4.99", "ports.ibias_ua is 4.99 uA, but the OTA of tests/cases/neuron/ota_neuron.toml is "
     "sized for 5 uA"),
    ("ota", "cell", '"inv"', "ota.cell must be a subcircuit name other than"),
    ("ota", "cell", '"ota neuron"', "ota.cell must be a subcircuit name other than"),
    ("ota", "cell", "3", "ota.cell must be a name in quotes, not 3"),
    ("ota", "design", '""', "ota.design must be a name in quotes, not ''"),
])
def test_a_wrong_or_garbled_value_is_named(tmp_path, table, key, value, words):
    fails(table_changed(tmp_path, table, key, value), words)


@pytest.mark.parametrize("table, key, value", [
    ("device.MSN", "w", "0.42"),
    ("device.MC7", "l", "0.5"),
    ("device.MT3", "units", "1"),
    ("membrane", "w", "2"),
    ("membrane", "l", "30"),
    ("timer_cap", "w", "30"),
    ("ports", "v_threshold", "1.999"),
    ("ports", "ibias_ua", "5.0"),
    ("ota", "cell", '"ota_n2"'),
])
def test_a_value_at_its_limit_is_read(tmp_path, table, key, value):
    path = table_changed(tmp_path, table, key, value)
    neuron = neuron_design.load(path)
    print(f"{table}.{key} = {value} read")
    assert neuron.cell in ("ota_neuron", "ota_n2")


def test_a_missing_ota_design_file_fails_in_both_writers(tmp_path, capsys):
    path = table_changed(tmp_path, "ota", "design", '"tests/cases/neuron/none.toml"')
    fails(path, "ota.design names tests/cases/neuron/none.toml, which is not there")
    for writer in ("jinja", "hdl21"):
        out = tmp_path / f"{writer}.spice"
        assert cli.main(["netlist", "--neuron", str(path), "--out", str(out), "--writer", writer]) == 2
        said = capsys.readouterr().err
        print(said)
        assert f"{path}: ota.design names tests/cases/neuron/none.toml" in said
        assert not out.exists()


def test_a_garbled_ota_design_fails_with_its_own_key(tmp_path):
    ota = tmp_path / "ota_neuron.toml"
    ota.write_text(OTA_CASE.read_text().replace("[device.M3]\ntype = \"nfet\"\nw = 10\n",
                                                "[device.M3]\ntype = \"nfet\"\nw = \"10\"\n", 1))
    path = table_changed(tmp_path, "ota", "design", f'"{ota.as_posix()}"')
    with pytest.raises(DesignError, match=re.escape(f"{ota}: device.M3.w must be a positive number")):
        neuron_design.load(path)


def test_a_missing_or_unreadable_neuron_file_fails(tmp_path, capsys):
    fails_on = tmp_path / "none.toml"
    with pytest.raises(DesignError, match=re.escape(f"{fails_on}: no such design file")):
        neuron_design.load(fails_on)
    broken = rewritten(tmp_path, "[membrane]\nunits = 1\n", "[membrane]\nunits = \n")
    with pytest.raises(DesignError, match=re.escape(f"{broken}: ")):
        neuron_design.load(broken)
    for writer in ("jinja", "hdl21"):
        assert cli.main(["netlist", "--neuron", str(broken), "--out", str(tmp_path / "x.spice"),
                         "--writer", writer]) == 2
        assert str(broken) in capsys.readouterr().err


def test_a_wrong_value_fails_in_the_hdl21_writer_too(tmp_path, capsys):
    path = table_changed(tmp_path, "device.MSN", "w", "0.3")
    assert cli.main(["netlist", "--neuron", str(path), "--out", str(tmp_path / "x.spice"), "--writer", "hdl21"]) == 2
    said = capsys.readouterr().err
    print(said)
    assert f"{path}: device.MSN.w is 0.3 um" in said


def test_netlist_takes_either_an_ota_or_a_neuron_design(tmp_path):
    with pytest.raises(SystemExit):
        cli.main(["netlist", "--design", str(OTA_CASE), "--neuron", str(CASE), "--out", str(tmp_path / "x.spice")])


# The netlist in ngspice

def bench(netlist, ports):
    """An operating point, then the reset from power-up with the latch set."""
    return "\n".join([
        "* Neuron from power-up",
        spice.library("tt"),
        f'.include "{netlist}"',
        "vdd vdd 0 3.3",
        "vss vss 0 0",
        f"vrst vrst 0 {ports['v_reset']:g}",
        f"vth vth 0 {ports['v_threshold']:g}",
        f"ibias vdd ibias {ports['ibias_ua']:g}u",
        f"icmp vdd ibcmp {ports['icmp_ua']:g}u",
        f"itimer vdd itimer {ports['itimer_ua']:g}u",
        f"ileak vdd ileak {ports['ileak_na']:g}n",
        "xn vdd vss mem vrst vth ibias ibcmp itimer ileak spike neuron",
        # The rest level of OUT is held by the membrane capacitor, so a plain operating point leaves it to
        # junction leakage; the transient starts from the set latch and an empty timer, as the reset does.
        ".ic v(xn.q)=3.3 v(xn.qb)=0 v(xn.xt.ct)=0",
        ".control",
        "set num_threads=1",
        "op",
        'echo "op_q = $&v(xn.q)"',
        'echo "op_done = $&v(xn.done)"',
        'echo "op_spike = $&v(spike)"',
        'echo "op_out = $&v(xn.out)"',
        "tran 1n 400n",
        "let start_out = v(xn.out)[0]",
        "let start_q = v(xn.q)[0]",
        'echo "start_out = $&start_out"',
        'echo "start_q = $&start_q"',
        "meas tran done_rise when v(xn.done)=1.65 rise=1",
        "meas tran reset_end when v(xn.q)=1.65 fall=1",
        "let last = length(time) - 1",
        "let end_out = v(xn.out)[last]",
        "let end_q = v(xn.q)[last]",
        "let end_spike = v(spike)[last]",
        'echo "end_out = $&end_out"',
        'echo "end_q = $&end_q"',
        'echo "end_spike = $&end_spike"',
        ".endc",
        ".end",
    ]) + "\n"


def test_the_neuron_converges_and_rests_at_the_reset_level(netlists, tmp_path):
    ports = neuron_design.load(CASE).ports
    found = spice.run(bench(netlists[1], ports), tmp_path, "neuron_op")
    print(found)
    v_reset = ports["v_reset"]

    # Check the operating point with no input current
    assert found["op_q"] < 0.3 and found["op_done"] < 0.3 and found["op_spike"] < 0.3
    print(f"operating point: OUT {found['op_out']:.3f} V, left to leakage with the switch open")

    # Check OUT at power-up with the latch set, and after the timer has ended the reset
    assert found["start_q"] > 3.0
    assert abs(found["start_out"] - v_reset) < 0.05
    assert 0 < found["done_rise"] < found["reset_end"] < 400e-9
    assert abs(found["end_out"] - v_reset) < 0.05
    assert found["end_q"] < 0.3 and found["end_spike"] < 0.3
    print(f"OUT {found['start_out']:.4f} V in reset, {found['end_out']:.4f} V after it ends at "
          f"{found['reset_end'] * 1e9:.0f} ns")
