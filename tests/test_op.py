# Tests of the op bench

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from clue import spice
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "op"
SCRIPT = ROOT / "benches" / "op.py"

# Load the script by path, since benches is not a package
spec = importlib.util.spec_from_file_location("op_bench", SCRIPT)
op = importlib.util.module_from_spec(spec)
sys.modules["op_bench"] = op
spec.loader.exec_module(op)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def device(name, model=NFET, drain="d", gate="g", source="s", bulk="b"):
    return op.Device(name, model, drain, gate, source, bulk)


def sweep_text(devices, rows):
    """Write a wrdata file as ngspice does, from (inp, [(vds, vdsat) per device]) rows."""
    names = op.sweep_vectors(devices)
    lines = [" v-sweep " + " ".join(names)]
    for inp, pairs in rows:
        values = [inp, inp] + [value for pair in pairs for value in pair]
        lines.append(" " + " ".join(f"{value: .8e}" for value in values))
    return "\n".join(lines) + "\n"


def subckt(*body):
    return "\n".join([".subckt ota VDD VSS INP INN OUT IBIAS", *body, ".ends"]) + "\n"


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "standin_ota.sp"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "level1_header.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    return run


# Least margin

@pytest.mark.parametrize("lower", ["first", "second"])
def test_least_margin_picks_lower_device_in_either_order(lower):
    devices = [device("x1"), device("x2")]
    low, high = (0.8, 0.2), (1.5, 0.2)
    pairs = [low, high] if lower == "first" else [high, low]
    table = op.parse_table(sweep_text(devices, [(1.4, pairs), (1.45, [(2.0, 0.2), (2.0, 0.2)])]),
                           op.sweep_vectors(devices), rows=2)

    least = op.least_margin(devices, table)
    expected = "x1" if lower == "first" else "x2"
    print(f"lower {lower}: {least.device.name} at {least.margin_mv:.3f} mV")
    assert least.device.name == expected
    assert least.margin_mv == pytest.approx(600.0)
    assert least.inp == pytest.approx(1.4)


def test_least_margin_uses_magnitudes_of_negative_pmos_values():
    devices = [device("x1", PFET)]
    table = op.parse_table(sweep_text(devices, [(1.4, [(-0.5, -0.3)])]), op.sweep_vectors(devices))
    assert op.least_margin(devices, table).margin_mv == pytest.approx(200.0)


def test_least_margin_just_past_saturation_edge_is_negative_and_least():
    devices = [device("x1"), device("x2", PFET)]
    rows = [(1.4, [(0.3001, 0.3), (-0.3, -0.3001)])]
    table = op.parse_table(sweep_text(devices, rows), op.sweep_vectors(devices))

    least = op.least_margin(devices, table)
    print(f"edge: {least.device.name} at {least.margin_mv:.4f} mV")
    assert least.device.name == "x2"
    assert least.margin_mv == pytest.approx(-0.1, abs=1e-6)


def test_collapsed_device_is_kept_and_gives_least_margin():
    text = subckt(
        "X0 OUT INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1",
        "X1 TAIL IBIAS VSS__2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1",
        "R1 VSS VSS__2 1",
    )
    _, devices = op.parse_netlist(text)
    active, dummies = op.split_dummies(devices)
    assert [item.name for item in active] == ["x0", "x1"]
    assert dummies == []

    # Give the tail device no drain voltage, as a branch that has lost its current
    table = op.parse_table(sweep_text(active, [(1.4, [(1.2, 0.3), (0.0, 0.15)])]), op.sweep_vectors(active))
    least = op.least_margin(active, table)
    assert least.device.name == "x1"
    assert least.margin_mv == pytest.approx(-150.0)


# Netlist and dummies

def test_netlist_parse_reads_ports_devices_and_continuations():
    ports, devices = op.parse_netlist((CASES / "standin_ota.sp").read_text())
    assert ports == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
    assert [(item.name, item.model) for item in devices] == [("x0", NFET), ("x1", PFET), ("x2", NFET)]
    assert (devices[1].drain, devices[1].gate, devices[1].source, devices[1].bulk) == ("IBIAS", "VDD", "VDD", "VDD")


