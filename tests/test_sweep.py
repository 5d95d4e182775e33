"""The sweep decks, their runner and the VDS grid."""

import os
import stat
from pathlib import Path

import numpy as np
import pytest

from clue import spice
from clue.devices import sweep
from clue.devices.sweep import Corner, SweepError
from clue.devices.tables import Table

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / sweep.LIBRARY


def test_corner_names():
    assert Corner("nfet", "ss", 125).name == "nfet_ss_125c"
    assert Corner("pfet", "ff", -40).name == "pfet_ff_m40c"
    assert len(sweep.all_corners()) == 30


@pytest.mark.parametrize("device, sign", [("nfet", ""), ("pfet", "-")])
def test_deck_sweeps_every_length_body_and_drain_on_one_thread(device, sign):
    text = sweep.deck(Corner(device, "ss", 125), LIBRARY)
    print(text[:600])
    assert "set num_threads=1" in text
    assert f'.lib "{LIBRARY}" ss' in text and ".temp 125" in text
    for length in sweep.LENGTHS:
        assert f"w=10 l={length:g}" in text
    assert text.count(f"dc vg 0 {sign}3.3 {sign}0.01") == len(sweep.BODY) * len(sweep.DRAIN)
    assert text.count("wrdata sweep.txt") == len(sweep.BODY) * len(sweep.DRAIN)
    assert f"alter vb dc = {'-' if sign == '' else ''}0.6" in text


def test_gate_points():
    gates = sweep.gate_points()
    assert len(gates) == 331 and gates[0] == 0 and gates[-1] == 3.3


def raw_output(rows=None, value=1.0):
    gates = sweep.gate_points()
    width = 1 + len(sweep.LENGTHS) * len(sweep.QUANTITIES)
    rows = rows or len(sweep.BODY) * len(sweep.DRAIN) * len(gates)
    raw = np.full((rows, width), value)
    raw[:, 0] = np.tile(-gates, rows // len(gates) + 1)[:rows]
    return raw


def test_raw_output_becomes_magnitudes():
    table = sweep.to_table(raw_output(value=-2.0), Corner("pfet", "tt", 27))
    assert table.shape == (len(sweep.LENGTHS) * len(sweep.BODY) * len(sweep.DRAIN) * 331, len(sweep.COLUMNS))
    assert np.all(table[:, 4:] == 2.0)
    assert table[0, 0] == 0.5 and table[-1, 0] == 8.0


def test_raw_output_of_the_wrong_shape_fails():
    with pytest.raises(SweepError, match="nfet_tt_27c: ngspice wrote"):
        sweep.to_table(raw_output(rows=331), Corner("nfet", "tt", 27))


def test_raw_output_with_a_nan_fails():
    raw = raw_output()
    raw[5, 3] = np.nan
    with pytest.raises(SweepError, match="not a number"):
        sweep.to_table(raw, Corner("nfet", "tt", 27))


def test_raw_output_off_the_gate_grid_fails():
    raw = raw_output()
    raw[7, 0] = 0.5
    with pytest.raises(SweepError, match="gate sweep"):
        sweep.to_table(raw, Corner("nfet", "tt", 27))


# The runner with a stand-in ngspice

def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("body, words", [
    ("exit 1", "ngspice exited with status 1"),
    ("exit 0", "ngspice wrote no"),
    ("echo 'Error: no such model'; exit 0", "ngspice said 'Error: no such model'"),
    ("echo '1 2 3' > sweep.txt; exit 0", "ngspice wrote (1, 3) values"),
])
def test_a_failed_run_fails_the_sweep(tmp_path, monkeypatch, body, words):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, body)}:{os.environ['PATH']}")
    with pytest.raises(SweepError) as caught:
        sweep.run(tmp_path / "tables", jobs=2, corners=[Corner("nfet", "tt", 27), Corner("pfet", "tt", 27)],
                  pdk_root=PDK_ROOT)
    print(caught.value)
    assert "2 of 2 sweeps failed" in str(caught.value) and words in str(caught.value)
    assert not list((tmp_path / "tables").glob("*.csv"))


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(SweepError, match="the kit's ngspice library is missing"):
        sweep.run(tmp_path / "tables", corners=[Corner("nfet", "tt", 27)], pdk_root=tmp_path / "nokit")


# The VDS grid against a fine sweep

GRID_DECK = """* drain grid against a fine sweep
.lib "{library}" tt
.temp 27
vg g 0 0
vd d 0 0
xn0 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xn1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
vgp gp 0 0
vdp dp 0 0
xp0 dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xp1 dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8
.control
set num_threads=1
set wr_singlescale
save @m.xn0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
dc vd 0.1 3.3 0.005 vg 0.6 3.3 0.3
wrdata nfet.txt @m.xn0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
destroy all
save @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
dc vdp -0.1 -3.3 -0.005 vgp -0.6 -3.3 -0.3
wrdata pfet.txt @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
.endc
.end
"""


def test_drain_grid_interpolates_the_current_within_two_percent(tmp_path):
    spice.batch(GRID_DECK.format(library=LIBRARY), tmp_path, "grid")

    gates = np.round(0.6 + 0.3 * np.arange(10), 3)
    fine = np.round(0.1 + 0.005 * np.arange(641), 3)
    on_grid = np.array([int(np.flatnonzero(np.isclose(fine, value))[0]) for value in sweep.DRAIN])
    worst = (0.0, None)
    for device in ("nfet", "pfet"):
        raw = np.loadtxt(tmp_path / f"{device}.txt")
        current = np.abs(raw[:, 1:]).reshape(len(gates), len(fine), 2)
        rows = []
        for index, length in enumerate((0.5, 8.0)):
            for drain_index, drain in zip(on_grid, sweep.DRAIN):
                for gate_index, gate in enumerate(gates):
                    rows.append([length, 0.0, drain, gate, current[gate_index, drain_index, index]] + [1.0] * 6)
        table = Table("grid", device, "tt", 27, 10.0, (0.5, 8.0), (0.0,), sweep.DRAIN, gates, np.array(rows))
        for index, length in enumerate((0.5, 8.0)):
            for gate_index, gate in enumerate(gates):
                for drain_index, drain in enumerate(fine):
                    direct = current[gate_index, drain_index, index]
                    error = abs(table.point(length, gate, drain)["id"] / direct - 1)
                    if error > worst[0]:
                        worst = (error, (device, length, gate, drain))
    print(f"worst error of the VDS grid: {worst[0] * 100:.2f} % at {worst[1]}")
    assert worst[0] < 0.02
