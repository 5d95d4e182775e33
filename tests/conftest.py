"""Shared helpers of the tests."""

from pathlib import Path

import pytest

DESIGN = Path(__file__).resolve().parents[1] / "design" / "ota.toml"


@pytest.fixture
def changed_design(tmp_path):
    """Write a copy of design/ota.toml with one line of one device's table replaced."""

    def change(device, old, new):
        text = DESIGN.read_text()
        start = text.index(f"[device.{device}]")
        path = tmp_path / "ota.toml"
        path.write_text(text[:start] + text[start:].replace(old, new, 1))
        return path

    return change
