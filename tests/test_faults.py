"""Each planted fault under tests/faults/ applies to a clean copy of the files it touches with no
fuzz (patch -F0), so that a later edit near it cannot turn the fault's build into a failure that
is no catch; and each says in its first lines that it is a deliberate test bug."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return sorted(set(re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)))


def test_there_are_faults():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_fault_applies_without_fuzz(patch, tmp_path):
    files = touched(patch)
    assert files, f"{patch.name}: no file named in the patch"
    for f in files:
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, tmp_path / f)
    run = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-d", str(tmp_path), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, f"{patch.name}: {run.stdout}{run.stderr}"
    assert "fuzz" not in run.stdout.lower() and "offset" not in run.stdout.lower(), run.stdout


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_fault_says_it_is_deliberate(patch):
    head = "\n".join(patch.read_text().splitlines()[:3]).lower()
    assert "deliberate test bug" in head


def test_a_stale_patch_is_refused(tmp_path):
    """the check itself: a hunk whose context no longer matches fails with -F0"""
    (tmp_path / "a.txt").write_text("one\ntwo\nthree\nfour\n")
    bad = tmp_path / "bad.patch"
    bad.write_text("--- a/a.txt\n+++ b/a.txt\n@@ -1,4 +1,4 @@\n one\n-two\n+TWO\n three\n five\n")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-d", str(tmp_path), "-i", str(bad)],
                         capture_output=True, text=True)
    assert run.returncode != 0
