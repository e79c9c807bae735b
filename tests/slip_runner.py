# Known-answer runs on a copy of measurement code, with or without a deliberate slip
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def known_answer_run(tmp_path, files, variable, tests, patch=None):
    """Copy benches/FILES, apply PATCH to the copy, and run TESTS against it through VARIABLE."""
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    for name in files:
        shutil.copy(ROOT / "benches" / name, copy / "benches" / name)

    # apply the slip to the copy only
    if patch is not None:
        assert shutil.which("patch"), "patch is not installed"
        applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr

    env = dict(os.environ, **{variable: str(copy / "benches" / files[0])})
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             str(ROOT / "tests" / tests)],
                            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600)
    print(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else result.stderr)
    return result
