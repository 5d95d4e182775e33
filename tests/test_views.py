"""Tests of the OTA's xschem symbol and its follower testbench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import decks
from clue import spice
from clue.design import CELL, PORTS, DesignError
from clue.views import symbol

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "views" / "ota.sym"
TESTBENCH = ROOT / "views" / "ota_follower.sch"
OTA_SYMBOL = "ota.sym"
# Label symbols whose one pin lies at the point where they are placed
LABELS = ("devices/lab_pin.sym", "devices/gnd.sym")
# Batch runs started together can exit 1 with no netlist unless undo is kept in memory, and the default
# xschemrc names no library, so the devices/ symbols are looked up in xschem's own
XSCHEM_TCL = "set undo_type memory; set XSCHEM_LIBRARY_PATH $XSCHEM_SHAREDIR/xschem_library"
OFFSET_LIMIT = 10e-3

INSTANCE = re.compile(r"^C \{([^}]*)\} (\S+) (\S+) (\d) (\d) \{", re.M)
ATTRIBUTE = re.compile(r'(\w+)=("(?:\\.|[^"\\])*"|\S*)')
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", re.M)


# Readers of xschem files

def attributes(text):
    return {name: value.strip('"') for name, value in ATTRIBUTE.findall(text)}


def closing_brace(text, start):
    """Index of the brace that closes the one opened just before start; xschem escapes braces in values."""
    depth = 1
    index = start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return index
        index += 1
    pytest.fail(f"an attribute block opened at character {start} is never closed")


def instances(text):
    found = []
    for match in INSTANCE.finditer(text):
        end = closing_brace(text, match.end())
        found.append({
            "symbol": match.group(1),
            "x": float(match.group(2)),
            "y": float(match.group(3)),
            "rotation": int(match.group(4)),
            "flip": int(match.group(5)),
            "attributes": attributes(text[match.end():end]),
        })
    return found


def symbol_pins(text):
    """Name, direction and centre of each pin box, in the order of the file."""
    pins = []
    for match in PIN.finditer(text):
        left, top, right, bottom = (float(value) for value in match.groups()[:4])
        found = attributes(match.group(5))
        if "name" not in found:
            pytest.fail(f"pin box '{match.group(0)}' has no name")
        pins.append((found["name"], found.get("dir"), ((left + right) / 2, (top + bottom) / 2)))
    if not pins:
        pytest.fail("the symbol has no pin boxes")
    return pins


def port_nets(schematic, symbol_text):
    """The net on each pin of the OTA, from the label placed at the pin's end."""
    placed = [instance for instance in instances(schematic) if instance["symbol"] == OTA_SYMBOL]
    if len(placed) != 1:
        pytest.fail(f"the testbench places {OTA_SYMBOL} {len(placed)} times, expected once")
    ota = placed[0]

    # Rotated or flipped placements are not read, so they fail here rather than guess
    if ota["rotation"] != 0 or ota["flip"] != 0:
        pytest.fail(f"{ota['attributes'].get('name')} is rotated or flipped; place it upright")

    labels = {}
    for instance in instances(schematic):
        if instance["symbol"] in LABELS:
            if "lab" not in instance["attributes"]:
                pytest.fail(f"label {instance['attributes'].get('name')} has no lab attribute")
            labels.setdefault((instance["x"], instance["y"]), set()).add(instance["attributes"]["lab"])

    nets = {}
    for name, _, (x, y) in symbol_pins(symbol_text):
        point = (ota["x"] + x, ota["y"] + y)
        found = labels.get(point, set())
        if len(found) != 1:
            pytest.fail(f"pin {name} at {point} carries labels {sorted(found)}; it needs exactly one")
        nets[name] = found.pop()
    return ota["attributes"]["name"], nets


