"""The planted faults still apply to the sources they damage."""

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


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_is_listed_in_the_signoff_configuration(patch):
    listed = [path for path in sorted((ROOT / "signoff").glob("*.toml"))
              if f'patch = "tests/faults/{patch.name}"' in path.read_text()]
    assert len(listed) == 1, f"{patch.name} is listed in {[path.name for path in listed]}"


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
