# Common-mode correction bench: figures and loop-gain arithmetic
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import kriq_cmfb  # noqa: E402
from kriq_measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


# Q shift against the input common mode

@pytest.mark.parametrize("q_plus, q_minus, expected", [
    (-3.2, -2.7, 0.3),
    (-2.7, -3.2, 0.3),
    (-3.5, -2.9, 0.5),
    (-2.9, -3.5, 0.5),
])
def test_q_shift_takes_the_larger_side(q_plus, q_minus, expected):
    shift = kriq_cmfb.q_cm_shift_db(-3.0, q_plus, q_minus)
    print(f"plus {q_plus}, minus {q_minus}: shift {shift:.4f} dB")
    assert shift == pytest.approx(expected, abs=1e-12)


def test_q_shift_is_measured_from_the_centre():
    # both sides above the centre: a shift taken between the sides would give 0.1
    assert kriq_cmfb.q_cm_shift_db(-3.0, -2.6, -2.5) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("values", [(float("nan"), -3.0, -3.0), (-3.0, float("inf"), -3.0)])
def test_q_shift_refuses_non_finite(values):
    with pytest.raises(MeasureError):
        kriq_cmfb.q_cm_shift_db(*values)


# Step overshoot

def second_order_step(zeta, level=1.0, start=0.0):
    omega = 2 * math.pi * 1e6
    time = np.linspace(0, 30e-6, 30001)
    t = np.clip(time - 5e-6, 0, None)
    wd = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return time, start + level * response


@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("level", [1e-2, -1e-2])
def test_overshoot_of_a_step_is_the_textbook_figure(zeta, level):
    time, signal = second_order_step(zeta, level, start=0.3)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    found = kriq_cmfb.overshoot_pct(time, signal, 5e-6, (25e-6, 30e-6))
    print(f"zeta {zeta}, level {level}: {found:.3f} % against {expected:.3f} %")
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_a_disturbance_counts_the_swing_past_the_start(sign):
    # a bump of 4 mV that swings 1 mV past its start and returns: 25 %
    time = np.linspace(0, 30e-6, 30001)
    t = np.clip(time - 5e-6, 0, None)
    bump = np.where(t < 1e-6, 4e-3 * np.sin(math.pi * t / 1e-6), 0.0)
    swing = np.where((t >= 1e-6) & (t < 3e-6), -1e-3 * np.sin(math.pi * (t - 1e-6) / 2e-6), 0.0)
    signal = 0.2 + sign * (bump + swing)
    found = kriq_cmfb.overshoot_pct(time, signal, 5e-6, (25e-6, 30e-6))
    print(f"sign {sign}: {found:.3f} %")
    assert found == pytest.approx(25.0, rel=0.01)


def test_overshoot_ignores_a_swing_before_the_main_excursion():
    time = np.linspace(0, 30e-6, 30001)
    t = np.clip(time - 5e-6, 0, None)
    early = np.where(t < 0.5e-6, -1e-3 * np.sin(math.pi * t / 0.5e-6), 0.0)
    bump = np.where((t >= 0.5e-6) & (t < 2e-6), 4e-3 * np.sin(math.pi * (t - 0.5e-6) / 1.5e-6), 0.0)
    assert kriq_cmfb.overshoot_pct(time, early + bump, 5e-6, (25e-6, 30e-6)) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_refuses_a_flat_response():
    time = np.linspace(0, 30e-6, 301)
    with pytest.raises(MeasureError):
        kriq_cmfb.overshoot_pct(time, np.full_like(time, 0.3), 5e-6, (25e-6, 30e-6))


@pytest.mark.parametrize("case", ["short", "nan", "window", "order"])
def test_overshoot_refuses_garbled_input(case):
    time, signal = second_order_step(0.5)
    window = (25e-6, 30e-6)
    if case == "short":
        signal = signal[:-1]
    elif case == "nan":
        signal = signal.copy()
        signal[100] = float("nan")
    elif case == "window":
        window = (25e-6, 40e-6)
    elif case == "order":
        time = time[::-1]
    with pytest.raises(MeasureError):
        kriq_cmfb.overshoot_pct(time, signal, 5e-6, window)


# Phase margin

def two_pole(freq, dc_gain, p1, p2):
    s = 2j * math.pi * np.asarray(freq)
    return dc_gain / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def unity_crossing(dc_gain, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], dc_gain, p1, p2)[0]) > 1:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("dc_gain, p1, p2", [(1000, 1e3, 1e6), (1000, 1e3, 2e6), (300, 1e2, 1e5)])
def test_phase_margin_of_two_poles(dc_gain, p1, p2):
    freq = np.logspace(0, 9, 181)
    f_unity = unity_crossing(dc_gain, p1, p2)
    expected = 180 - math.degrees(math.atan(f_unity / p1) + math.atan(f_unity / p2))
    margin, found_unity, found_gain = kriq_cmfb.phase_margin(freq, two_pole(freq, dc_gain, p1, p2))
    print(f"A0 {dc_gain}, poles {p1:g} {p2:g}: {margin:.2f} deg at {found_unity:.4g} Hz, "
          f"expected {expected:.2f} deg at {f_unity:.4g} Hz")
    assert margin == pytest.approx(expected, abs=0.5)
    assert found_unity == pytest.approx(f_unity, rel=0.02)
    assert found_gain == pytest.approx(dc_gain, rel=1e-3)


def test_phase_margin_unwraps_past_minus_180():
    # three poles take the phase through -180 before the gain falls to 1
    freq = np.logspace(0, 9, 361)
    s = 2j * math.pi * freq
    gain = 1e4 / ((1 + s / (2 * math.pi * 1e2)) * (1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 2e4)))
    margin, _, _ = kriq_cmfb.phase_margin(freq, gain)
    print(f"three poles: {margin:.2f} deg")
    assert margin < 0


