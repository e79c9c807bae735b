# Trim, drift, DAC curve and loop commands against the stand-in ngspice
import importlib.util
import math
import os
import pathlib
import re
import shutil

import pytest

TESTS = pathlib.Path(__file__).resolve().parent
STUB = TESTS / "stub"

# KRIQ_TRIM_UNDER_TEST points the tests at a patched copy (test_slips.py)
MODULE = pathlib.Path(os.environ.get("KRIQ_TRIM_UNDER_TEST", TESTS.parent / "benches" / "kriq_trim.py"))


def butterworth_db(frequency, cutoff):
    """Gain of a Butterworth biquad whose -3.000 dB point is cutoff (f0 is 0.12% above it)."""
    f0 = cutoff / (10 ** 0.3 - 1) ** 0.25
    return -10 * math.log10(1 + (frequency / f0) ** 4)


def test_butterworth_reference():
    assert butterworth_db(10e6, 10e6) == pytest.approx(-3.000, abs=1e-6)
    assert butterworth_db(10e6 / (10 ** 0.3 - 1) ** 0.25, 10e6) == pytest.approx(-3.0103, abs=1e-4)


@pytest.fixture
def kriq(monkeypatch, tmp_path):
    assert os.access(STUB / "ngspice", os.X_OK), "the stand-in ngspice is missing"
    spec = importlib.util.spec_from_file_location("kriq_trim_under_test", MODULE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.ROOT = MODULE.resolve().parents[1]

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{STUB}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert shutil.which("ngspice") == str(STUB / "ngspice")
    return module


def run(kriq, tmp_path, capsys, bench, temp=27, vdd=1.2, stub=""):
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.lib cornerMOSlv.lib mos_tt\n.temp {temp}\n.param vdd={vdd}\n{stub}")
    os.environ["SIGNOFF_HEADER"] = str(header)
    status = kriq.main([bench])
    output = capsys.readouterr()
    print(output.out)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output.out, flags=re.M)}
    return status, figures, output.err


# trim

def test_trim_cutoff_at_the_searched_code(kriq, tmp_path, capsys):
    status, figures, _ = run(kriq, tmp_path, capsys, "trim", stub="* stub code_at_10mhz = 11\n")
    assert status == 0
    assert figures["code_trimmed"] == 11
    assert figures["fc_mhz"] == pytest.approx(10.000, abs=0.002)
    assert figures["fc_untrimmed_mhz"] == pytest.approx(10 * (1 - 3 * 0.035), abs=0.002)


def test_trim_low_code(kriq, tmp_path, capsys):
    status, figures, _ = run(kriq, tmp_path, capsys, "trim", stub="* stub code_at_10mhz = 3\n")
    assert status == 0
    assert figures["code_trimmed"] == 3
    assert figures["fc_mhz"] == pytest.approx(10.000, abs=0.002)


