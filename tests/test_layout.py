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


def test_nothing_above_metal3_but_the_mim_straps(built):
    sizes, drawing, _ = built
    layers = [rect.layer for rect in [*drawing.paint, *drawing.contacts]]
    assert layers.count("metal4") == layers.count("via3") == sizes.output.mim_units
    assert not {"metal5", "via4"} & set(layers)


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


def test_script_writes_the_lef_with_every_port_and_its_direction(tmp_path):
    wanted = {
        "VDD": ("inout", "power"),
        "VSS": ("inout", "ground"),
        "INP": ("input", "signal"),
        "INN": ("input", "signal"),
        "OUT": ("output", "signal"),
        "IBIAS": ("input", "signal"),
    }
    assert sorted(wanted) == sorted(design.PORTS)
    script, _ = ota.write(DESIGN, tmp_path / "ota.tcl", tmp_path / "ota.layout.json")
    lines = script.read_text().splitlines()
    for net, (direction, use) in wanted.items():
        at = lines.index(f"label {net} c metal3")
        print(net, lines[at - 1], lines[at + 1:at + 4])
        assert lines[at - 1].startswith("box values ")
        assert lines[at + 1].startswith("port make ")
        assert lines[at + 2:at + 4] == [f"port class {direction}", f"port use {use}"], net
    assert lines.count("lef write ota -pinonly") == 1
    assert lines.index("gds write ota.gds") < lines.index("lef write ota -pinonly") < lines.index("quit -noprompt")


# MIM units at OUT

MIM_DESIGN = ROOT / "tests" / "cases" / "design" / "ota_mim.toml"


def mim_output(text, table):
    """The design text with its [output] table replaced by the given one, or taken out."""
    start = text.index("\n[output]\n") + 1
    end = text.index("\n\n", start) + 2
    return text[:start] + (table + "\n\n" if table else "") + text[end:]


@pytest.fixture(scope="module")
def mim_built():
    sizes = design.load(MIM_DESIGN)
    drawing, declaration = ota.build(sizes)
    return sizes, drawing, declaration


def test_every_mim_unit_is_placed_once_under_its_own_name(mim_built):
    sizes, drawing, declaration = mim_built
    units = sizes.output.mim_units
    print(f"{units} MIM units of {sizes.output.mim_w:g} x {sizes.output.mim_l:g} um")
    assert units >= 2
    assert [mim.name for mim in drawing.mims] == [f"CM_{k + 1}" for k in range(units)]
    assert [entry["name"] for entry in declaration["mims"]] == [mim.name for mim in drawing.mims]
    for entry in declaration["mims"]:
        assert (entry["model"], entry["top"], entry["bottom"]) == (design.MIM_MODEL, "OUT", "VSS")
        assert (entry["w"], entry["l"]) == (sizes.output.mim_w, sizes.output.mim_l)


def test_mim_units_stand_apart_left_of_the_rings_and_the_well(mim_built):
    _, drawing, declaration = mim_built
    plates = [mim.bottom_plate() for mim in drawing.mims]
    block = min(rect.x1 for rect in drawing.paint if rect.layer in ("nwell", "metal1"))
    for plate in plates:
        assert plate.x2 + ota.MIM_CLEAR <= block + 1e-9
        for ring in declaration["rings"]:
            assert plate.x2 < ring["centre_line"][0] - ring["width"] / 2
    for lower, upper in zip(plates, plates[1:]):
        assert upper.y1 - lower.y2 == pytest.approx(ota.MIM_GAP)
    for mim in drawing.mims:
        cap, top, plate = mim.cap(), mim.top_plate(), mim.bottom_plate()
        assert plate.x1 < cap.x1 and cap.x2 < plate.x2 and plate.y1 < cap.y1 and cap.y2 < plate.y2
        assert cap.x1 < top.x1 and top.x2 < cap.x2
        # The contact column of the bottom plate faces away from the block
        assert cap.x1 - plate.x1 > plate.x2 - cap.x2


