"""Tests of the design file."""

import tomllib
from pathlib import Path

import pytest

from clue import design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ota.toml"
CASES = Path(__file__).parent / "cases" / "design"


def edited(tmp_path, change):
    text = DESIGN.read_text()
    path = tmp_path / "ota.toml"
    path.write_text(change(text))
    return path


def test_committed_design_loads_every_device():
    sizes = design.load(DESIGN)
    assert set(sizes.devices) == set(design.OTA_DEVICES)
    assert sizes.ibias_ua == 10


def test_tail_is_eight_units_of_its_own_field_at_the_reference_size():
    sizes = design.load(DESIGN)
    tail, reference = sizes["M3"], sizes["MB1"]
    # I3 = 80 uA of the 10 uA reference
    assert tail.units == 8 and reference.units == 1
    assert (tail.w, tail.l, tail.fingers) == (reference.w, reference.l, reference.fingers)
    raw = tomllib.loads(DESIGN.read_text())
    assert "w" in raw["device"]["M3"], "the tail must carry its own width"


def test_folding_sources_are_ten_units_of_mb3():
    sizes = design.load(DESIGN)
    for name in ("M4", "M5"):
        assert sizes[name].units == 10
        assert (sizes[name].w, sizes[name].l) == (sizes["MB3"].w, sizes["MB3"].l)


def test_long_devices_keep_two_microns():
    sizes = design.load(DESIGN)
    for name in ("M3", "MB1", "M4", "M5", "MB3", "M10", "M11"):
        assert sizes[name].l >= 2.0, name


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file_fails_naming_the_file():
    with pytest.raises(design.DesignError, match="garbled.toml"):
        design.load(CASES / "garbled.toml")


def test_missing_device_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("[device.MB7]", "[unused.MB7]"))
    with pytest.raises(design.DesignError, match="no size for MB7"):
        design.load(path)


def test_unknown_device_fails(tmp_path):
    path = edited(tmp_path, lambda text: text + '\n[device.M12]\ntype = "nfet"\nw = 1.0\nl = 1.0\nfingers = 1\nunits = 1\n')
    with pytest.raises(design.DesignError, match="unknown device M12"):
        design.load(path)


def test_width_just_under_the_kit_minimum_fails(changed_design):
    path = changed_design("MB7", "w", "0.41")
    with pytest.raises(design.DesignError, match="under the kit"):
        design.load(path)


def test_width_at_the_kit_minimum_loads(changed_design):
    path = changed_design("MB7", "w", "0.42")
    assert design.load(path)["MB7"].w == 0.42


def test_fractional_unit_count_fails(changed_design):
    path = changed_design("M3", "units", "4.5")
    with pytest.raises(design.DesignError, match="whole number"):
        design.load(path)


def test_unknown_device_type_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace('type = "pfet"', 'type = "nokit_pfet"', 1))
    with pytest.raises(design.DesignError, match="type must be one of"):
        design.load(path)
