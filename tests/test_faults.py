"""The planted faults still apply to the sources they damage."""

import ast
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_says_it_is_deliberate_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    # patch says "(offset N lines)" or "with fuzz N" when a hunk does not apply where it was cut
    assert not re.search(r"\(offset -?\d+ lines?\)|with fuzz \d", result.stdout)


def strict_xfail(function):
    for decorator in function.decorator_list:
        if isinstance(decorator, ast.Call) and ast.unparse(decorator.func) == "pytest.mark.xfail":
            strict = [keyword.value for keyword in decorator.keywords if keyword.arg == "strict"]
            if strict and getattr(strict[0], "value", None) is True:
                return True
    return False


def listings(name, configurations, tests):
    """The configurations that list a patch, and the tests marked xfail(strict=True) that name it in their body."""
    listed = [file for file, text in configurations.items() if f'patch = "tests/faults/{name}"' in text]
    misses = []
    for file, source in tests.items():
        if name not in source:
            continue
        for node in ast.walk(ast.parse(source)):
            if (isinstance(node, ast.FunctionDef) and node.name.startswith("test_") and strict_xfail(node)
                    and f'"{name}"' in ast.get_source_segment(source, node)):
                misses.append(f"{file}::{node.name}")
    return listed, misses


def accepted(listed, misses):
    """A caught fault is listed in exactly one configuration, and a listed miss is applied by xfail tests alone."""
    return (len(listed) == 1 and not misses) or (not listed and bool(misses))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_is_listed_in_the_signoff_configuration_or_as_a_miss(patch):
    configurations = {path.name: path.read_text() for path in sorted((ROOT / "signoff").glob("*.toml"))}
    tests = {path.name: path.read_text() for path in sorted((ROOT / "tests").glob("test_*.py"))}
    listed, misses = listings(patch.name, configurations, tests)
    print(f"{patch.name}: listed in {listed or 'no configuration'}, applied by {misses or 'no xfail test'}")
    assert accepted(listed, misses), f"{patch.name} is listed in {listed} and applied by the xfail tests {misses}"


MISS = """
import pytest


@pytest.mark.xfail({arguments})
def test_the_fault_is_caught(tmp_path):
    apply(tmp_path, "planted.patch")
"""
LISTED = 'patch = "tests/faults/planted.patch"'


@pytest.mark.parametrize("configurations, tests, expected", [
    ({"a.toml": LISTED, "b.toml": ""}, {}, True),
    ({"a.toml": ""}, {"test_a.py": MISS.format(arguments='strict=True, reason="no row"')}, True),
    ({"a.toml": ""}, {}, False),
    ({"a.toml": LISTED, "b.toml": LISTED}, {}, False),
    ({"a.toml": LISTED}, {"test_a.py": MISS.format(arguments='strict=True, reason="no row"')}, False),
    ({"a.toml": ""}, {"test_a.py": MISS.format(arguments='reason="no row"')}, False),
    ({"a.toml": ""}, {"test_a.py": MISS.format(arguments='strict=False, reason="no row"')}, False),
    ({"a.toml": ""}, {"test_a.py": MISS.replace("@pytest.mark.xfail({arguments})\n", "")}, False),
], ids=["one configuration", "one listed miss", "nowhere", "two configurations", "configuration and miss",
        "xfail not strict", "xfail strict false", "plain test"])
def test_a_patch_is_accepted_in_one_configuration_or_as_a_listed_miss(configurations, tests, expected):
    listed, misses = listings("planted.patch", configurations, tests)
    print(f"listed in {listed}, applied by {misses}")
    assert accepted(listed, misses) is expected


def test_tail_halved_fault_halves_the_tail_current_alone(tmp_path):
    from clue.sizing import predict

    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "ota.toml").write_text((ROOT / "design" / "ota.toml").read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "tail_halved.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    simulated = predict.simulate(tmp_path / "design" / "ota.toml", tmp_path / "op")
    tail, reference = simulated["M3"]["id"], simulated["MB1"]["id"]
    print(f"patched tail {tail * 1e6:.1f} uA, reference {reference * 1e6:.2f} uA, "
          f"MB2 {simulated['MB2']['id'] * 1e6:.2f} uA, M4 {simulated['M4']['id'] * 1e6:.1f} uA")
    # The design's I3 is 80 uA and I4 100 uA
    assert tail == pytest.approx(40e-6, rel=0.10)
    assert reference == pytest.approx(10e-6, rel=0.01)
    assert simulated["M4"]["id"] == pytest.approx(100e-6, rel=0.05)
