# Deliberate slips in the overload and step measurements must fail the known-answer tests
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SLIPS = sorted((ROOT / "tests" / "recovery_slips").glob("*.patch"))


def known_answer_run(tmp_path, patch=None):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    for name in ("kriq_recovery.py", "kriq_measure.py"):
        shutil.copy(ROOT / "benches" / name, copy / "benches" / name)

    # apply the slip to the copy only
    if patch is not None:
        assert shutil.which("patch"), "patch is not installed"
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr

    env = dict(os.environ, KRIQ_RECOVERY_UNDER_TEST=str(copy / "benches" / "kriq_recovery.py"))
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             str(ROOT / "tests" / "test_recovery.py")],
                            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600)
    print(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else result.stderr)
    return result


def test_slips_are_there():
    assert len(SLIPS) == 11
    for patch in SLIPS:
        assert patch.read_text().startswith("Deliberate test bug:")


def test_unpatched_copy_passes(tmp_path):
    assert known_answer_run(tmp_path).returncode == 0


@pytest.mark.parametrize("patch", SLIPS, ids=[patch.stem for patch in SLIPS])
def test_slip_fails_known_answers(tmp_path, patch):
    result = known_answer_run(tmp_path, patch)
    assert result.returncode == 1, result.stdout[-2000:]
