# Deliberate slips in the overload and step measurements must fail the known-answer tests
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import slip_runner  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SLIPS = sorted((ROOT / "tests" / "recovery_slips").glob("*.patch"))


def known_answer_run(tmp_path, patch=None):
    return slip_runner.known_answer_run(tmp_path, ("kriq_recovery.py", "kriq_measure.py"),
                                        "KRIQ_RECOVERY_UNDER_TEST", "test_recovery.py", patch)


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
