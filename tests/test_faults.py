# ----------------------------------------------------------------------
# test_faults.py
# fault patches apply to the tree and say what they are
# ----------------------------------------------------------------------

import glob
import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_patches_present():
    assert PATCHES


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_says_deliberate(path):
    with open(path) as handle:
        assert handle.readline().startswith("Deliberate test bug")


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_applies(path):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", os.path.abspath(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