def test_mim_plates_are_strapped_to_vss_and_out(mim_built):
    _, drawing, _ = mim_built
    trunks = ota.trunk_positions()
    vias = [rect for rect in drawing.contacts if rect.layer == "via3"]
    assert len(vias) == len(drawing.mims)
    for mim in drawing.mims:
        plate, top = mim.bottom_plate(), mim.top_plate()
        ground = [rect for rect in drawing.paint if rect.layer == "metal3" and rect.y1 == plate.y1
                  and rect.x1 < plate.x2 < rect.x2]
        lead = [rect for rect in drawing.paint if rect.layer == "metal4" and rect.y2 == top.y2
                and rect.x1 < top.x2 < rect.x2]
        assert len(ground) == 1 and len(lead) == 1, mim.name
        assert ground[0].x2 == pytest.approx(trunks["VSS"] + geometry.TRUNK_WIDTH / 2)
        assert lead[0].x1 < trunks["OUT"] < lead[0].x2
        assert lead[0].y1 > ground[0].y2
        assert any(via.x1 < trunks["OUT"] < via.x2 and lead[0].y1 < via.y1 and via.y2 < lead[0].y2 for via in vias)
        # Each strap must land on its own trunk, which reaches it
        for net, strap in (("VSS", ground[0]), ("OUT", lead[0])):
            trunk = next(rect for rect in drawing.paint if rect.layer == "metal3"
                         and rect.x1 < trunks[net] < rect.x2 and rect.y2 - rect.y1 > 20)
            assert trunk.y1 < (strap.y1 + strap.y2) / 2 < trunk.y2, (mim.name, net)


def test_mim_script_draws_places_and_checks_each_unit(tmp_path):
    script, declared = ota.write(MIM_DESIGN, tmp_path / "ota.tcl", tmp_path / "ota.layout.json")
    text = script.read_text()
    units = design.load(MIM_DESIGN).output.mim_units
    assert text.count("sky130::sky130_fd_pr__cap_mim_m3_1_draw") == 1
    assert text.count("getcell ota_mim_w20_l20 h child 0 0 parent ") == units
    assert text.count("getcell ") == text.count("identify ")
    wanted = next(line for line in text.splitlines() if line.startswith("set wanted"))
    wanted = wanted[wanted.index("{") + 1:wanted.index("}")].split()
    for k in range(units):
        assert f"identify CM_{k + 1}\n" in text and f"CM_{k + 1}" in wanted
    assert len(json.loads(declared.read_text())["mims"]) == units


def test_mim_only_adds_lines_to_the_script_of_the_same_sizes(tmp_path):
    plain = tmp_path / "plain.toml"
    plain.write_text(mim_output(MIM_DESIGN.read_text(), ""))
    with_mim = ota.script(ota.build(design.load(MIM_DESIGN))[0], "ota.toml").splitlines()
    without = ota.script(ota.build(design.load(plain))[0], "ota.toml").splitlines()
    print(f"{len(with_mim) - len(without)} lines added for the MIM")
    wanted = [line for line in without if not line.startswith("set wanted")]
    remaining = iter(with_mim)
    assert all(any(line == other for other in remaining) for line in wanted)


def test_no_mim_when_it_has_no_units(tmp_path):
    text = MIM_DESIGN.read_text()
    none, zero = tmp_path / "none.toml", tmp_path / "zero.toml"
    none.write_text(mim_output(text, ""))
    zero.write_text(mim_output(text, "[output]\nmim_units = 0\nleast_load_pf = 0.5"))
    scripts = []
    for path in (none, zero):
        drawing, declaration = ota.build(design.load(path))
        assert drawing.mims == [] and "mims" not in declaration
        assert not {rect.layer for rect in [*drawing.paint, *drawing.contacts]} & {"metal4", "via3"}
        scripts.append(ota.script(drawing, "ota.toml"))
    assert scripts[0] == scripts[1]
    assert "mim" not in scripts[0] and "CM_" not in scripts[0]


def test_mim_side_off_the_doubled_grid_fails(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text(mim_output(MIM_DESIGN.read_text(), "[output]\nmim_units = 1\nmim_w = 20.005\nmim_l = 20"))
    with pytest.raises(geometry.LayoutError, match=r"output\.mim_w = 20\.005 um .* off the 0\.005 um grid"):
        ota.build(design.load(path))
    path.write_text(mim_output(MIM_DESIGN.read_text(), "[output]\nmim_units = 1\nmim_w = 20.01\nmim_l = 20"))
    assert len(ota.build(design.load(path))[0].mims) == 1


@pytest.mark.parametrize("gap, fails", [(0.30, False), (0.295, True), (-1.0, True)])
def test_ground_strap_just_clear_of_the_next_trunk(gap, fails):
    drawing = ota.Drawing(mims=[geometry.Mim("CM_1", 20, 20, -100.0, 0.0)])
    trunks = {"VSS": 0.0, "NEXT": geometry.snap(geometry.TRUNK_WIDTH + gap), "OUT": 5.0}
    if fails:
        with pytest.raises(geometry.LayoutError, match="CM_1: its metal3 strap to VSS would cross or crowd the "
                                                       "NEXT trunk"):
            ota.strap_mims(drawing, trunks)
    else:
        assert len(ota.strap_mims(drawing, trunks)) == 1
