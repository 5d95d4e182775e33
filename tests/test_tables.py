"""Tests of the sweep tables."""

import csv
import math
import statistics
import os
from pathlib import Path

import numpy as np
import pytest

from clue import spice
from clue.devices import tables
from clue.devices.sweep import BODY, COLUMNS, QUANTITIES
from clue.devices.tables import Table, TableError, Tables, extreme

CASES = Path(__file__).parent / "cases" / "tables"
NFET = CASES / "nfet_tt_27c_slice.csv"
PFET = CASES / "pfet_tt_27c_slice.csv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def raw_rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    return [{key: float(value) for key, value in row.items()} for row in reader]


def synthetic(gates, current, transconductance, lengths=(1.0,), body=(0.0, 0.2), drain=(0.5, 1.0), vth=0.7):
    """A table of made-up curves, the same at every L, VSB and VDS."""
    rows = []
    for length in lengths:
        for source in body:
            for drain_voltage in drain:
                for index, gate in enumerate(gates):
                    values = {"id": current[index], "gm": transconductance[index], "gds": 1e-7,
                              "vth": vth, "vdsat": 0.1, "cgg": 1e-14, "cgd": 1e-15}
                    rows.append([length, source, drain_voltage, gate] + [values[name] for name in QUANTITIES])
    return Table("synthetic.csv", "nfet", "tt", 27, 10.0, lengths, body, drain, gates, np.array(rows))


# Square-law fit

@pytest.mark.parametrize("path, length", [(NFET, 1.0), (PFET, 2.0)], ids=["KN", "KP"])
def test_k_against_a_hand_calculation_from_the_raw_rows(path, length):
    rows = [row for row in raw_rows(path) if row["vsb"] == 0 and row["vds"] == 1.0]
    vth = statistics.median(row["vth"] for row in rows)
    row = min(rows, key=lambda row: abs(row["vgs"] - (vth + 0.25)))
    overdrive = row["vgs"] - vth
    hand = 2 * row["id"] * length / (10.0 * overdrive ** 2)

    fitted, fitted_vth = tables.load(path).fit_k(length, 1.0)
    print(f"{path.name}: K by hand at {overdrive:.3f} V of overdrive {hand * 1e6:.1f} uA/V^2, "
          f"fitted {fitted * 1e6:.1f} uA/V^2, VTH {fitted_vth:.3f} V")
    assert fitted_vth == pytest.approx(vth, abs=1e-6)
    assert fitted == pytest.approx(hand, rel=0.10)


def test_fit_recovers_an_exact_square_law():
    gates = np.round(np.arange(0, 201) * 0.01, 3)
    over = np.clip(gates - 0.7, 0, None)
    current = 100e-6 / 2 * 10.0 * over ** 2 + 1e-12
    table = synthetic(gates, current, 100e-6 * 10.0 * over + 1e-12)
    k, vth = table.fit_k(1.0, 1.0)
    assert k == pytest.approx(100e-6, rel=1e-4)
    assert vth == pytest.approx(0.7)


def test_fit_needs_points_in_the_overdrive_range():
    gates = np.round(np.arange(0, 81) * 0.01, 3)
    table = synthetic(gates, np.full(len(gates), 1e-6), np.full(len(gates), 1e-5))
    with pytest.raises(TableError, match="fewer than three points"):
        table.fit_k(1.0, 1.0)


# Lookups against a second simulation

DIRECT = """* direct operating points
.lib "{library}" tt
.temp 27
vgn gn 0 1.234
vdn dn 0 0.87
vbn bn 0 -0.3
xn dn gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
vgp gp 0 -1.377
vdp dp 0 -0.455
vbp bp 0 0.3
xp dp gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
.control
set num_threads=1
op
print @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
print @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
.endc
.end
"""


def test_lookup_against_a_direct_operating_point(tmp_path):
    library = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    output = spice.batch(DIRECT.format(library=library), tmp_path, "direct")
    printed = {}
    for line in output.splitlines():
        if line.startswith("@m.") and "=" in line:
            name, value = line.split("=")
            printed[name.strip()] = abs(float(value))

    cases = [
        ("n", tables.load(NFET).point(1.0, 1.234, 0.87, 0.3), "nfet"),
        ("p", tables.load(PFET).point(2.0, 1.377, 0.455, 0.3), "pfet"),
    ]
    for letter, point, device in cases:
        for quantity in ("id", "gm"):
            direct = printed[f"@m.x{letter}.msky130_fd_pr__{device}_g5v0d10v5[{quantity}]"]
            print(f"{device} {quantity}: table {point[quantity]:.4e}, ngspice {direct:.4e}")
            assert point[quantity] == pytest.approx(direct, rel=0.02)


