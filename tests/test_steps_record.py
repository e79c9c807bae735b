# KRIQ step settling record and its plot

import importlib.util
import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = load("steps_record_under_test", ROOT / "benches" / "records" / "steps_record.py")
recovery = load("kriq_recovery_for_plot", ROOT / "benches" / "kriq_recovery.py")


def write_run(folder, corner, late_ns, first_ns, ready_us=84.553):
    run = folder / corner / "spec" / "steps" / corner
    run.mkdir(parents=True)
    lines = []
    for index in range(22):
        after_en = 11.95 + 4 * index
        direction = "up" if index % 2 == 0 else "down"
        size = 20.668 if index % 2 == 0 else -20.668
        if index == 0:
            lines.append(f"step at {after_en:.2f} us after EN, {direction}, {size:.3f} mV, "
                         f"common mode +114.354 mV: 4000.0 ns (not settled within its interval)")
        else:
            settle = first_ns if index == 1 else late_ns
            lines.append(f"step at {after_en:.2f} us after EN, {direction}, {size:.3f} mV, "
                         f"common mode -3.199 mV: {settle:.1f} ns")
    lines += ["steps_settled_from_us = 19.9506", f"steps_late_settle_ns = {late_ns}",
              "steps_first_settle_ns = 4000"]
    (run / "post.log").write_text("\n".join(lines) + "\n")
    (run / "run.log").write_text(f"Note: run\nready_us = {ready_us}\n")
    return run


def test_record_from_three_runs(tmp_path):
    write_run(tmp_path, "tt", 157.377, 1551.1)
    write_run(tmp_path, "ss_cold", 210.5, 1285.0)
    write_run(tmp_path, "ff_hot", 130.25, 700.0)
    (tmp_path / "stamp.json").write_text(json.dumps({"revision": "abc1234", "seconds": {"tt": 644}}))
    target = tmp_path / "steps.md"
    assert record.main(["write", str(tmp_path), str(target)]) == 0
    text = target.read_text()
    print(text)
    assert text.startswith("# Step settling after enable\n")
    assert "| Settles as late from (us after EN) | 19.95 | 19.95 | 19.95 |" in text
    assert "| Late settling time, median from 60 us (ns) | 157.4 | 210.5 | 130.2 |" in text
    assert "| READY (us after EN) | 84.50 | 84.50 | 84.50 |" in text
    assert "| 11.95 | up | > 4000 | +114.35 | > 4000 | +114.35 | > 4000 | +114.35 |" in text
    assert "| 15.95 | down | 1551 | -3.20 | 1285 | -3.20 | 700 | -3.20 |" in text
    assert "revision abc1234" in text
    assert "tt (tt, 1.2 V, 27 C, 644 s)" in text
    assert "ss_cold (ss, 1.08 V, -40 C)" in text


def test_record_needs_tt(tmp_path):
    write_run(tmp_path, "ss_cold", 210.5, 1285.0)
    assert record.main(["write", str(tmp_path), str(tmp_path / "steps.md")]) == 1
    assert not (tmp_path / "steps.md").exists()


def test_record_without_ready(tmp_path):
    run = write_run(tmp_path, "tt", 157.377, 1551.1)
    (run / "run.log").write_text("no figures\n")
    with pytest.raises(record.RecordError, match="ready_us"):
        record.read_run(run)


def test_read_run_keeps_unsettled_steps(tmp_path):
    run = write_run(tmp_path, "tt", 157.377, 1551.1)
    steps, figures = record.read_run(run)
    assert len(steps) == 22
    assert not steps[0]["settled"] and steps[0]["settle_ns"] == 4000
    assert steps[1]["settled"] and steps[1]["direction"] == "down"
    assert steps[1]["cm_mv"] == pytest.approx(-3.199)
    assert figures["steps_settled_from_us"] == pytest.approx(19.9506)
    assert figures["ready_us"] == pytest.approx(84.553)


def test_plot_of_a_step_after_ready(tmp_path):
    # first-order steps: 150 ns before 30 us, 40 ns after, READY at 84.55 us
    time = np.arange(0, 100e-6, 1e-9)
    vin = np.full_like(time, -10e-3)
    vout = np.full_like(time, -10.3e-3)
    for index in range(22):
        edge = 12e-6 + 4e-6 * index
        size = 20e-3 if index % 2 == 0 else -20e-3
        tau = 150e-9 if edge < 30e-6 else 40e-9
        vin = vin + size * np.clip((time - edge) / 4e-9 + 0.5, 0, 1)
        vout = vout + 1.03 * size * np.where(time > edge, 1 - np.exp(-np.clip(time - edge, 0, None) / tau), 0)
    run = tmp_path / "tt"
    run.mkdir()
    with open(run / "steps.txt", "w") as file:
        file.write(" time vin vout outcm v(vcm) v(ready)\n")
        np.savetxt(file, np.column_stack([time, vin, vout, vout * 0 + 0.6, vout * 0 + 0.6,
                                          np.where(time > 84.553e-6, 1.2, 0)]),
                   fmt="% .10e", newline=" \n")
    (run / "run.log").write_text("ready_us = 84.553\n")
    target = tmp_path / "step.png"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "plot_step.py"), str(run),
                             str(target)], capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert target.stat().st_size > 10_000
    lines = result.stdout.splitlines()
    assert lines[0].startswith("step at 19.95 us after EN settles in")
    assert float(lines[0].split()[-2]) == pytest.approx(150 * math.log(1000), abs=0.5)
    assert lines[1].startswith("step at 87.95 us after EN settles in")
    assert float(lines[1].split()[-2]) == pytest.approx(40 * math.log(1000), abs=0.5)


def test_plot_without_a_step_after_ready(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    time = np.arange(0, 100e-6, 1e-9)
    vin = np.full_like(time, -10e-3)
    for index in range(22):
        edge = 12e-6 + 4e-6 * index
        vin = vin + (20e-3 if index % 2 == 0 else -20e-3) * np.clip((time - edge) / 4e-9 + 0.5, 0, 1)
    with open(run / "steps.txt", "w") as file:
        file.write(" time vin vout\n")
        np.savetxt(file, np.column_stack([time, vin, vin]), fmt="% .10e", newline=" \n")
    (run / "run.log").write_text("ready_us = 99\n")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "plot_step.py"), str(run),
                             str(tmp_path / "step.png")], capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert "no step after READY" in result.stderr
