"""The planted bugs under tests/faults: each says first that it is a deliberate test bug and
applies cleanly to the tree as it stands (signoff applies it with patch -p1 to a copy; a patch
that no longer applies makes the fault an error, not a catch)."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


def dry_run(patch, cwd):
    """patch -p1 as signoff applies a fault, without writing: the completed process."""
    if shutil.which("patch") is None:
        pytest.fail("GNU patch is not installed: the fault patches cannot be checked")
    return subprocess.run(["patch", "--dry-run", "--batch", "-p1", "-i", str(patch)], cwd=cwd,
                          capture_output=True, text=True)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies_to_the_tree(patch):
    run = dry_run(patch, ROOT)
    assert run.returncode == 0, run.stdout + run.stderr


def test_a_stale_patch_is_caught(tmp_path):
    """A patch whose context is not in the file must fail the dry run (the check can fail)."""
    (tmp_path / "f.sv").write_text("a\nb\nc\n")
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/f.sv\n+++ b/f.sv\n@@ -1,3 +1,3 @@\n a\n-x\n+y\n c\n")
    assert dry_run(stale, tmp_path).returncode != 0