def test_gm_id_lookup_returns_the_vgs_it_came_from():
    table = tables.load(NFET)
    point = table.point(1.0, 1.1, 0.9, 0.2)
    again = table.at_gm_id(1.0, point.gm_id, 0.9, 0.2)
    print(f"gm/ID {point.gm_id:.3f} /V at VGS 1.1 V gives back VGS {again.vgs:.4f} V")
    assert again.vgs == pytest.approx(1.1, abs=0.005)
    assert again.id_w == pytest.approx(point.id_w, rel=0.02)
    assert point.gm_ro == pytest.approx(point["gm"] / point["gds"])
    assert point.ft == pytest.approx(point["gm"] / (2 * math.pi * point["cgg"]))


@pytest.mark.parametrize("peak", [0.5, 1.2])
def test_gm_id_lookup_takes_the_side_above_the_peak(peak):
    gates = np.round(np.arange(0, 201) * 0.01, 3)
    ratio = 20 - 10 * (gates - peak) ** 2
    current = np.full(len(gates), 1e-6)
    table = synthetic(gates, current, ratio * current)
    found = table.at_gm_id(1.0, 15.0, 1.0, 0.0)
    expected = peak + math.sqrt(0.5)
    print(f"peak at {peak} V: gm/ID of 15 /V found at {found.vgs:.3f} V")
    assert found.vgs == pytest.approx(expected, abs=0.01)


def test_gm_id_above_the_peak_or_below_the_end_fails():
    table = tables.load(NFET)
    with pytest.raises(TableError, match="nfet_tt_27c_slice.csv: gm/ID = 40"):
        table.at_gm_id(1.0, 40.0, 0.9, 0.2)
    with pytest.raises(TableError, match="gm/ID = 0.5 "):
        table.at_gm_id(1.0, 0.5, 0.9, 0.2)


@pytest.mark.parametrize("l, vgs, vds, vsb, words", [
    (1.0, 1.0, 0.79, 0.0, "VDS = 0.79 V is outside"),
    (1.0, 1.0, 1.01, 0.0, "VDS = 1.01 V is outside"),
    (1.0, 1.0, 0.9, 0.41, "VSB = 0.41 V is outside"),
    (1.0, 1.61, 0.9, 0.0, "VGS = 1.61 V is outside"),
    (1.0, 0.59, 0.9, 0.0, "VGS = 0.59 V is outside"),
    (2.0, 1.0, 0.9, 0.0, "L = 2 um was not swept"),
])
def test_lookup_outside_the_sweep_fails(l, vgs, vds, vsb, words):
    with pytest.raises(TableError, match=f"nfet_tt_27c_slice.csv: {words}"):
        tables.load(NFET).point(l, vgs, vds, vsb)


def test_lookup_on_the_edges_of_the_sweep_is_allowed():
    table = tables.load(NFET)
    assert table.point(1.0, 0.6, 0.8, 0.0)["id"] > 0
    assert table.point(1.0, 1.6, 1.0, 0.4)["id"] > 0


# Files

def test_missing_corner_names_the_file(tmp_path):
    with pytest.raises(TableError, match=f"{tmp_path}/nfet_ss_125c.csv: no sweep table for nfet at ss, 125 C"):
        Tables(tmp_path).get("nfet", "ss", 125)


def test_a_table_under_the_wrong_name_fails(tmp_path):
    (tmp_path / "pfet_tt_27c.csv").write_text(NFET.read_text())
    with pytest.raises(TableError, match="holds nfet at tt, 27 C, not pfet"):
        Tables(tmp_path).get("pfet", "tt", 27)


def test_tables_are_read_once(tmp_path):
    (tmp_path / "nfet_tt_27c.csv").write_text(NFET.read_text())
    found = Tables(tmp_path)
    assert found.get("nfet", "tt", 27) is found.get("nfet", "tt", 27)


def header_length(text):
    return next(index for index, line in enumerate(text.splitlines(), 1) if not line.startswith("#"))


def edited(tmp_path, change):
    lines = NFET.read_text().splitlines()
    lines = change(lines)
    path = tmp_path / "nfet_tt_27c.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def swap_rows(lines, first):
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    return lines


def replace_field(lines, row, field, value):
    words = lines[row].split(",")
    words[field] = value
    lines[row] = ",".join(words)
    return lines