def test_dummy_on_vss_pieces_is_left_out_and_counted():
    _, devices = op.parse_netlist((CASES / "standin_ota.sp").read_text())
    active, dummies = op.split_dummies(devices)
    print(f"active {[item.name for item in active]}, dummies {[item.name for item in dummies]}")
    assert [item.name for item in dummies] == ["x2"]
    assert "x2" not in op.build_deck(Path("h.sp"), Path("n.sp"), op.PORTS, active, 3.3)
    op.check_dummies(len(dummies), op.declared_dummies(CASES / "one_dummy.layout.json"))


def test_dummy_count_differing_from_declaration_fails():
    with pytest.raises(op.BenchError, match="found 1 dummy devices in the netlist, the layout declares 2"):
        op.check_dummies(1, 2)


def test_dummy_count_mismatch_fails_in_main(bench_env, capsys):
    assert op.main(["--declared-count", "0"]) == 1
    assert "the layout declares 0" in capsys.readouterr().err


def test_declaration_without_dummy_list_fails(tmp_path):
    with pytest.raises(op.BenchError, match="missing"):
        op.declared_dummies(tmp_path / "absent.json")
    (tmp_path / "nokey.json").write_text('{"devices": []}')
    with pytest.raises(op.BenchError, match="no key"):
        op.declared_dummies(tmp_path / "nokey.json")
    (tmp_path / "count.json").write_text('{"dummies": 2}')
    with pytest.raises(op.BenchError, match="not a list"):
        op.declared_dummies(tmp_path / "count.json")


def test_truncated_mos_line_fails():
    with pytest.raises(op.BenchError, match="cannot parse MOS device X1: 2 nodes"):
        op.parse_netlist((CASES / "truncated_ota.sp").read_text())


def test_truncated_netlist_fails_in_main(bench_env, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "truncated_ota.sp"))
    assert op.main(["--declared-count", "0"]) == 1
    assert "cannot parse MOS device" in capsys.readouterr().err


def test_netlist_without_ota_or_devices_fails():
    with pytest.raises(op.BenchError, match="no .subckt ota"):
        op.parse_netlist(".subckt amp a b\nX0 a b a b sky130_fd_pr__nfet_g5v0d10v5\n.ends\n")
    with pytest.raises(op.BenchError, match="no MOS devices"):
        op.parse_netlist(subckt("R1 VDD VSS 1k"))


@pytest.mark.parametrize("second", ["X1", "x1"])
def test_duplicate_device_name_fails_in_either_case(second):
    text = subckt("X1 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1",
                  f"{second} OUT INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1")
    with pytest.raises(op.BenchError, match="device name x1 appears more than once"):
        op.parse_netlist(text)


def test_device_names_one_character_apart_pass():
    text = subckt("X1 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1",
                  "X11 OUT INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1")
    assert [item.name for item in op.parse_netlist(text)[1]] == ["x1", "x11"]


@pytest.mark.parametrize("model", [NFET, "sky130_fd_pr__pfet_01v8"])
def test_kit_model_on_an_m_line_is_a_device(model):
    _, devices = op.parse_netlist(subckt(f"M1 OUT INP VSS VSS {model} w=2 l=1"))
    assert [(item.name, item.model) for item in devices] == [("m1", model)]


@pytest.mark.parametrize("model", ["nch", "sky130_fd_pr__nfet", "sky130_fd_pr__res_generic_nd"])
def test_other_model_on_an_m_line_fails(model):
    with pytest.raises(op.BenchError, match=f"MOS device M1 uses model {model}, which is not a kit MOS model"):
        op.parse_netlist(subckt(f"M1 OUT INP VSS VSS {model} w=2 l=1"))


