# Planted faults, slips and record patches still apply to the sources they change
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests").glob("*/*.patch"))


def test_patches_are_there():
    assert len(PATCHES) >= 10


@pytest.mark.parametrize("patch", PATCHES, ids=[f"{path.parent.name}/{path.stem}" for path in PATCHES])
def test_patch_applies_without_fuzz(patch):
    assert shutil.which("patch"), "patch is not installed"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-d", str(ROOT), "-i", str(patch)],
                            capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
