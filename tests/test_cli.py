"""Tests of the clue command line."""

import argparse
import subprocess
import sys
from pathlib import Path

import pytest

from clue import cli, design

ROOT = Path(__file__).resolve().parents[1]


def clue(*words):
    """Run clue as a user does and return its exit status and its standard error."""
    result = subprocess.run([sys.executable, "-m", "clue.cli", *words], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, result.stderr


def layout(path, tmp_path):
    return clue("layout", "--design", str(path), "--out", str(tmp_path / "ota.tcl"),
                "--declared", str(tmp_path / "ota.layout.json"))


def test_the_committed_design_lays_out(tmp_path):
    status, error = layout(ROOT / "design" / "ota.toml", tmp_path)
    assert status == 0 and error == ""


MIRROR = design.load(ROOT / "design" / "ota.toml")["M10"].units
FOLD = design.load(ROOT / "design" / "ota.toml")["M4"].units


@pytest.mark.parametrize("device, key, value, words", [
    ("M10", "units", str(MIRROR + 1),
     f"M10 has {MIRROR + 1} units and M11 {MIRROR}; interleaving them ABBA needs equal, even numbers"),
    ("M11", "units", str(MIRROR + 1),
     f"M10 has {MIRROR} units and M11 {MIRROR + 1}; interleaving them ABBA needs equal, even numbers"),
    ("M4", "units", str(FOLD - 1), f"M4 has {FOLD - 1} units and M5 {FOLD}"),
    ("MB5", "w", "1.2", "line 1b: no free track for net VPB2 of MB5 over"),
    ("MB6", "w", "1.2", "no free track for net VNB2 of MB6 over"),
    ("M1", "units", "6", "M1 has 6 units; the common-centroid quad needs a multiple of four"),
    ("M3", "units", "4", "M3 has 4 units; it needs five or more"),
    ("M6", "w", "10.003", "M6: w = 10.003 um is off the 0.005 um grid"),
])
def test_a_design_that_cannot_be_laid_out_gives_one_line_naming_the_device(changed_design, tmp_path, device, key,
                                                                            value, words):
    status, error = layout(changed_design(device, key, value), tmp_path)
    assert status == 2
    assert "Traceback" not in error
    assert len(error.strip().splitlines()) == 1
    assert error.startswith("clue layout: ") and words in error


def test_a_missing_design_gives_one_line(tmp_path):
    status, error = layout(tmp_path / "absent.toml", tmp_path)
    assert status == 2 and "Traceback" not in error and "no such design file" in error


def test_every_option_of_every_command_has_help():
    parser = cli.build_parser()
    commands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    bare = [f"clue {action.dest}" for action in commands._choices_actions if not action.help]
    for name, command in commands.choices.items():
        bare += [f"clue {name} {action.option_strings[0]}" for action in command._actions
                 if action.option_strings and not action.help]
    print(f"{len(commands.choices)} commands")
    assert bare == []