def test_gain_at_10mhz(kriq, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n* stub code_at_10mhz = 8\n")
    text = kriq.header_at(header)
    for code, cutoff in ((8, 10e6), (10, 10.7e6), (6, 9.3e6)):
        figures = kriq.evaluate(text, str(tmp_path / "cells.spice"), code, "gain")
        print(f"code {code}: {figures}")
        assert figures["gain_10m_db"] == pytest.approx(butterworth_db(10e6, cutoff), abs=0.003)
        assert figures["fc_hz"] == pytest.approx(cutoff, rel=2e-4)


def test_trim_fails_on_failed_measure(kriq, tmp_path, capsys):
    # every cutoff lies above the AC sweep, so the cutoff measure fails
    status, _, error = run(kriq, tmp_path, capsys, "trim", stub="* stub code_at_10mhz = -300\n")
    assert status == 1
    assert "f3" in error


# drift

@pytest.mark.parametrize("temp, vdd, signed", [
    (-40, 1.32, (1 + 0.067) * (1 + 0.012) - 1),
    (85, 1.08, (1 - 0.058) * (1 - 0.012) - 1),
], ids=["cold_high_supply", "hot_low_supply"])
def test_drift_from_the_trimmed_reference(kriq, tmp_path, capsys, temp, vdd, signed):
    status, figures, _ = run(kriq, tmp_path, capsys, "drift", temp, vdd, "* stub code_at_10mhz = 11\n")
    assert status == 0
    assert figures["code_trimmed"] == 11
    assert figures["fc_reference_mhz"] == pytest.approx(10.000, abs=0.002)
    assert figures["fc_point_mhz"] == pytest.approx(10 * (1 + signed), abs=0.002)
    assert figures["drift_signed_pct"] == pytest.approx(100 * signed, abs=0.02)
    assert figures["drift_pct"] == pytest.approx(100 * abs(signed), abs=0.02)


def test_drift_fails_without_temperature_line(kriq, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    os.environ["SIGNOFF_HEADER"] = str(header)
    assert kriq.main(["drift"]) == 1


# DAC curve

@pytest.mark.parametrize("centre", [8, 4])
def test_curve_steps_and_span(kriq, tmp_path, capsys, centre):
    status, figures, _ = run(kriq, tmp_path, capsys, "curve", stub=f"* stub code_at_10mhz = {centre}\n")
    assert status == 0
    cutoffs = [10 * (1 + 0.035 * (code - centre)) for code in range(16)]
    for code, cutoff in enumerate(cutoffs):
        assert figures[f"fc_code{code}_mhz"] == pytest.approx(cutoff, abs=0.002)
    assert figures["dac_step_min_pct"] == pytest.approx(0.035 / cutoffs[14] * 1000, abs=0.01)
    assert figures["dac_step_max_pct"] == pytest.approx(0.035 / cutoffs[0] * 1000, abs=0.01)
    assert figures["dac_monotonic"] == 1
    below = (1 - cutoffs[0] / 10) * 100
    above = (cutoffs[15] / 10 - 1) * 100
    assert figures["dac_span_margin_pct"] == pytest.approx(min(below, above), abs=0.02)


# Q loop

def test_loop_with_drawn_r2(kriq, tmp_path, capsys):
    status, figures, _ = run(kriq, tmp_path, capsys, "loop")
    assert status == 0

    # a = k7.Gm.v0/C1q = 300 S^2/F, a/C2q = 3e13, gd/C1q = 9.4e6, a.R2 = 1.002e7
    omega = math.sqrt(3e13)
    assert figures["gd_us"] == pytest.approx(9.4, abs=0.001)
    assert figures["loop_f0_mhz"] == pytest.approx(omega / 2 / math.pi / 1e6, abs=1e-4)
    assert figures["loop_q_drawn"] == pytest.approx(omega / (9.4e6 + 1.002e7), abs=1e-4)
    assert figures["loop_q_gd_only"] == pytest.approx(omega / 9.4e6, abs=1e-4)
    assert figures["gd_overdamps"] == 0
    assert figures["r2_kohm"] == pytest.approx((2 * omega - 9.4e6) / 300 / 1e3, abs=0.002)


def test_loop_overdamped_by_gd(kriq, tmp_path, capsys):
    status, figures, _ = run(kriq, tmp_path, capsys, "loop", stub="* stub gd_s = 14.3e-6\n")
    assert status == 0
    omega = math.sqrt(3e13)
    assert figures["gd_us"] == pytest.approx(14.3, abs=0.001)
    assert figures["loop_q_gd_only"] == pytest.approx(omega / 14.3e6, abs=1e-4)
    assert figures["gd_overdamps"] == 1
    assert figures["r2_kohm"] == 0


def test_loop_fails_on_garbled_figure(kriq, tmp_path, capsys):
    status, _, _ = run(kriq, tmp_path, capsys, "loop", stub="* stub k7_s_per_v = 0\n")
    assert status == 1