def test_subckt_closed_on_the_last_line_passes():
    text = ".subckt ota VDD VSS INP INN OUT IBIAS\nX0 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5\n.ends ota"
    assert [item.name for item in op.parse_netlist(text)[1]] == ["x0"]


def test_unclosed_subckt_fails():
    text = ".subckt ota VDD VSS INP INN OUT IBIAS\nX0 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5\n"
    with pytest.raises(op.BenchError, match="netlist ends inside .subckt ota"):
        op.parse_netlist(text)


def test_unaddressable_device_name_fails():
    with pytest.raises(op.BenchError, match="cannot be addressed"):
        op.parse_netlist(subckt("X1/X0 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1"))


# Child subcircuits

HALF = [".subckt half d g s", "X0 d g s s sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1", ".ends"]


def test_child_subckt_without_mos_devices_passes():
    text = subckt("X0 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1", "Xload OUT VSS load") + \
        "\n".join([".subckt load a b", "R1 a b 1k", "C1 a b 1p", ".ends"]) + "\n"
    assert [item.name for item in op.parse_netlist(text)[1]] == ["x0"]


@pytest.mark.parametrize("before", [True, False], ids=["defined_before", "defined_after"])
def test_mos_device_in_a_child_subckt_fails_naming_the_instance(before):
    cell = subckt("X0 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1", "Xhalf OUT INN VSS half")
    child = "\n".join(HALF) + "\n"
    with pytest.raises(op.BenchError) as error:
        op.parse_netlist(child + cell if before else cell + child)
    print(error.value)
    assert "instance Xhalf of .subckt half holds MOS device Xhalf.X0, which the bench cannot reach" in str(error.value)


def test_mos_device_two_levels_down_fails_naming_the_path():
    text = subckt("Xtop OUT INP VSS outer") + "\n".join([
        ".subckt outer d g s", "Xin d g s inner", ".ends",
        ".subckt inner d g s", "R1 d s 1k", "M1 d g s s nch w=2 l=1", ".ends"]) + "\n"
    with pytest.raises(op.BenchError, match="instance Xtop of .subckt outer holds MOS device Xtop.Xin.M1"):
        op.parse_netlist(text)


def test_child_subckt_that_instantiates_itself_fails():
    text = subckt("X0 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1", "Xloop OUT VSS loop") + \
        "\n".join([".subckt loop a b", "Xagain a b loop", ".ends"]) + "\n"
    with pytest.raises(op.BenchError, match=".subckt loop instantiates itself"):
        op.parse_netlist(text)


