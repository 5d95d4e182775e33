"""Shared helpers of the tests."""

import re
from pathlib import Path

import pytest

DESIGN = Path(__file__).resolve().parents[1] / "design" / "ota.toml"


@pytest.fixture
def changed_design(tmp_path):
    """Write a copy of design/ota.toml with one key of one device's table set to a new value."""

    def change(device, key, value):
        text = DESIGN.read_text()
        start = text.index(f"[device.{device}]")
        line = re.compile(rf"^{key} = .*$", re.M).search(text, start)
        assert line, f"no {key} in device.{device}"
        path = tmp_path / "ota.toml"
        path.write_text(text[:line.start()] + f"{key} = {value}" + text[line.end():])
        return path

    return change
