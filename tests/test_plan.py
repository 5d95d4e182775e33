"""Tests of the layout plan."""

import re
from pathlib import Path

import pytest

from clue import design
from clue.layout import ota, plan
from clue.layout.geometry import LayoutError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ota.toml"


def with_layout(tmp_path, old, new, count=1):
    text = DESIGN.read_text()
    assert old in text, old
    path = tmp_path / "ota.toml"
    path.write_text(text.replace(old, new, count))
    return path


def line_dummies(drawing, line):
    return sorted((slot for slot in drawing.devices if slot.dummy and slot.name.startswith(f"DUMMY_{line}")),
                  key=lambda slot: slot.x)


def test_the_committed_plan():
    loaded = plan.load(DESIGN)
    print(loaded.rows)
    assert [row.ring for row in loaded.rows] == ["n-tap", "n-tap", "p-tap", "p-tap", "p-tap"]
    assert [row.rail for row in loaded.rows] == ["VDD", "VDD", "VSS", "VSS", "VSS"]
    assert {name: (line.left, line.right, line.arrangement) for name, line in loaded.lines.items()} == {
        "1a": (1, 1, "interleaved"), "2": (0, 0, "mirrored"), "3": (0, 0, "mirrored"),
        "4a": (1, 1, "interleaved"), "4b": (1, 1, "interleaved"), "5a": (1, 1, "interleaved")}
    assert loaded.dummies("1b") == (0, 0)
    assert loaded.row_of("4b").number == 4


def test_the_design_file_carries_the_targets_plan():
    carried, given = plan.load(DESIGN), plan.load(ROOT / "design" / "ota_targets.toml")
    assert (carried.rows, carried.lines) == (given.rows, given.lines)


@pytest.mark.parametrize("old, new, words", [
    ('ring = "p-tap"', 'ring = "deep-n"', "ring must be one of"),
    ("number = 2\n", "number = 3\n", "numbered 3"),
    ("dummies = [1, 1]", "dummies = [1]", r"dummies must be \[left, right\]"),
    ("dummies = [1, 1]", "dummies = [1, -1]", "whole number of 0 or more"),
    ('name = "5a"', 'name = "6a"', "which no row holds"),
    ('lines = ["2"]', 'lines = ["2", "3"]', "named in two rows"),
    ('name = "4b"', 'name = "4a"', "listed twice"),
    ("[[layout.row]]", "[[layout.rows]]", "unknown key layout.rows"),
    ('arrangement = "mirrored"', 'arrangement = "common centroid"', "arrangement must be one of"),
    ('arrangement = "mirrored"\n', "", "arrangement must be one of"),
    ('devices = ["M6", "M7"]', 'devices = ["M6"]', "two devices of a matched pair"),
])
def test_a_bad_plan_fails(tmp_path, old, new, words):
    with pytest.raises(plan.PlanError, match=words):
        plan.load(with_layout(tmp_path, old, new))


def test_no_layout_table_fails(tmp_path):
    text = DESIGN.read_text()
    path = tmp_path / "ota.toml"
    path.write_text(text[:text.index("# Floorplan")])
    with pytest.raises(plan.PlanError, match="no \\[layout\\] table"):
        plan.load(path)
    with pytest.raises(LayoutError, match="no \\[layout\\] table"):
        ota.build(design.load(path))


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(plan.PlanError, match="no such design file"):
        plan.load(tmp_path / "none.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("[[layout.row]\nnumber = 1\n")
    with pytest.raises(plan.PlanError, match="garbled.toml"):
        plan.load(path)


def test_the_generator_draws_the_dummies_that_the_plan_asks_for(tmp_path):
    # Ask for two dummies at the left end of the mirror line and none at its right
    text = DESIGN.read_text()
    start = text.index('name = "5a"')
    path = tmp_path / "ota.toml"
    path.write_text(text[:start] + text[start:].replace("dummies = [1, 1]", "dummies = [2, 0]", 1))
    drawing, declaration = ota.build(design.load(path))
    dummies = line_dummies(drawing, "5A")
    print([slot.name for slot in dummies])
    assert [slot.name for slot in dummies] == ["DUMMY_5AL1", "DUMMY_5AL2"]
    mirror = sorted((slot for slot in drawing.devices if slot.group == "M10M11"), key=lambda slot: slot.x)
    assert mirror[0].dummy and mirror[1].dummy and not mirror[-1].dummy


def test_a_line_planned_without_dummies_gets_none(tmp_path):
    text = DESIGN.read_text()
    start = text.index('name = "1a"')
    path = tmp_path / "ota.toml"
    path.write_text(text[:start] + text[start:].replace("dummies = [1, 1]", "dummies = [0, 0]", 1))
    drawing, _ = ota.build(design.load(path))
    assert line_dummies(drawing, "1A") == []
    assert len(line_dummies(drawing, "5A")) == 2


def test_the_generator_draws_dummies_beside_the_cascodes_when_planned(tmp_path):
    text = DESIGN.read_text()
    start = text.index('name = "3"')
    path = tmp_path / "ota.toml"
    path.write_text(text[:start] + text[start:].replace("dummies = [0, 0]", "dummies = [1, 1]", 1))
    drawing, _ = ota.build(design.load(path))
    assert [slot.name for slot in line_dummies(drawing, "3")] == ["DUMMY_3L", "DUMMY_3R"]


def test_a_matched_line_dropped_from_the_plan_is_refused(tmp_path):
    text = DESIGN.read_text()
    entry = re.search(r'\[\[layout\.line\]\]\nname = "1a"\n.*?\n\n', text, re.S)
    path = tmp_path / "ota.toml"
    path.write_text(text[:entry.start()] + text[entry.end():])
    with pytest.raises(LayoutError, match="line 1a holds a matched array, so the \\[layout\\] table must list it"):
        ota.build(design.load(path))


@pytest.mark.parametrize("line, old, new", [("2", "mirrored", "interleaved"), ("5a", "interleaved", "mirrored")])
def test_the_generator_refuses_an_arrangement_that_it_does_not_draw(tmp_path, line, old, new):
    text = DESIGN.read_text()
    start = text.index(f'name = "{line}"')
    path = tmp_path / "ota.toml"
    path.write_text(text[:start] + text[start:].replace(f'arrangement = "{old}"', f'arrangement = "{new}"', 1))
    with pytest.raises(LayoutError, match=f"line {line} is {new} in the \\[layout\\] table, but the floorplan "
                                          f"draws it {old}"):
        ota.build(design.load(path))


def test_the_generator_refuses_a_plan_unlike_its_floorplan(tmp_path):
    # Row 3 holds the NMOS cascodes, so an n-tap ring there cannot be drawn
    path = with_layout(tmp_path, 'number = 3\nring = "p-tap"', 'number = 3\nring = "n-tap"')
    with pytest.raises(LayoutError, match="differ from the floorplan"):
        ota.build(design.load(path))
    path = with_layout(tmp_path, 'lines = ["4a", "4b"]', 'lines = ["4b", "4a"]')
    with pytest.raises(LayoutError, match="differ from the floorplan"):
        ota.build(design.load(path))


def test_dummies_on_a_line_without_a_matched_array_are_refused(tmp_path):
    path = with_layout(tmp_path, 'name = "4b"', 'name = "5b"')
    with pytest.raises(LayoutError, match="line 5b has no matched array"):
        ota.build(design.load(path))