def instance_nodes(netlist, name):
    lines = [line.split() for line in netlist.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        pytest.fail(f"the netlist has {len(lines)} lines for instance {name}, expected one")
    words = lines[0]
    if words[-1] != CELL:
        pytest.fail(f"instance {name} calls {words[-1]}, expected {CELL}: {' '.join(words)}")
    return words[1:-1]


def misplaced_ports(nodes, nets):
    """Each port of the subcircuit whose node in the instance line is not the net on its pin."""
    if len(nodes) != len(PORTS):
        pytest.fail(f"the instance line has {len(nodes)} nodes for the {len(PORTS)} ports {' '.join(PORTS)}")
    return [f"{port} on {node}, its pin is on {nets.get(port)}"
            for port, node in zip(PORTS, nodes) if nets.get(port) != node]


def xschem_netlist(schematic, folder):
    """Netlist a schematic with batch xschem from its own folder, where its symbol references start."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    # Give xschem a HOME that has .xschem, because runs without one can exit 1 with no netlist
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = folder / "netlist"
    out.mkdir(exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--tcl", XSCHEM_TCL, "--netlist_path", str(out),
               schematic.name]
    print(f"running {' '.join(command)} in {schematic.parent}")
    result = subprocess.run(command, cwd=schematic.parent, env={**os.environ, "HOME": str(home)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "xschem.log").write_text(log)
    assert result.returncode == 0, f"xschem exited with status {result.returncode}:\n{log}"

    # xschem leaves out a symbol that it cannot find and still exits 0
    problems = [line for line in log.splitlines() if re.search(r"not found|unable to open|error", line, re.I)]
    assert not problems, "xschem said:\n" + "\n".join(problems)
    path = out / f"{schematic.stem}.spice"
    assert path.is_file(), f"xschem wrote no {path.name}:\n{log}"
    text = path.read_text()
    assert "IS MISSING" not in text, text
    return text


@pytest.fixture(scope="module")
def follower_netlist(tmp_path_factory):
    return xschem_netlist(TESTBENCH, tmp_path_factory.mktemp("follower"))


# The writer

def test_symbol_pins_are_the_subcircuit_ports_in_order():
    pins = symbol_pins(SYMBOL.read_text())
    print(f"pins of {SYMBOL.name}: {' '.join(f'{name}/{direction}' for name, direction, _ in pins)}")
    assert [name for name, _, _ in pins] == list(PORTS)
    assert {name: direction for name, direction, _ in pins} == {port: symbol.PINS[port][0] for port in PORTS}


def test_symbol_calls_the_subcircuit():
    text = SYMBOL.read_text()
    assert "type=subcircuit" in text
    assert f'format="@name @pinlist {CELL}"' in text
    assert "Generated by `clue symbol`" in text


def test_committed_symbol_is_the_writers_own():
    assert SYMBOL.read_text() == symbol.text()


def test_clue_symbol_writes_the_committed_symbol(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clue.cli", "symbol", "--out", str(tmp_path / "ota.sym")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "ota.sym").read_text() == SYMBOL.read_text()


@pytest.mark.parametrize("ports, words", [
    (PORTS[:-1], "port IBIAS of ota is missing"),
    (PORTS[1:], "port VDD of ota is missing"),
    (PORTS + ("VB",), "VB is not a port of ota"),
    (PORTS + ("OUT",), "port OUT is listed more than once"),
    (("VDD", "VSS", "INN", "INP", "OUT", "IBIAS"), "out of the subcircuit's order"),
], ids=["without_ibias", "without_vdd", "extra", "repeated", "inputs_swapped"])
def test_writer_refuses_a_port_list_other_than_the_designs(ports, words):
    with pytest.raises(DesignError, match=re.escape(words)) as error:
        symbol.text(ports)
    print(error.value)


def test_clue_symbol_gives_one_line_for_a_refusal(monkeypatch, capsys):
    from clue import cli

    monkeypatch.setattr(symbol, "PINS", {port: place for port, place in symbol.PINS.items() if port != "OUT"})
    assert cli.main(["symbol", "--out", "unused.sym"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error == "clue symbol: the symbol has no pin drawn for port OUT\n"


# Readers of the testbench

def test_port_nets_refuse_a_pin_without_a_label():
    text = TESTBENCH.read_text()
    line = next(line for line in text.splitlines() if "lab=ibias" in line and line.startswith("C {devices/lab_pin"))
    assert "220 40" in line
    with pytest.raises(pytest.fail.Exception, match="pin IBIAS at .* carries labels \\[\\]"):
        port_nets(text.replace(line + "\n", ""), SYMBOL.read_text())


def test_port_nets_refuse_two_nets_on_one_pin():
    text = TESTBENCH.read_text() + "C {devices/lab_pin.sym} 220 40 0 0 {name=p99 lab=vdd}\n"
    with pytest.raises(pytest.fail.Exception, match="pin IBIAS .* carries labels \\['ibias', 'vdd'\\]"):
        port_nets(text, SYMBOL.read_text())


@pytest.mark.parametrize("line, words", [
    ("x1 vdd 0 out inp out ibias ota", None),
    ("x1 vdd 0 inp out out ota", "has 5 nodes"),
    ("x1 vdd 0 inp out out ibias opamp", "calls opamp"),
    ("", "0 lines for instance x1"),
], ids=["inputs_swapped", "node_missing", "other_cell", "no_line"])
def test_instance_check_catches_a_wrong_line(line, words):
    nets = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "out", "OUT": "out", "IBIAS": "ibias"}
    if words is None:
        found = misplaced_ports(instance_nodes(line, "x1"), nets)
        print(found)
        assert found == ["INP on out, its pin is on inp", "INN on inp, its pin is on out"]
        return
    with pytest.raises(pytest.fail.Exception, match=words):
        misplaced_ports(instance_nodes(line, "x1"), nets)


# The testbench

def test_follower_instance_puts_each_port_on_its_net(follower_netlist):
    name, nets = port_nets(TESTBENCH.read_text(), SYMBOL.read_text())
    nodes = instance_nodes(follower_netlist, name)
    print(f"instance line: {name} {' '.join(nodes)} {CELL}; nets on the pins: {nets}")
    assert set(nets) == set(PORTS)
    misplaced = misplaced_ports(nodes, nets)
    assert not misplaced, "ports off the nets on their pins: " + "; ".join(misplaced)


def test_follower_run_fails_without_the_ota_netlist(monkeypatch, tmp_path):
    monkeypatch.setattr(decks, "NETLIST", tmp_path / "ota.spice")
    with pytest.raises(AssertionError, match="ota.spice is missing; run make netlist"):
        decks.schematic()


def test_follower_settles_with_out_on_inp(follower_netlist, tmp_path):
    _, nets = port_nets(TESTBENCH.read_text(), SYMBOL.read_text())
    assert nets["INN"] == nets["OUT"], f"INN is on {nets['INN']} and OUT on {nets['OUT']}; not a follower"
    assert nets["VSS"] == "0", f"VSS is on {nets['VSS']}, not ground"

    # The testbench holds no model library, so the kit at tt and the OTA's netlist go in after a title
    deck = "\n".join(["* OTA follower from views/ota_follower.sch", *decks.schematic(), follower_netlist])
    found = spice.run(deck, tmp_path, "follower")
    assert "out_inp" in found, f"the run printed no out_inp; see {tmp_path / 'follower.log'}"
    print(f"OUT - INP = {found['out_inp'] * 1e3:.3f} mV, limit {OFFSET_LIMIT * 1e3:.0f} mV")
    assert abs(found["out_inp"]) <= OFFSET_LIMIT