@pytest.mark.parametrize("case", ["positive", "small", "no_crossing", "nan", "order"])
def test_phase_margin_refuses_bad_loops(case):
    freq = np.logspace(0, 9, 181)
    gain = two_pole(freq, 1000, 1e3, 1e6)
    if case == "positive":
        gain = -gain
    elif case == "small":
        gain = gain / 1e4
    elif case == "no_crossing":
        freq = freq[:60]
        gain = gain[:60]
    elif case == "nan":
        gain = gain.copy()
        gain[5] = complex("nan")
    elif case == "order":
        freq = freq[::-1]
    with pytest.raises(MeasureError):
        kriq_cmfb.phase_margin(freq, gain)


# Tian's method on a loop with a known return ratio

TOY = """* toy loop for Tian's method
g1 0 c b 0 100u
r1 c 0 1meg
c1 c 0 10p
g2 a 0 c 0 50u
rs a 0 200k
cs a 0 1p
rl b 0 1meg
cl b 0 2p
vbrk b a dc 0 ac 0
ibrk 0 b dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter vbrk ac = 1
ac dec 10 10 100meg
let vx_re = real(v(b))
let vx_im = imag(v(b))
let ix_re = real(i(vbrk))
let ix_im = imag(i(vbrk))
wrdata tian_toy_1.txt vx_re vx_im ix_re ix_im
alter vbrk ac = 0
alter ibrk ac = 1
ac dec 10 10 100meg
let vx_re = real(v(b))
let vx_im = imag(v(b))
let ix_re = real(i(vbrk))
let ix_im = imag(i(vbrk))
wrdata tian_toy_2.txt vx_re vx_im ix_re ix_im
.endc
.end
"""


def toy_return_ratio(freq):
    s = 2j * math.pi * np.asarray(freq)
    z1 = 1 / (1 / 1e6 + s * 10e-12)
    zs = 1 / (1 / 200e3 + s * 1e-12)
    zl = 1 / (1 / 1e6 + s * 2e-12)
    return 100e-6 * z1 * 50e-6 * (zs * zl / (zs + zl))


def test_tian_recovers_a_known_return_ratio(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    (tmp_path / "toy.sp").write_text(TOY)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run([ngspice, "-b", "toy.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    freq, gain = kriq_cmfb.loop_gain_from_files(tmp_path, "toy")
    expected = toy_return_ratio(freq)
    error = np.max(np.abs(gain - expected) / np.abs(expected))
    print(f"largest relative error against the return ratio: {error:.2e}")
    assert error < 1e-3
    margin, f_unity, dc_gain = kriq_cmfb.phase_margin(freq, gain)
    print(f"toy: {margin:.2f} deg at {f_unity:.4g} Hz, dc gain {dc_gain:.1f}")
    assert dc_gain == pytest.approx(100e-6 * 1e6 * 50e-6 * 200e3 / 1.2, rel=1e-3)


def test_tian_refuses_degenerate_runs():
    zero = np.zeros(3)
    with pytest.raises(MeasureError):
        kriq_cmfb.tian_loop_gain(zero, zero, zero, zero)


# Files and the broken-loop netlist

def test_read_ac_refuses_garbled_files(tmp_path):
    good = "frequency vx_re\n1 2\n10 3\n100 4\n"
    (tmp_path / "good.txt").write_text(good)
    data = kriq_cmfb.read_ac(tmp_path / "good.txt", ["vx_re"])
    assert list(data["vx_re"]) == [2, 3, 4]
    with pytest.raises(MeasureError):
        kriq_cmfb.read_ac(tmp_path / "good.txt", ["ix_re"])
    with pytest.raises(MeasureError):
        kriq_cmfb.read_ac(tmp_path / "missing.txt", ["vx_re"])
    (tmp_path / "bad.txt").write_text("frequency vx_re\n1 2\n10 x\n100 4\n")
    with pytest.raises(MeasureError):
        kriq_cmfb.read_ac(tmp_path / "bad.txt", ["vx_re"])
    (tmp_path / "time.txt").write_text("time vx_re\n1 2\n10 3\n100 4\n")
    with pytest.raises(MeasureError):
        kriq_cmfb.read_ac(tmp_path / "time.txt", ["vx_re"])


def test_breaks_sit_between_each_amplifier_and_its_gates(monkeypatch):
    monkeypatch.setattr(kriq_cmfb, "ROOT", ROOT)
    text = kriq_cmfb.filter_with_breaks()
    lines = text.splitlines()
    cmfb = [line for line in lines if line.startswith("xcmfb ")]
    assert len(cmfb) == 1 and " VCN1_AMP VCOUT_AMP VDD VSS kriq_cmfb" in cmfb[0]
    assert "vbrk_n1 VCN1 VCN1_AMP dc 0 ac 0" in lines
    assert "vbrk_out VCOUT VCOUT_AMP dc 0 ac 0" in lines
    core = [line for line in lines if line.startswith("xcore ")]
    assert len(core) == 1 and " VCN1 VCOUT " in core[0]


def test_breaks_refuse_a_filter_without_the_loops(monkeypatch, tmp_path):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "kriq_filter.spice").read_text()
    (tmp_path / "cells" / "kriq_filter.spice").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("xcmfb ")) + "\n")
    monkeypatch.setattr(kriq_cmfb, "ROOT", tmp_path)
    with pytest.raises(kriq_cmfb.BenchError):
        kriq_cmfb.filter_with_breaks()