def test_mos_device_in_a_child_subckt_fails_in_main(bench_env, tmp_path, monkeypatch, capsys):
    text = (CASES / "standin_ota.sp").read_text().replace("C1 OUT VSS 10f", "Xhalf OUT INN VSS half")
    (tmp_path / "nested.sp").write_text(text + "\n".join(HALF) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nested.sp"))
    assert op.main(["--declared-count", "1"]) == 1
    assert "instance Xhalf of .subckt half holds MOS device Xhalf.X0" in capsys.readouterr().err


# Supply

@pytest.mark.parametrize("vdd", ["0", "-0", "-3.3", "inf", "nan"])
def test_supply_that_is_not_positive_fails(bench_env, monkeypatch, capsys, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert op.main(["--declared-count", "1"]) == 1
    err = capsys.readouterr().err
    print(err)
    assert f"SIGNOFF_VDD must be positive, not {vdd}\n" in err


def test_supply_just_above_zero_passes_its_check(bench_env, monkeypatch, capsys):
    # Such a supply fails later, on the sweep
    monkeypatch.setenv("SIGNOFF_VDD", "1e-12")
    assert op.main(["--declared-count", "1"]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "must be positive" not in err
    assert "sweep of INP from 1.4 V to -0.599999999999 V holds no points" in err


def test_missing_netlist_fails(bench_env, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.sp"))
    assert op.main(["--declared-count", "1"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_missing_environment_variable_fails(bench_env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    assert op.main(["--declared-count", "1"]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# Deck

def test_deck_maps_ports_by_name_and_sweeps_counted_points():
    ports = ["IBIAS", "OUT", "INN", "INP", "VSS", "VDD"]
    deck = op.build_deck(Path("/h.sp"), Path("/n.sp"), ports, [device("x0")], 3.3)
    assert deck.splitlines()[0] == "* op bench"
    assert deck.index('.include "/h.sp"') < deck.index('.include "/n.sp"')
    assert "xdut ibias out out inp 0 vdd ota" in deck
    assert "dc vinp 1.4 2.7 0.05" in deck
    assert "set num_threads=1" in deck
    assert len(op.sweep_points(3.3)) == 27
    assert len(op.sweep_points(5.0)) == 61


def test_deck_with_unknown_port_fails():
    with pytest.raises(op.BenchError, match="ports of .subckt ota"):
        op.build_deck(Path("/h.sp"), Path("/n.sp"), ["VDD", "VSS", "INP", "INN", "OUT", "VREF"], [device("x0")], 3.3)


def test_supply_too_low_for_sweep_fails():
    with pytest.raises(op.BenchError, match="holds no points"):
        op.sweep_points(1.8)


# ngspice output

def test_unparsable_ngspice_line_fails():
    devices = [device("x0")]
    text = sweep_text(devices, [(1.4, [(1.0, 0.2)])]) + " 1.45e+00 1.45e+00 1.0e+00 garbled\n"
    with pytest.raises(op.BenchError, match="cannot parse ngspice data line"):
        op.parse_table(text, op.sweep_vectors(devices))


def test_ngspice_line_with_wrong_column_count_fails():
    devices = [device("x0")]
    text = sweep_text(devices, [(1.4, [(1.0, 0.2)])]) + " 1.45e+00 1.45e+00 1.0e+00\n"
    with pytest.raises(op.BenchError, match="3 columns, expected 4"):
        op.parse_table(text, op.sweep_vectors(devices))


def test_ngspice_nan_value_fails():
    devices = [device("x0")]
    text = sweep_text(devices, [(1.4, [(float("nan"), 0.2)])])
    with pytest.raises(op.BenchError, match="not finite"):
        op.parse_table(text, op.sweep_vectors(devices))


def test_ngspice_missing_vector_column_fails():
    devices = [device("x0"), device("x1")]
    text = sweep_text(devices[:1], [(1.4, [(1.0, 0.2)])])
    with pytest.raises(op.BenchError, match="missing @m.xdut.x1"):
        op.parse_table(text, op.sweep_vectors(devices))


def test_sweep_point_count_differing_fails():
    devices = [device("x0")]
    rows = [(1.4 + 0.05 * index, [(1.0, 0.2)]) for index in range(26)]
    with pytest.raises(op.BenchError, match="returned 26 points, expected 27"):
        op.parse_table(sweep_text(devices, rows), op.sweep_vectors(devices), rows=len(op.sweep_points(3.3)))


def shifted_points(offset):
    points = op.sweep_points(3.3)
    return points, {"v(inp)": [point + (offset if index == 1 else 0.0) for index, point in enumerate(points)]}


@pytest.mark.parametrize("offset", [0.9e-6, -0.9e-6])
def test_sweep_point_within_a_microvolt_passes(offset):
    points, table = shifted_points(offset)
    op.check_sweep(table, points)


@pytest.mark.parametrize("offset, shown", [(1.1e-6, "1.4500011"), (-1.1e-6, "1.4499989")])
def test_sweep_point_past_a_microvolt_fails(offset, shown):
    points, table = shifted_points(offset)
    with pytest.raises(op.BenchError, match=f"sweep point at INP {shown} V, expected 1.45 V"):
        op.check_sweep(table, points)


@pytest.mark.parametrize("offset", [0.9e-9, -0.9e-9])
def test_operating_point_within_a_nanovolt_passes(offset):
    op.check_point({"v(inp)": [1.65 + offset]}, 3.3)


@pytest.mark.parametrize("offset", [1.1e-9, -1.1e-9])
def test_operating_point_past_a_nanovolt_fails(offset):
    with pytest.raises(op.BenchError, match="operating point at INP 1.6499999989 V|operating point at INP 1.6500000011 V"):
        op.check_point({"v(inp)": [1.65 + offset]}, 3.3)


def written_by_ngspice(inp):
    """A stand-in for the ngspice run that writes an operating point at the given INP and a sweep with margin."""
    def run(directory, deck):
        active, _ = op.split_dummies(op.parse_netlist((CASES / "standin_ota.sp").read_text())[1])
        (directory / op.POINT_NAME).write_text(f" inp v(inp) i(vdd)\n 1.65e+00 {inp} -1.1e-04\n")
        rows = [(point, [(1.0, 0.2)] * len(active)) for point in op.sweep_points(3.3)]
        (directory / op.SWEEP_NAME).write_text(sweep_text(active, rows))
    return run


@pytest.mark.parametrize("inp, status", [("1.6500000009e+00", 0), ("1.6500000011e+00", 1)])
def test_operating_point_check_applies_in_main(bench_env, monkeypatch, capsys, inp, status):
    monkeypatch.setattr(op, "run_ngspice", written_by_ngspice(inp))
    assert op.main(["--declared-count", "1"]) == status
    err = capsys.readouterr().err
    print(err)
    assert ("operating point at INP 1.6500000011 V, expected 1.65 V" in err) == (status == 1)


def test_ngspice_error_in_log_fails():
    log = "Circuit: * op bench\n Reference value :  0.00000e+00Error: no such vector @m.xdut.x9[vds]\n"
    with pytest.raises(op.BenchError, match="no such vector"):
        op.check_log(log)
    op.check_log("Note: Simulation executed from .control section\n")


# Schematic or extracted netlist

def without_dummy(text):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(("X2 ", "R5 ", "R6 ")))


def test_the_schematic_is_told_by_its_devices_and_nets(tmp_path):
    schematic = tmp_path / "schematic.sp"
    schematic.write_text(without_dummy((CASES / "standin_ota.sp").read_text()))
    _, devices = op.parse_netlist(schematic.read_text())
    assert op.is_schematic(devices, schematic)
    _, extracted = op.parse_netlist((CASES / "standin_ota.sp").read_text())
    assert not op.is_schematic(extracted, schematic)
    moved = [op.Device(item.name, item.model, "OUT" if item.name == "x0" else item.drain, item.gate, item.source,
                       item.bulk) for item in devices]
    assert not op.is_schematic(moved, schematic)
    assert not op.is_schematic(devices, tmp_path / "absent.sp")


def test_the_schematic_runs_without_a_layout_declaration(bench_env, tmp_path, monkeypatch, capsys):
    schematic = tmp_path / "schematic.sp"
    schematic.write_text(without_dummy((CASES / "standin_ota.sp").read_text()))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic))
    assert op.main(["--schematic", str(schematic), "--declared", str(tmp_path / "absent.json")]) == 0
    assert "is the schematic" in capsys.readouterr().err


def test_an_extracted_netlist_that_lost_its_dummy_still_fails(bench_env, tmp_path, monkeypatch, capsys):
    schematic = tmp_path / "schematic.sp"
    schematic.write_text(without_dummy((CASES / "standin_ota.sp").read_text()).replace("X1 ", "X9 "))
    extracted = tmp_path / "extracted.sp"
    extracted.write_text(without_dummy((CASES / "standin_ota.sp").read_text()))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    assert op.main(["--schematic", str(schematic), "--declared", str(CASES / "one_dummy.layout.json")]) == 1
    assert "found 0 dummy devices in the netlist, the layout declares 1" in capsys.readouterr().err


# Runs with level 1 stand-ins, fast

def test_main_prints_figures_with_level1_models(bench_env, capsys):
    assert op.main(["--declared", str(CASES / "one_dummy.layout.json")]) == 0
    out = capsys.readouterr().out
    print(out)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))
    assert set(figures) == {"supply_ua", "sat_margin_mv"}
    assert float(figures["supply_ua"]) == pytest.approx(3.3 / 33e3 * 1e6 + 10, rel=1e-4)

    # Level 1 puts VDSAT at VGS - VTO, so the diode-connected device keeps VTO of margin
    assert float(figures["sat_margin_mv"]) == pytest.approx(700.0, abs=0.01)
    assert re.search(r"^least margin: x0 \(sky130_fd_pr__nfet_g5v0d10v5\) at INP \d\.\d\d V$", out, re.MULTILINE)
    assert (bench_env / "op.sp").is_file() and (bench_env / "op.log").is_file()


def test_device_vector_that_ngspice_cannot_find_fails(bench_env, tmp_path, monkeypatch, capsys):
    # Rename the inner p-channel device so that its vectors do not exist
    header = (CASES / "level1_header.sp").read_text().replace(f"M{PFET} ", "Mrenamed ")
    (tmp_path / "renamed.sp").write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "renamed.sp"))
    assert op.main(["--declared-count", "1"]) == 1
    assert "no such" in capsys.readouterr().err


def test_ngspice_exit_status_fails(bench_env, tmp_path, monkeypatch, capsys):
    (tmp_path / "broken.sp").write_text(f'.include "{tmp_path / "absent_models.sp"}"\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "broken.sp"))
    assert op.main(["--declared-count", "1"]) == 1
    assert "ngspice exited with status" in capsys.readouterr().err


# Runs with the kit, compared against a direct operating point

@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"

    folder = tmp_path_factory.mktemp("kit")
    header = folder / "header.sp"
    header.write_text(f".lib {library} tt\n.temp 27\n")
    run = folder / "run"
    run.mkdir()
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "standin_ota.sp"), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(run), SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
               SIGNOFF_PROCESS="tt")
    print("kit: running the bench on the stand-in OTA")
    result = subprocess.run([sys.executable, str(SCRIPT), "--declared-count", "1"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    return library, folder, result.stdout


def test_kit_supply_matches_hand_calculation(kit_run):
    _, _, out = kit_run
    supply = float(re.search(r"^supply_ua = (\S+)$", out, re.MULTILINE).group(1))

    # R1 of 33 kohm across 3.3 V plus the 10 uA reference
    expected = 3.3 / 33e3 * 1e6 + 10.0
    print(f"kit: supply {supply} uA, hand {expected} uA")
    assert supply == pytest.approx(expected, rel=1e-3)


def test_kit_margin_matches_direct_operating_point(kit_run):
    library, folder, out = kit_run
    margin = float(re.search(r"^sat_margin_mv = (\S+)$", out, re.MULTILINE).group(1))
    found = re.search(rf"^least margin: x0 \({NFET}\) at INP (\S+) V$", out, re.MULTILINE)
    assert found, out
    inp = found.group(1)

    # Bias the input device alone, gate and drain on INP
    vds = f"@m.x0.m{NFET}[vds]"
    vdsat = f"@m.x0.m{NFET}[vdsat]"
    deck = folder / "direct_deck.sp"
    deck.write_text("\n".join([
        "* direct operating point of the input device",
        f".lib {library} tt",
        ".temp 27",
        f"vgate gate 0 {inp}",
        f"x0 gate gate 0 0 {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        f"print {vds} {vdsat}",
        ".endc",
        ".end",
    ]) + "\n")
    print(f"kit: direct operating point at INP {inp} V")
    output = spice.batch(deck.read_text(), folder, "direct")
    values = dict(re.findall(r"^(@\S+) = (\S+)$", output, re.MULTILINE))
    direct = (abs(float(values[vds])) - abs(float(values[vdsat]))) * 1e3
    print(f"kit: bench {margin} mV, direct {direct:.4f} mV")
    assert margin == pytest.approx(direct, abs=0.002)
