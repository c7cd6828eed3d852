import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_each_planted_fault_applies_to_the_sources(patch):
    # a fault whose patch no longer applies is an error of the sign-off, not a catch
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_a_stale_patch_is_refused():
    # the trim fault as written for 4 um switches, before the switches grew to 16 um
    result = subprocess.run(["git", "apply", "--check", str(ROOT / "tests/cases/stale_fault.patch")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
