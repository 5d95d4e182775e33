"""The guard-ring and dummy check."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from clue import cli, design
from clue.layout import check, ota
from clue.layout.check import LayoutCheckError
from clue.layout.plan import PlanError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
PLAN = CASES / "plan.toml"
BLOCK = ROOT / "build" / "ota" / "ota.gds"
DESIGN = ROOT / "design" / "ota.toml"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_cases")
    result = subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(folder)], capture_output=True,
                            text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    return folder


def run(path, plan=PLAN, cell="ota"):
    lines = []
    result = check.check(path, plan, cell, say=lines.append)
    print("\n".join(lines))
    return result, lines


def ends(result):
    return sorted((island.row, island.line, "left" if island.x < 0 else "right", island.type, island.fingers)
                  for island in result.dummies)


# Clean cases, with each limit that a faulty case below crosses just met

@pytest.mark.parametrize("name", ["clean", "clean_reversed", "unit_moved_under_grid", "ntap_well_flush",
                                  "ptap_well_abutting", "ring_implant_flush", "other_implant_abutting"])
def test_clean_case_passes(cases, name):
    result, lines = run(cases / f"{name}.gds")
    assert result.passed, result.problems
    assert [(ring.kind, ring.closed, ring.nets) for ring in result.rings] == [
        ("n-tap", True, ("VDD",)), ("p-tap", True, ("VSS",))]
    assert ends(result) == [(1, "1a", "left", "pfet", 2), (1, "1a", "right", "pfet", 2),
                            (2, "2a", "left", "nfet", 1), (2, "2a", "right", "nfet", 1)]
    assert re.match(r"check-layout: PASS in [0-9.]+ s, 2 rings and 4 dummies in ", lines[-1])


# Faulty cases: the message that names the ring or dummy, and how many problems in all

FAULTS = {
    "ring_gap": (r"^row 1: the n-tap ring is broken, gap at \(3\.000, -0\.250\)", 1),
    "ring_gap_wide": (r"^row 1: the n-tap ring is broken, gap at \(3\.000, -0\.248\)", 1),
    "ring_missing": (r"^row 2: no ring round the devices at x -4\.700 to 4\.700, y -25\.000 to -23\.000, "
                     r"plan has a p-tap ring$", 1),
    "ring_wrong_kind": (r"^row 2: the ring is n-tap, plan has p-tap", 2),
    "ring_no_contacts": (r"^row 2: no licon within 1 um of the ring near \(-11\.650, ", 2),
    "dummy_gate_on_signal": (r"^row 1 line 1a: untied dummy at the right end, pfet, 2 fingers at "
                             r"\(4\.400, -5\.000\), gates on SIG, S/D on VDD$", 1),
    "dummy_missing": (r"^row 2 line 2a: 0 dummies at the right end, plan has 1 \(1 missing\)$", 1),
    "dummy_extra": (r"^row 2 line 2a: 2 dummies at the left end, plan has 1 \(1 extra\)$", 1),
    "dummy_in_unlisted_line": (r"^row 1 line 1b: 1 dummy at the right end, plan has 0 \(1 extra\)$", 1),
    "unit_moved": (r"^row 2 line 2a: unit off the array's pitch, gap of 1\.200 um between \(-1\.300, -24\.000\) "
                   r"and \(1\.500, -24\.000\), where the others are 1\.000 um$", 2),
    "unit_moved_one_grid": (r"^row 2 line 2a: unit off the array's pitch, gap of 0\.995 um ", 2),
    "gate_shorted_to_rail": (r"^row 2 line 2a: 2 devices from \(-1\.300, -23\.200\) to \(1\.300, -23\.200\) have "
                             r"their gates on VSS and S/D on \$\d+, so their gate net is shorted to VSS$", 1),
    "ntap_outside_well": (r"^row 1: part of the n-tap ring lies outside nwell, near \(11\.898, -8\.000\)$", 1),
    "ptap_inside_well": (r"^row 2: part of the p-tap ring lies in nwell, near \(11\.898, -23\.700\)$", 1),
    # li1 and met1 of the clean case end flush with the tap
    "li1_short": (r"^row 1: li1 does not cover the ring near \(11\.898, -8\.000\)$", 1),
    "met1_short": (r"^row 1: met1 does not cover the ring near \(11\.898, -8\.000\)$", 1),
    "ring_implant_short": (r"^row 1: part of the ring lacks nsdm, near \(11\.898, -8\.000\)$", 1),
    "ring_no_implant": (r"^row 1: the ring is under neither nsdm nor psdm$", 2),
    "dummy_pfet_on_vss": (r"^row 1 line 1a: dummy at the right end tied to the wrong rail, pfet, 2 fingers at "
                          r"\(4\.400, -5\.800\), gates on VSS, S/D on VSS$", 1),
    "dummy_nfet_on_vdd": (r"^row 2 line 2a: dummy at the left end tied to the wrong rail, nfet, 1 finger at "
                          r"\(-3\.900, -24\.800\), gates on VDD, S/D on VDD$", 1),
    "dummy_on_centre": (r"^row 1 line 1b: dummy on the centre line at \(0\.000, -12\.400\)$", 1),
    "dummy_beside_centre": (r"^row 1 line 1b: 1 dummy at the right end, plan has 0 \(1 extra\)$", 1),
    "device_outside_ring": (r"^pfet at \(14\.000, -11\.600\) lies outside the ring beside it \(n-tap, "
                            r"x -11\.900 to 11\.900, y -16\.000 to 0\.000\)$", 1),
}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_faulty_case_fails_and_names_the_fault(cases, name):
    pattern, count = FAULTS[name]
    result, lines = run(cases / f"{name}.gds")
    assert not result.passed
    assert any(re.search(pattern, problem) for problem in result.problems), \
        result.problems
    assert len(result.problems) == count, result.problems
    assert lines[-1].startswith("check-layout: FAIL")


def test_missing_ring_leaves_its_dummies_counted(cases):
    result, _ = run(cases / "ring_missing.gds")
    assert [ring.kind for ring in result.rings] == ["n-tap"]
    assert result.rows[1].ring is None
    assert ends(result)[2:] == [(2, "2a", "left", "nfet", 1), (2, "2a", "right", "nfet", 1)]


def test_other_row_order_in_the_plan_fails(cases, tmp_path):
    plan = tmp_path / "swapped.toml"
    text = PLAN.read_text().replace('ring = "n-tap"', 'ring = "x"').replace('ring = "p-tap"', 'ring = "n-tap"')
    plan.write_text(text.replace('ring = "x"', 'ring = "p-tap"'))
    result, _ = run(cases / "clean.gds", plan)
    assert "row 1: the ring is n-tap, plan has p-tap, at x -11.900 to 11.900, y -16.000 to 0.000" in result.problems
    assert "row 2: the ring is p-tap, plan has n-tap, at x -11.900 to 11.900, y -28.400 to -19.000" in result.problems


def test_line_count_against_the_plan(cases, tmp_path):
    plan = tmp_path / "one_line.toml"
    plan.write_text(PLAN.read_text().replace('lines = ["1a", "1b"]', 'lines = ["1a"]'))
    result, _ = run(cases / "clean.gds", plan)
    assert result.problems == ["row 1: 2 lines of devices found, plan has 1 (1a)"]


# Inputs that stop the check

def test_missing_gds_names_the_file(tmp_path):
    with pytest.raises(LayoutCheckError, match=r"absent\.gds: no such GDS file"):
        run(tmp_path / "absent.gds")


def test_empty_gds_names_the_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(LayoutCheckError, match=r"empty\.gds: the GDS file is empty"):
        run(path)


def test_text_file_is_not_a_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    with pytest.raises(LayoutCheckError, match=r"garbled\.gds: not a GDS file"):
        run(path)


def test_truncated_gds_names_the_file(cases, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((cases / "clean.gds").read_bytes()[:3000])
    with pytest.raises(LayoutCheckError, match=r"truncated\.gds: the GDS cannot be read"):
        run(path)


def test_gds_without_the_top_cell(cases):
    with pytest.raises(LayoutCheckError, match=r"clean\.gds: no cell amp in the GDS \(its top cells: ota\)"):
        run(cases / "clean.gds", cell="amp")


def test_island_of_pfets_and_nfets_is_refused(cases):
    with pytest.raises(LayoutCheckError, match=r"mixed_island\.gds: the diffusion at x -5\.700 to -3\.100, "
                                               r"y -6\.000 to -4\.000 holds both pfets and nfets$"):
        run(cases / "mixed_island.gds")


def test_gds_without_labels(cases):
    with pytest.raises(LayoutCheckError, match=r"no_labels\.gds: no VDD or VSS label on metal3 in cell ota"):
        run(cases / "no_labels.gds")


def test_label_on_no_metal(tmp_path, cases):
    layout = db.Layout()
    layout.read(str(cases / "clean.gds"))
    top = layout.cell("ota")
    texts = top.shapes(layout.layer(70, 5))
    texts.clear()
    texts.insert(db.DText("VDD", db.DTrans(0, 40)))
    texts.insert(db.DText("VSS", db.DTrans(0, 40)))
    path = tmp_path / "floating.gds"
    layout.write(str(path))
    with pytest.raises(LayoutCheckError, match=r"floating\.gds: the VDD label is on no metal3 shape"):
        run(path)


def test_design_without_a_layout_table(cases, tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text("[reference]\nibias_ua = 10\n")
    with pytest.raises(PlanError, match=r"bare\.toml: no \[layout\] table"):
        run(cases / "clean.gds", path)


# Command line

def test_command_returns_the_verdict(cases, capsys):
    assert cli.main(["check-layout", "--gds", str(cases / "clean.gds"), "--design", str(PLAN)]) == 0
    assert cli.main(["check-layout", "--gds", str(cases / "ring_gap.gds"), "--design", str(PLAN)]) == 1
    assert re.search(r"check-layout: FAIL in [0-9.]+ s, 1 problem in .*ring_gap\.gds, the first: row 1: ",
                     capsys.readouterr().out)


def test_command_fails_on_a_missing_gds(tmp_path, capsys):
    assert cli.main(["check-layout", "--gds", str(tmp_path / "absent.gds"), "--design", str(PLAN)]) == 2
    assert "absent.gds: no such GDS file" in capsys.readouterr().err


# Limits and orderings

@pytest.mark.parametrize("start, bare", [(0.95, False), (1.05, True)])
def test_contact_reach_at_a_ring_end(start, bare):
    ring = db.Region(db.Box(0, 0, 10000, 500))
    first, last = round(start * 1000), 10000 - round(start * 1000) - 170
    cuts = db.Region()
    for x in [*range(first, last, 340), last]:
        cuts.insert(db.Box(x, 165, x + 170, 335))
    assert check.uncovered(ring, cuts, round(check.CONTACT_REACH * 1000)).is_empty() is not bare


def island(x, y, height=2.0, kind="pfet"):
    return check.Island(kind, db.DBox(x - 1, y - height / 2, x + 1, y + height / 2), 1, frozenset({"VDD"}),
                        frozenset({"VDD"}))


@pytest.mark.parametrize("reverse", [False, True])
def test_lines_are_ordered_from_the_top_down(reverse):
    islands = [island(-3, 10), island(3, 10.5, 4), island(0, 4), island(5, 3.5)]
    lines = check.cluster_lines(islands[::-1] if reverse else islands)
    assert [[item.x for item in line] for line in lines] == [[-3, 3], [0, 5]]


@pytest.mark.parametrize("reverse", [False, True])
def test_rows_are_ordered_from_the_top_down(reverse):
    rows = [check.FoundRow(None, [island(0, -20)]), check.FoundRow(None, [island(0, 5)]),
            check.FoundRow(None, [island(0, -3)])]
    ordered = check.order_rows(rows[::-1] if reverse else rows)
    assert [row.islands[0].y for row in ordered] == [5, -3, -20]


def frame(size, width=500):
    outer = db.Box(-size, -size, size, size)
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


@pytest.mark.parametrize("reverse", [False, True])
def test_devices_go_to_the_innermost_of_nested_rings(reverse):
    rings = [check.Ring("p-tap", frame(20000).bbox().to_dtype(0.001), 1, frame(20000).holes()),
             check.Ring("n-tap", frame(10000).bbox().to_dtype(0.001), 1, frame(10000).holes())]
    rows = check.build_rows(rings[::-1] if reverse else rings, [island(0, 0)], 0.001, [])
    assert [(row.ring.kind, len(row.islands)) for row in rows] == [("p-tap", 0), ("n-tap", 1)]


@pytest.mark.parametrize("x, y, inside, beside", [
    (9.495, 0.0, True, False), (9.5, 0.0, True, False), (9.505, 0.0, False, True),
    (12.0, 10.0, False, True), (12.0, 10.005, False, False),
])
def test_a_device_goes_by_its_centre_into_or_beside_a_ring(x, y, inside, beside):
    ring = check.Ring("n-tap", frame(10000).bbox().to_dtype(0.001), 1, frame(10000).holes())
    problems = []
    rows = check.build_rows([ring], [island(x, y)], 0.001, problems)
    print(problems)
    assert len(next(row for row in rows if row.ring is ring).islands) == inside
    expected = [f"pfet at ({x:.3f}, {y:.3f}) lies outside the ring beside it "
                f"(n-tap, x -10.000 to 10.000, y -10.000 to 10.000)"] if beside else []
    assert problems == expected
    assert len(rows) == 1 + (not inside and not beside)


@pytest.mark.parametrize("split, kind, stray", [(0.7, "n-tap", "psdm"), (0.3, "p-tap", "nsdm")])
def test_ring_kind_follows_the_implant_over_most_of_it(split, kind, stray):
    tap = frame(10000)
    edge = round(-10000 + 20000 * split)
    regions = {"tap": tap, "li1": tap, "met1": tap, "licon": tap, "mcon": tap, "nwell": db.Region(),
               "nsdm": db.Region(db.Box(-11000, -11000, edge, 11000)),
               "psdm": db.Region(db.Box(edge, -11000, 11000, 11000))}
    ring = check.make_ring(tap, tap, regions, {}, 0.001)
    assert ring.kind == kind
    assert any(f"part of the ring is under {stray}" in problem for problem in ring.problems), ring.problems


@pytest.mark.parametrize("kind, gates, diffusions, expected", [
    ("pfet", {"VDD"}, {"VDD"}, "dummy"),
    ("nfet", {"VSS"}, {"VSS"}, "dummy"),
    ("pfet", {"SIG"}, {"VDD"}, "untied"),
    ("nfet", {"VSS"}, {"VSS", "$3"}, "untied"),
    ("pfet", {"VSS"}, {"VSS"}, "other rail"),
    ("nfet", {"SIG"}, {"VSS", "OUT"}, "active"),
    ("pfet", {"SIG"}, {"OUT", "$3"}, "active"),
])
def test_islands_are_classified_by_their_nets(kind, gates, diffusions, expected):
    item = check.Island(kind, db.DBox(0, 0, 1, 1), 1, frozenset(gates), frozenset(diffusions))
    assert check.classify(item) == expected


# Matched arrays

def unit(x, device="A", kind="active", width=2.0, fingers=1, y=0.0):
    """An island of one unit; the device letter picks its drain net."""
    nets = frozenset({"VSS"}) if kind == "dummy" else frozenset({"VSS", f"DRAIN_{device}"})
    gates = frozenset({"VSS"}) if kind == "dummy" else frozenset({"G"})
    item = check.Island("nfet", db.DBox(x - width / 2, y - 1, x + width / 2, y + 1), fingers, gates, nets)
    item.kind = kind
    return item


def line_of(pattern, pitch=3.0, shift=None):
    """Units in a row at one pitch, centred on x = 0, with a dummy at each end; shift moves one unit."""
    letters = ["D", *pattern, "D"]
    start = -(len(letters) - 1) * pitch / 2
    items = []
    for index, letter in enumerate(letters):
        x = start + index * pitch + (shift[1] if shift and shift[0] == index else 0.0)
        items.append(unit(x, kind="dummy") if letter == "D" else unit(x, letter))
    return items


def quiet(text):
    pass


@pytest.mark.parametrize("pattern, arrangement", [
    ("ABBA", "interleaved"), ("BAAB", "interleaved"), ("ABBAABBA", "interleaved"),
    ("AABB", "mirrored"), ("BBAA", "mirrored"), ("AAABBB", "mirrored"),
])
def test_a_symmetric_array_passes(pattern, arrangement):
    assert check.symmetry(line_of(pattern), arrangement, quiet) == []


@pytest.mark.parametrize("pattern, arrangement, words", [
    ("AABB", "interleaved", "not interleaved"), ("BBAA", "interleaved", "not interleaved"),
    ("ABBA", "mirrored", "not mirrored"), ("BAAB", "mirrored", "not mirrored"),
    ("ABAB", "interleaved", "not interleaved"), ("BABA", "interleaved", "not interleaved"),
])
def test_the_wrong_arrangement_fails_in_either_order(pattern, arrangement, words):
    problems = check.symmetry(line_of(pattern), arrangement, quiet)
    print(problems)
    assert problems and all(words in problem for problem in problems)


@pytest.mark.parametrize("shift, fails", [(0.0, False), (0.004, False), (0.005, True), (-0.005, True),
                                          (0.2, True), (-0.2, True)])
def test_an_inner_unit_moved_fails_from_one_grid_step(shift, fails):
    problems = check.symmetry(line_of("ABBAABBA", shift=(3, shift)), "interleaved", quiet)
    print(problems)
    assert bool(problems) is fails
    if fails:
        assert any("unit off its mirror image" in problem for problem in problems)
        assert sum("unit off the array's pitch" in problem for problem in problems) == 2


def test_a_unit_unlike_its_mirror_image_fails():
    items = line_of("ABBAABBA")
    items[3] = unit(items[3].x, "B", width=2.5)
    problems = check.symmetry(items, "interleaved", quiet)
    assert any("unit unlike its mirror image" in problem for problem in problems), problems


def test_an_array_without_units_fails():
    assert check.symmetry([unit(-3, kind="dummy"), unit(3, kind="dummy")], "interleaved", quiet) == [
        "no units of the matched pair between its dummies"]


@pytest.mark.parametrize("reverse", [False, True])
def test_the_array_lies_between_the_outer_dummies(reverse):
    # Tail units flank the quad outside its dummies, as in lines 4a and 4b
    items = [unit(-12, "T"), *line_of("ABBA"), unit(12, "T")]
    ordered = sorted(items[::-1] if reverse else items, key=lambda item: item.x)
    assert [item.x for item in check.array(ordered, 1, 1)] == [-7.5, -4.5, -1.5, 1.5, 4.5, 7.5]
    assert len(check.array(ordered, 0, 0)) == len(items)


def test_a_gate_on_the_rail_is_a_short_when_its_drain_is_shared():
    first, second = unit(-1, "A"), unit(1, "A")
    for item in (first, second):
        item.gates = frozenset({"VSS"})
    assert check.classify(first, [first, second]) == "shorted"
    assert check.classify(first, [first]) == "untied"


# The OTA block

def test_block_passes_with_its_planned_rings_and_dummies():
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing; `make layout` builds it")
    result, _ = run(BLOCK, DESIGN)
    assert result.passed, result.problems
    assert [ring.kind for ring in result.rings] == ["n-tap", "n-tap", "p-tap", "p-tap", "p-tap"]
    assert [ring.holes for ring in result.rings] == [2, 1, 1, 1, 1]
    assert all(ring.closed for ring in result.rings)
    # Each end dummy has the fingers of the device beside it
    sizes = design.load(DESIGN)
    fingers = {"1a": sizes["M4"].fingers, "4a": sizes["M1"].fingers, "4b": sizes["M1"].fingers,
               "5a": sizes["M10"].fingers}
    assert ends(result) == [
        (1, "1a", "left", "pfet", fingers["1a"]), (1, "1a", "right", "pfet", fingers["1a"]),
        (4, "4a", "left", "nfet", fingers["4a"]), (4, "4a", "right", "nfet", fingers["4a"]),
        (4, "4b", "left", "nfet", fingers["4b"]), (4, "4b", "right", "nfet", fingers["4b"]),
        (5, "5a", "left", "nfet", fingers["5a"]), (5, "5a", "right", "nfet", fingers["5a"]),
    ]


def block_with_tap_removed(tmp_path, box):
    """The block with its tap cut away inside box (um), written beside the test."""
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing; `make layout` builds it")
    layout = db.Layout()
    layout.read(str(BLOCK))
    top = layout.cell("ota")
    shapes = top.shapes(layout.layer(65, 44))
    tap = db.Region(shapes) - db.Region(db.DBox(*box).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(tap)
    path = tmp_path / "ota.gds"
    layout.write(str(path))
    return path


def test_block_with_a_ring_deleted_fails_for_its_row(tmp_path):
    # Cut away all tap within row 3's ring, whose centre line the declaration gives
    _, declaration = ota.build(design.load(DESIGN))
    left, top, right, bottom = next(ring for ring in declaration["rings"] if ring["row"] == 3)["centre_line"]
    result, _ = run(block_with_tap_removed(tmp_path, (left - 1, bottom - 0.3, right + 1, top + 0.3)), DESIGN)
    assert [ring.kind for ring in result.rings] == ["n-tap", "n-tap", "p-tap", "p-tap"]
    assert len(result.problems) == 1
    assert re.match(r"row 3: no ring round the devices at .*, plan has a p-tap ring$", result.problems[0])


def test_block_with_a_gap_in_a_ring_fails_at_the_gap(tmp_path):
    # Cut 1 um out of the bottom side of row 5's ring, whose centre line the declaration gives
    _, declaration = ota.build(design.load(DESIGN))
    bottom = next(ring for ring in declaration["rings"] if ring["row"] == 5)["centre_line"][3]
    result, _ = run(block_with_tap_removed(tmp_path, (30, bottom - 1, 31, bottom + 1)), DESIGN)
    assert result.problems == [f"row 5: the p-tap ring is broken, gap at (30.500, {bottom:.3f}) "
                               f"(x 30.000 to 31.000, y {bottom - 0.25:.3f} to {bottom + 0.25:.3f})"]


def test_block_with_an_m11_unit_moved_fails_on_its_mirror_image(tmp_path):
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing; `make layout` builds it")
    drawing, _ = ota.build(design.load(DESIGN))
    slot = next(slot for slot in drawing.devices if slot.name == "M11_3")
    layout = db.Layout()
    layout.read(str(BLOCK))
    top = layout.cell("ota")
    moved = [instance for instance in top.each_inst()
             if abs(instance.dcplx_trans.disp.x - slot.x) < 1e-3 and abs(instance.dcplx_trans.disp.y - slot.y) < 1e-3]
    assert len(moved) == 1
    moved[0].transform(db.DTrans(0.2, 0))
    path = tmp_path / "ota.gds"
    layout.write(str(path))
    result, _ = run(path, DESIGN)
    assert len(result.problems) == 4, result.problems
    assert sum("row 5 line 5a: unit off its mirror image" in problem for problem in result.problems) == 2
    assert sum("row 5 line 5a: unit off the array's pitch" in problem for problem in result.problems) == 2


def test_block_with_the_mirror_gate_on_vss_names_the_short(tmp_path):
    # Run metal1 from the gate pad of one M10 unit up to the p-tap ring above it
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing; `make layout` builds it")
    drawing, declaration = ota.build(design.load(DESIGN))
    slot = next(slot for slot in drawing.devices if slot.name == "M10_1")
    outline = slot.outline()
    pad = slot.y + outline.shift + outline.gate_contact
    ring_top = next(ring for ring in declaration["rings"] if ring["row"] == 5)["centre_line"][1]
    layout = db.Layout()
    layout.read(str(BLOCK))
    layout.cell("ota").shapes(layout.layer(68, 20)).insert(db.DBox(slot.x - 0.2, pad, slot.x + 0.2, ring_top))
    path = tmp_path / "ota.gds"
    layout.write(str(path))
    result, _ = run(path, DESIGN)
    assert len(result.problems) == 1, result.problems
    units = 2 * design.load(DESIGN)["M10"].units
    assert re.match(rf"row 5 line 5a: {units} devices from .* have their gates on VSS and S/D on \$\d+,\$\d+, "
                    r"so their gate net is shorted to VSS$", result.problems[0])


# The OTA block with a MIM at OUT

MIM_DESIGN = ROOT / "tests" / "cases" / "design" / "ota_mim.toml"
MAGICRC = Path("/opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc")


@pytest.fixture(scope="module")
def mim_block(tmp_path_factory):
    """The MIM design laid out by batch Magic, as `make layout` does it."""
    folder = tmp_path_factory.mktemp("mim_block")
    if shutil.which("magic") is None or not MAGICRC.is_file():
        pytest.fail("magic or the kit's magicrc is missing, so the MIM block cannot be built")
    ota.write(MIM_DESIGN, folder / "ota.tcl", folder / "ota.layout.json")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "ota.tcl"], cwd=folder,
                            capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0 and (folder / "ota.gds").is_file(), result.stderr
    said = re.search(r"cannot be parsed|unrecognized|unknown|no such|not found|error", result.stdout + result.stderr,
                     re.I)
    assert said is None, said
    return folder / "ota.gds"


def test_block_with_a_mim_passes_with_its_planned_rings_and_dummies(mim_block):
    result, lines = run(mim_block, MIM_DESIGN)
    assert result.passed, result.problems
    assert [ring.kind for ring in result.rings] == ["n-tap", "n-tap", "p-tap", "p-tap", "p-tap"]
    assert len(result.dummies) == 8
    assert not any("note: tap" in line for line in lines)


def test_mim_units_lie_where_the_generator_puts_them(mim_block):
    drawing, declaration = ota.build(design.load(MIM_DESIGN))
    rings = min(ring["centre_line"][0] for ring in declaration["rings"])
    layout = db.Layout()
    layout.read(str(mim_block))
    top = layout.cell("ota")

    def boxes(spec):
        region = db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
        found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        return sorted(tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
                      for box in found if box.left < rings)

    caps = boxes((89, 44))
    print(f"caps {caps}")
    assert caps == sorted(tuple(round(value, 3) for value in (cap.x1, cap.y1, cap.x2, cap.y2))
                          for cap in (mim.cap() for mim in drawing.mims))

    # Each top plate runs into its strap to OUT, and each bottom plate's contact column stands apart
    metal4 = boxes((71, 20))
    print(f"metal4 {metal4}")
    assert len(metal4) == 2 * len(drawing.mims)
    for mim in drawing.mims:
        plate = mim.top_plate()
        assert any(box[:2] == (round(plate.x1, 3), round(plate.y1, 3)) and box[2] > 0 for box in metal4), mim.name
        assert any(box[2] < plate.x1 and box[1] < plate.y1 and box[3] > plate.y2 for box in metal4), mim.name
    names = sorted(instance.cell.name for instance in top.each_inst() if instance.cell.name.startswith("ota_mim"))
    assert names == ["ota_mim_w20_l20"] * len(drawing.mims)
