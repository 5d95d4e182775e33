"""The OTA layout generator."""

import json
from pathlib import Path

import pytest

from clue import design
from clue.layout import geometry, ota

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ota.toml"


@pytest.fixture(scope="module")
def built():
    sizes = design.load(DESIGN)
    drawing, declaration = ota.build(sizes)
    return sizes, drawing, declaration


def slots(drawing, device):
    return [slot for slot in drawing.devices if slot.device == device and not slot.dummy]


def test_every_unit_is_placed_once(built):
    sizes, drawing, _ = built
    for name, device in sizes.devices.items():
        assert len(slots(drawing, name)) == device.units, name
    names = [slot.name for slot in drawing.devices]
    assert len(names) == len(set(names))


def test_dummies_are_declared_one_per_finger(built):
    _, drawing, declaration = built
    dummies = [slot for slot in drawing.devices if slot.dummy]
    assert len(declaration["dummies"]) == sum(slot.fingers for slot in dummies)
    assert {entry["row"] for entry in declaration["dummies"]} == {1, 4, 5}
    for slot in dummies:
        assert set(slot.stripes) == {slot.gate} and slot.gate == ota.RAILS[slot.type]


def test_dummies_close_both_ends_of_each_matched_array(built):
    _, drawing, _ = built
    for group in ("M4M5", "quad", "M10M11"):
        for line in {slot.y for slot in drawing.devices if slot.group == group}:
            row = sorted((slot for slot in drawing.devices if slot.group == group and slot.y == line), key=lambda s: s.x)
            assert row[0].dummy and row[-1].dummy, group
            assert not any(slot.dummy for slot in row[1:-1]), group


def order(drawing, a, b, y=None):
    picked = [slot for slot in drawing.devices if slot.device in (a, b) and not slot.dummy and (y is None or slot.y == y)]
    return "".join("A" if slot.device == a else "B" for slot in sorted(picked, key=lambda slot: slot.x))


def test_folding_sources_and_mirror_interleave_abba(built):
    design, drawing, _ = built
    for first, second in (("M4", "M5"), ("M10", "M11")):
        assert order(drawing, first, second) == "ABBA" * (design[first].units // 2)


def test_input_pair_is_a_common_centroid_quad(built):
    _, drawing, _ = built
    lines = sorted({slot.y for slot in slots(drawing, "M1")}, reverse=True)
    assert len(lines) == 2
    assert order(drawing, "M1", "M2", lines[0]) == "ABBA"
    assert order(drawing, "M1", "M2", lines[1]) == "BAAB"
    for axis in ("x", "y"):
        first = sum(getattr(slot, axis) for slot in slots(drawing, "M1")) / 4
        second = sum(getattr(slot, axis) for slot in slots(drawing, "M2")) / 4
        assert first == pytest.approx(second, abs=geometry.GRID), axis


def test_cascodes_are_mirrored_about_the_centre_line(built):
    _, drawing, _ = built
    for left, right in (("M6", "M7"), ("M8", "M9")):
        xs = sorted(slot.x for slot in slots(drawing, left))
        mirrored = sorted(-slot.x for slot in slots(drawing, right))
        assert xs == pytest.approx(mirrored, abs=geometry.GRID)


def test_pfets_sit_in_the_wells_and_mb6_among_them(built):
    _, drawing, declaration = built
    wells = [rect for rect in drawing.paint if rect.layer == "nwell"]
    assert len(wells) == 1
    well = wells[0]
    for slot in drawing.devices:
        inside = well.y2 <= slot.y <= well.y1 if well.y1 > well.y2 else well.y1 <= slot.y <= well.y2
        assert inside == (slot.type == "pfet"), slot.name
    assert slots(drawing, "MB6")[0].type == "pfet"


def test_each_row_has_a_closed_ring_of_the_right_tap(built):
    _, drawing, declaration = built
    rings = declaration["rings"]
    assert [ring["kind"] for ring in rings] == ["ntap", "ntap", "ptap", "ptap", "ptap"]
    for ring in rings:
        x1, top, x2, bottom = ring["centre_line"]
        assert x1 < x2 and bottom < top
    for slot in drawing.devices:
        holding = [ring for ring in rings if ring["centre_line"][3] < slot.y < ring["centre_line"][1]]
        assert len(holding) == 1, slot.name
        x1, _, x2, _ = holding[0]["centre_line"]
        assert x1 < slot.x - slot.outline().half_width and slot.x + slot.outline().half_width < x2


def test_every_port_is_labelled_on_metal3(built):
    _, drawing, _ = built
    labels = {net: rect for net, rect in drawing.labels}
    assert set(labels) == set(ota.PORTS)
    assert all(rect.layer == "metal3" for rect in labels.values())


def test_nothing_above_metal3(built):
    _, drawing, _ = built
    layers = {rect.layer for rect in [*drawing.paint, *drawing.contacts]}
    assert not layers & {"metal4", "metal5", "via3", "via4"}


def test_matched_trunks_sit_at_equal_distances_from_the_centre():
    trunks = ota.trunk_positions()
    assert len(set(trunks.values())) == len(trunks)
    for left, right in (("INP", "INN"), ("FOLDA", "FOLDB"), ("NMIR", "OUT"), ("SRCA", "SRCB")):
        assert trunks[left] == pytest.approx(-trunks[right])


def test_every_shape_is_on_the_grid(built):
    _, drawing, _ = built
    shapes = [*drawing.paint, *drawing.contacts]
    print(f"{len(shapes)} shapes")
    assert len(shapes) > 1000
    for rect in shapes:
        for value in (rect.x1, rect.y1, rect.x2, rect.y2):
            assert geometry.units(value) * geometry.GRID == pytest.approx(value, abs=1e-9)
    for slot in drawing.devices:
        assert geometry.units(slot.x) * geometry.GRID == pytest.approx(slot.x, abs=1e-9)


def test_off_grid_length_fails():
    with pytest.raises(geometry.LayoutError, match="off the"):
        geometry.units(0.0025)


def test_overlapping_spans_take_two_tracks_and_apart_ones_share():
    spans = [geometry.Span("A", 0, 5, -1, 1), geometry.Span("B", 4, 9, -1, 1), geometry.Span("C", 10, 12, -1, 1)]
    geometry.assign_tracks(spans, [-0.8, 0.0, 0.8])
    assert spans[0].track != spans[1].track
    assert spans[2].track == spans[0].track or spans[2].track == spans[1].track


def test_span_with_no_free_track_fails():
    spans = [geometry.Span("A", 0, 5, 0, 0), geometry.Span("B", 1, 2, 0, 0)]
    with pytest.raises(geometry.LayoutError, match="no free track for net"):
        geometry.assign_tracks(spans, [0.0, 0.8])


def test_quad_needs_four_units_per_side(changed_design):
    path = changed_design("M1", "units", "3")
    with pytest.raises(geometry.LayoutError, match="multiple of four"):
        ota.build(design.load(path))


def test_script_places_and_checks_every_device(tmp_path):
    script, declared = ota.write(DESIGN, tmp_path / "ota.tcl", tmp_path / "ota.layout.json")
    text = script.read_text()
    assert text.count("getcell ") == text.count("identify ")
    assert "instance list children" in text and "exit 1" in text
    assert text.count("port make") == len(ota.PORTS)
    assert json.loads(declared.read_text())["cell"] == "ota"
