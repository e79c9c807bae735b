# KRIQ Q-over-mismatch bench tests

import cmath
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "kriq_qmis.py"
spec = importlib.util.spec_from_file_location("kriq_qmis", SCRIPT)
qmis = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qmis)
BenchError = qmis.BenchError


def biquad(f, q, f0=10e6, gain=1.0, shelf=None):
    s = 2j * math.pi * f
    w0 = 2 * math.pi * f0
    h = gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
    if shelf:
        zero, pole = shelf
        h *= (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))
    return h


def sweep(q, **options):
    points = [10e3 * 10 ** (k / 100) for k in range(401)]
    return [(f, biquad(f, q, **options)) for f in points]


def reference_gain_db(q, **options):
    """Independent answer: bisection on the analytic phase, then the exact gain ratio."""
    low, high = 1e6, 50e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if cmath.phase(biquad(middle, q, **options)) > -math.pi / 2:
            low = middle
        else:
            high = middle
    return 20 * math.log10(abs(biquad(low, q, **options)) / abs(biquad(100e3, q, **options)))


def write_sweep(path, rows):
    with open(path, "w") as file:
        for f, h in rows:
            file.write(f" {f:.8e}  {h.real:.8e} {h.imag:.8e} \n")


@pytest.mark.parametrize("q, expected", [(1 / math.sqrt(2), -3.0103), (0.5, -6.0206), (1.0, 0.0)])
def test_gain_at_f0_is_q_in_db(q, expected):
    print(f"biquad with Q {q:.4f}")
    assert qmis.gain_at_f0_db(sweep(q)) == pytest.approx(expected, abs=0.01)


def test_gain_is_relative_to_the_passband():
    print("biquad with a passband gain of 2")
    assert qmis.gain_at_f0_db(sweep(0.5, gain=2.0)) == pytest.approx(-6.0206, abs=0.01)


def test_passband_is_taken_at_100_khz():
    print("biquad behind a shelf from 20 kHz to 40 kHz")
    options = {"shelf": (20e3, 40e3)}
    expected = reference_gain_db(0.7, **options)
    assert abs(expected - qmis.gain_at_f0_db(sweep(0.7))) > 0.1
    assert qmis.gain_at_f0_db(sweep(0.7, **options)) == pytest.approx(expected, abs=0.01)


def test_f0_is_the_minus_90_degree_point():
    print("biquad whose -3 dB point and -90 degree point differ")
    expected = reference_gain_db(1.0)
    assert expected == pytest.approx(0.0, abs=0.01)
    assert qmis.gain_at_f0_db(sweep(1.0, f0=8e6)) == pytest.approx(0.0, abs=0.01)


def test_no_minus_90_degree_point_fails():
    print("first-order response")
    rows = [(f, 1 / (1 + 1j * f / 10e6)) for f in (10e3 * 10 ** (k / 100) for k in range(401))]
    with pytest.raises(BenchError):
        qmis.gain_at_f0_db(rows)


def test_sweep_without_100_khz_fails():
    print("sweep from 1 MHz")
    rows = [row for row in sweep(0.7) if row[0] >= 1e6]
    with pytest.raises(BenchError):
        qmis.gain_at_f0_db(rows)


def test_read_response(tmp_path):
    print("wrdata file of a biquad")
    write_sweep(tmp_path / "ac.txt", sweep(0.5))
    rows = qmis.read_response(tmp_path / "ac.txt")
    assert len(rows) == 401
    assert qmis.gain_at_f0_db(rows) == pytest.approx(-6.0206, abs=0.01)


def test_garbled_response_fails(tmp_path):
    print("wrdata file with a short line")
    write_sweep(tmp_path / "ac.txt", sweep(0.5))
    with open(tmp_path / "ac.txt", "a") as file:
        file.write(" 1.0e8 0.5\n")
    with pytest.raises(BenchError):
        qmis.read_response(tmp_path / "ac.txt")


def test_empty_or_missing_response_fails(tmp_path):
    print("empty and missing wrdata files")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(BenchError):
        qmis.read_response(tmp_path / "empty.txt")
    with pytest.raises(OSError):
        qmis.read_response(tmp_path / "missing.txt")


