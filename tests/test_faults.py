# Fault patch tests

import subprocess
from pathlib import Path

import pytest

from elskew import config

PATCHES = sorted((config.ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_listed():
    print(f"fault patches: {[path.name for path in PATCHES]}")
    assert len(PATCHES) == 2


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies(path):
    # a patch whose context no longer matches would make signoff's fault build fail, never catch
    print(f"apply {path.name} with --dry-run")
    assert path.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--input", str(path)], cwd=config.ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "FAILED" not in result.stdout and "fuzz" not in result.stdout.lower()
