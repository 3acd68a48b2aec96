"""Planted measurement bugs must make the measurement tests fail."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("measure_*.patch"))


def test_patches_exist():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_planted_bug_is_caught(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ldo", copy / "ldo", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    print(f"running the measurement tests with {patch.name} applied")
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_measure.py"],
        cwd=copy, capture_output=True, text=True,
    )
    assert result.returncode != 0, f"{patch.name} went uncaught:\n{result.stdout[-2000:]}"