@pytest.mark.parametrize("levels, code", [
    ([1.2, 0, 0, 0, 0, 0], 32),
    ([0, 0, 0, 0, 0, 1.2], 1),
    ([0, 1.2, 1.2, 0, 0, 1.2], 25),
    ([1.2, 1.2, 1.2, 1.2, 1.2, 1.2], 63),
])
def test_code_of_levels(levels, code):
    print(f"OTRIM5 to OTRIM0 at {levels}")
    assert qmis.code_of(levels, 1.2) == code


def test_code_rejects_a_middle_level_and_a_short_list():
    print("OTRIM level at half the supply, and five levels")
    with pytest.raises(BenchError):
        qmis.code_of([1.2, 0, 0.6, 0, 0, 0], 1.2)
    with pytest.raises(BenchError):
        qmis.code_of([1.2, 0, 0, 0, 0], 1.2)


# Stub ngspice: answers each of the three decks as the real one prints
STUB = r'''#!/usr/bin/env python3
import math, pathlib, sys
text = pathlib.Path(sys.argv[-1]).read_text()
mode = pathlib.Path(sys.argv[-1]).parent.joinpath("mode").read_text().strip()
if mode == "crash":
    sys.exit(1)
if "tran 2n 17u" in text:
    print("kick_s = 7.75e-06")
    for bit, level in zip(range(5, -1, -1), [0, 1.2, 1.2, 0, 0, 1.2]):
        print(f"otrim{bit} = {level}")
    print("vq_lock = 0.6651")
    if mode != "no_vq":
        print("vq_early = 0.6649")
    print("v0 = -0.0581")
elif "wrdata qmis_ac.txt" in text:
    assert "alter vforce dc = -0.058100" in text
    q, f0 = 0.5, 10e6
    with open(pathlib.Path(sys.argv[-1]).parent / "qmis_ac.txt", "w") as out:
        for k in range(401):
            f = 10e3 * 10 ** (k / 100)
            s = 2j * math.pi * f
            w0 = 2 * math.pi * f0
            h = w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
            out.write(f" {f:.8e}  {h.real:.8e} {h.imag:.8e} \n")
elif "alter rforce = 1" in text:
    assert "alter vhold5 dc = 0" in text and "alter vhold0 dc = 1.2" in text
    assert "alter vhold4 dc = 1.2" in text and "alter vhold dc = 0.665100" in text
    print("residue_a = -1.5e-08")
'''


def run_stubbed(tmp_path, mode):
    stub_dir = tmp_path / "bin"
    stub_dir.mkdir()
    stub = stub_dir / "ngspice"
    stub.write_text(STUB)
    stub.chmod(0o755)
    work = tmp_path / "work"
    work.mkdir()
    (work / "mode").write_text(mode)
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n.param vdd=1.2\n")
    logic = ROOT / qmis.LOGIC
    if not logic.is_file():
        pytest.fail(f"{qmis.LOGIC} is missing: run make logic first")
    environment = dict(os.environ)
    environment.update({"PATH": f"{stub_dir}:{environment['PATH']}", "SIGNOFF_DIR": str(work),
                        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                        "SIGNOFF_VDD": "1.2"})
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_the_figures(tmp_path):
    print("stubbed ngspice, code 25, Q 0.5, residue -15 nA")
    result = run_stubbed(tmp_path, "normal")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["otrim_code"]) == 25
    assert float(figures["residue_na"]) == pytest.approx(-15.0, abs=0.001)
    assert float(figures["q_gain_db"]) == pytest.approx(-6.0206, abs=0.01)
    assert float(figures["kick_us"]) == pytest.approx(7.75, abs=0.001)
    assert float(figures["vq_drift_mv"]) == pytest.approx(0.2, abs=0.001)
    assert float(figures["v0_mv"]) == pytest.approx(-58.1, abs=0.001)


def test_command_fails_on_a_missing_figure(tmp_path):
    print("stubbed ngspice without vq_early")
    result = run_stubbed(tmp_path, "no_vq")
    assert result.returncode != 0
    assert "q_gain_db" not in result.stdout


def test_command_fails_when_ngspice_fails(tmp_path):
    print("stubbed ngspice that exits 1")
    result = run_stubbed(tmp_path, "crash")
    assert result.returncode != 0


def test_command_fails_without_its_environment():
    print("no SIGNOFF_DIR")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
