"""Tests of the ngspice runner and its figure reader."""

import os
import re
import stat

import pytest

from clue import spice
from clue.spice import SpiceError

# A log as ngspice prints it, with .meas results and the figures the deck echoes
LOG = """\
Note: No compatibility mode selected!
Circuit: * step bench, tt, 27 c, 3.3 v
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  2.54838e-06
No. of Data Rows : 3023
rise_from           =  1.007063e-06
m6_quiescent        =  7.742854e-05 from=  9.000000e-07 to=  1.000100e-06
m6_rising           =  3.103816e-05 at=  1.007622e-06
small_tau           =  6.01260e-09 from=  3.50050e-06 to=  3.99000e-06
delay               =  2.000000e-09 targ=  3.000000e-09 trig=  1.000000e-09
v(out) = 1.399710e+00
m6_quiescent = 7.74285E-05
slew_rise_v_us = 28.4
ugb_tau_mhz = 26.47
differential_db     =  6.582936e+01
xmb1_1_id = 1E-05
ngspice-45 done
"""


def test_figures_of_an_ordinary_log():
    found = spice.figures(LOG, "run.log")
    print(found)
    assert found == {"rise_from": 1.007063e-06, "m6_quiescent": 7.74285e-05, "slew_rise_v_us": 28.4,
                     "ugb_tau_mhz": 26.47, "differential_db": 65.82936, "xmb1_1_id": 1e-05}


@pytest.mark.parametrize("line, words", [
    ("vos_mv = -0.4 1.2", "cannot read 'vos_mv = -0.4 1.2' as one number"),
    ("vos_mv =", "cannot read 'vos_mv =' as one number"),
    ("note = fine", "cannot read 'note = fine' as one number"),
    ("ugb_tau_mhz = 26.47Error: no such vector", "cannot read 'ugb_tau_mhz = 26.47Error: no such vector'"),
    ("small_tau           =  nan from=  3.50050e-06 to=  3.99000e-06", "cannot read 'small_tau"),
    ("ugb_tau_mhz = nan", "'ugb_tau_mhz = nan' is not a finite number"),
    ("ugb_tau_mhz = -nan", "'ugb_tau_mhz = -nan' is not a finite number"),
    ("ugb_tau_mhz = inf", "'ugb_tau_mhz = inf' is not a finite number"),
    ("ugb_tau_mhz = -Inf", "'ugb_tau_mhz = -Inf' is not a finite number"),
    ("ugb_tau_mhz = 1e999", "'ugb_tau_mhz = 1e999' is not a finite number"),
], ids=["two numbers", "no number", "a word", "an error run on", "nan measure", "nan", "minus nan", "inf",
        "minus inf", "overflow"])
def test_a_figure_line_that_is_not_one_finite_number_fails(line, words):
    output = "slew_rise_v_us = 28.4\n" + line + "\nsettle_ns = 180\n"
    with pytest.raises(SpiceError, match=re.escape(f"step/run.log:2: {words}")):
        spice.figures(output, "step/run.log")


@pytest.mark.parametrize("first, second", [("26.47", "26.48"), ("26.48", "26.47"), ("2.647e+01", "-26.47")])
def test_a_figure_printed_twice_with_two_values_fails(first, second):
    output = f"ugb_tau_mhz = {first}\nslew_rise_v_us = 28.4\nugb_tau_mhz = {second}\n"
    words = f"run.log:3: 'ugb_tau_mhz = {second}' differs from 'ugb_tau_mhz = {first}' on line 1"
    with pytest.raises(SpiceError, match=re.escape(words)):
        spice.figures(output, "run.log")


def test_a_figure_printed_twice_with_one_value_reads():
    output = "ugb_tau_mhz = 26.47\nugb_tau_mhz          =  2.647000e+01\n"
    assert spice.figures(output, "run.log") == {"ugb_tau_mhz": 26.47}


def test_no_figures_read_as_none():
    assert spice.figures("Note: No compatibility mode selected!\nngspice-45 done\n", "run.log") == {}


# ngspice runner

def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("body, words", [
    ("exit 1", "exited with status 1"),
    ("echo 'Error: unknown subckt'", "ngspice said 'Error: unknown subckt'"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'", "Timestep too small"),
])
def test_spice_run_fails_on_a_failed_simulation(tmp_path, monkeypatch, body, words):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(SpiceError, match=words):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_spice_run_reads_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'vos_1 = -1.5e-3'; echo 'Doing analysis at TEMP = 27.000000'")
    assert spice.run("* deck\n.end\n", tmp_path / "run") == {"vos_1": -1.5e-3}


@pytest.mark.parametrize("body, words", [
    ("echo 'vos_1 = -1.5e-3'; echo 'vos_2 = nan'", "run.log:2: 'vos_2 = nan' is not a finite number"),
    ("echo 'vos_1 = -1.5e-3'; echo 'note = fine'", "run.log:2: cannot read 'note = fine'"),
])
def test_spice_run_fails_on_a_figure_it_cannot_read(tmp_path, monkeypatch, body, words):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(SpiceError, match=words):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_a_title_that_names_an_error_is_no_error():
    log = "Circuit: * leaky integrate-and-fire neuron, reset error and supply current\nrate = 1.0\n"
    assert spice.errors(log) == []


@pytest.mark.parametrize("line", ["Error: measure  t5  when(WHEN) : out of interval",
                                  " Circuit: error in the title's echo, indented, is taken as an error"])
def test_an_error_line_is_found(line):
    assert spice.errors(f"Circuit: * bench\n{line}\n") == [line.strip()]