COLUMN_LINE = header_length(NFET.read_text())
GARBLED = [
    ("a word for a number", lambda lines: replace_field(lines, 100, 5, "abc"), ":101: could not convert"),
    ("a missing field", lambda lines: replace_field(lines, 200, 5, "")[:200] + [",".join(lines[200].split(",")[:-1])] + lines[201:],
     ":201: 10 fields, not 11"),
    ("a truncated table", lambda lines: lines[:-10], "the table ends after"),
    ("a line cut short", lambda lines: lines[:-1] + [lines[-1][:12]], f":{len(NFET.read_text().splitlines())}: "),
    ("an extra row", lambda lines: lines + [lines[-1]], "truncated or has extra rows"),
    ("two rows swapped", lambda lines: swap_rows(lines, 300), ":301: expected l_um, vsb, vds, vgs"),
    ("a value that is not a number", lambda lines: replace_field(lines, 400, 6, "nan"), ":401: a value that is not a number"),
    ("a negative magnitude", lambda lines: replace_field(lines, 500, 4, "-1e-6"), ":501: a negative magnitude"),
    ("no vds line", lambda lines: [line for line in lines if not line.startswith("# vds:")], "the header has no 'vds' line"),
    ("a changed column line", lambda lines: [line.replace("vdsat", "vdsat2") if line.startswith("l_um") else line for line in lines],
     f":{COLUMN_LINE}: the column line must be"),
    ("a garbled vgs line", lambda lines: [("# vgs: 0.6 - 1.6" if line.startswith("# vgs:") else line) for line in lines],
     "the vgs line must read"),
    ("only a header", lambda lines: [line for line in lines if line.startswith("#")], "the file ends inside its header"),
    ("an empty file", lambda lines: [""], "the header has no 'device' line"),
]


@pytest.mark.parametrize("change, words", [(change, words) for _, change, words in GARBLED],
                         ids=[name for name, _, _ in GARBLED])
def test_garbled_or_truncated_table_fails_with_file_and_line(tmp_path, change, words):
    path = edited(tmp_path, change)
    with pytest.raises(TableError) as caught:
        tables.load(path)
    print(caught.value)
    assert str(caught.value).startswith(str(path))
    assert words in str(caught.value)


def test_a_clean_copy_loads(tmp_path):
    table = tables.load(edited(tmp_path, lambda lines: lines))
    assert table.values["id"].shape == (1, 3, 3, 101)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such sweep table"):
        tables.load(tmp_path / "nfet_tt_27c.csv")


def test_tables_hold_the_body_axis():
    assert BODY == (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
    assert "vsb" in COLUMNS
    assert list(tables.load(NFET).body) == [0.0, 0.2, 0.4]


# Extremes

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}], ids=["rising", "falling"])
def test_extreme_in_both_orders(values):
    assert extreme(values, greatest=True) == "b"
    assert extreme(values, greatest=False) == "a"


def test_extreme_of_a_tie_or_of_nothing_fails():
    with pytest.raises(TableError, match="tie"):
        extreme({"a": 1.0, "b": 1.0, "c": 0.5}, greatest=True)
    with pytest.raises(TableError, match="no values"):
        extreme({}, greatest=False)


# Inverse lookups

def test_current_and_vdsat_lookups_return_the_vgs_they_came_from():
    table = tables.load(NFET)
    point = table.point(1.0, 1.1, 0.9, 0.2)
    by_current = table.at_current(1.0, point.id_w, 0.9, 0.2)
    by_vdsat = table.at_vdsat(1.0, point["vdsat"], 0.9, 0.2)
    print(f"VGS 1.1 V: by ID/W {by_current.vgs:.4f} V, by VDSAT {by_vdsat.vgs:.4f} V")
    assert by_current.vgs == pytest.approx(1.1, abs=0.002)
    assert by_vdsat.vgs == pytest.approx(1.1, abs=0.005)


def test_diode_settles_where_vds_equals_vgs():
    table = tables.load(NFET)
    point = table.point(1.0, 0.9, 0.9, 0.0)
    diode = table.diode(1.0, point.id_w)
    assert diode.vgs == pytest.approx(0.9, abs=0.002) and diode.vds == pytest.approx(diode.vgs, abs=1e-3)


@pytest.mark.parametrize("lookup, words", [
    (lambda table: table.at_current(1.0, 1e-3, 0.9, 0.2), "ID/W = 0.001 A/um is outside"),
    (lambda table: table.at_current(1.0, 1e-15, 0.9, 0.2), "ID/W = 1e-15 A/um is outside"),
    (lambda table: table.at_vdsat(1.0, 2.0, 0.9, 0.2), "VDSAT = 2 V is outside"),
    (lambda table: table.diode(1.0, table.point(1.0, 1.4, 1.0, 0.0).id_w), "VDS = 1.4"),
])
def test_inverse_lookups_outside_the_sweep_fail(lookup, words):
    with pytest.raises(TableError, match=f"nfet_tt_27c_slice.csv: {words}"):
        lookup(tables.load(NFET))
