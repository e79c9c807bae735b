# KRIQ overload recovery and step settling, known answers

import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = pathlib.Path(os.environ.get("KRIQ_RECOVERY_UNDER_TEST",
                                     ROOT / "benches" / "kriq_recovery.py")).resolve()
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("kriq_recovery_under_test", SCRIPT)
recovery = importlib.util.module_from_spec(spec)
spec.loader.exec_module(recovery)
MeasureError = recovery.MeasureError


def jittered_time(end, step, seed):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * end / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < end - 0.5 * step]
    return np.append(time, end)


def write_wrdata(path, names, columns):
    with open(path, "w") as file:
        file.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(file, np.column_stack(columns), fmt="% .10e", newline=" \n")


def run_cli(folder, arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                          capture_output=True, text=True, timeout=120)


def figures_of(result):
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


# overload: 600 mV from 7 us to 10 us, then 100 mV, at 1 MHz
F = 1e6
OVERLOAD_START, OVERLOAD_END, RUN_END = 7e-6, 10e-6, 30e-6
VCM = 0.6
STEP = 25e-9
CM_LIMIT, HD3_LIMIT, HOLD = 5e-3, -40.0, 2e-6
TONE = 0.1


def cm_crossing(peak, tau):
    """Window start from which the one-period mean of peak*exp(-(t-end)/tau) is within CM_LIMIT."""
    period = 1 / F
    return OVERLOAD_END + tau * math.log(abs(peak) * tau * (1 - math.exp(-period / tau))
                                         / (period * CM_LIMIT))


def overload_signals(time, *, cm_peak, cm_tau, hd3_clear, bursts=(), cm_bumps=()):
    """Output whose third harmonic equals the fundamental until hd3_clear and in each burst,
    and is 60 dB below it otherwise; its common mode decays exponentially from the end."""
    phase = 2 * np.pi * F * time
    drive = np.where(time < OVERLOAD_START, 0.0, np.where(time < OVERLOAD_END, 0.6, TONE))
    vin = drive * np.sin(phase)
    bad = time < hd3_clear
    for start, end in bursts:
        bad |= (time >= start) & (time < end)
    third = np.where(bad, TONE, TONE * 1e-3)
    vout = 0.9 * drive * np.sin(phase) + third * np.sin(3 * phase + 0.4)
    after = np.clip(time - OVERLOAD_END, 0, None)
    cm_error = np.where(time < OVERLOAD_END, cm_peak, cm_peak * np.exp(-after / cm_tau))
    for start, end, level in cm_bumps:
        cm_error = cm_error + np.where((time >= start) & (time < end), level, 0.0)
    vcm = VCM + 1e-3 * np.sin(2 * np.pi * 37e3 * time)
    return vout, vin, vcm + cm_error, vcm


def measure_overload(time, signals):
    vout, vin, outcm, vcm = signals
    return recovery.overload_recovery(time, vout, vin, outcm, vcm, F, OVERLOAD_END, step=STEP,
                                      cm_limit=CM_LIMIT, hd3_limit=HD3_LIMIT, hold=HOLD)


@pytest.fixture(scope="module")
def time():
    return jittered_time(RUN_END, 2e-9, 11)


def test_common_mode_sets_the_recovery(time):
    # a negative common mode, VCM near 0.6 V, HD3 clear from the end
    expected = cm_crossing(-40e-3, 1.5e-6)
    result = measure_overload(time, overload_signals(time, cm_peak=-40e-3, cm_tau=1.5e-6,
                                                     hd3_clear=OVERLOAD_END))
    print(f"recovery {result['recovery'] * 1e6:.4f} us, expected {(expected - OVERLOAD_END) * 1e6:.4f} us")
    assert result["recovered"]
    assert expected - OVERLOAD_END - 1e-9 <= result["recovery"] <= expected - OVERLOAD_END + STEP + 1e-9
    assert result["cm_worst"] == pytest.approx(-40e-3 * 1.5 * (1 - math.exp(-1 / 1.5)), rel=1e-4)


def test_positive_common_mode(time):
    expected = cm_crossing(25e-3, 2e-6)
    result = measure_overload(time, overload_signals(time, cm_peak=25e-3, cm_tau=2e-6,
                                                     hd3_clear=OVERLOAD_END))
    print(f"recovery {result['recovery'] * 1e6:.4f} us, expected {(expected - OVERLOAD_END) * 1e6:.4f} us")
    assert expected - OVERLOAD_END - 1e-9 <= result["recovery"] <= expected - OVERLOAD_END + STEP + 1e-9


def test_distortion_sets_the_recovery(time):
    # third harmonic as large as the fundamental until 15 us: a window is met once it holds
    # under about 1% of that stretch
    clear = 15e-6
    result = measure_overload(time, overload_signals(time, cm_peak=-8e-3, cm_tau=0.3e-6,
                                                     hd3_clear=clear))
    print(f"recovery {result['recovery'] * 1e6:.4f} us, expected {(clear - OVERLOAD_END) * 1e6:.4f} us")
    assert result["recovered"]
    assert abs(result["recovery"] - (clear - OVERLOAD_END)) <= 2 * STEP
    assert result["hd3_worst"] > -1
    assert result["hd3_last"] == pytest.approx(20 * math.log10(TONE * 1e-3 / (0.9 * TONE)), abs=0.1)
    assert result["tone_peak"] == pytest.approx(TONE, rel=1e-3)
    assert result["overload_peak"] == pytest.approx(0.6, rel=1e-3)


def test_last_relapse_counts(time):
    # met from the end, then a distortion burst and a common-mode bump later
    result = measure_overload(time, overload_signals(time, cm_peak=0.0, cm_tau=1e-6,
                                                     hd3_clear=OVERLOAD_END,
                                                     bursts=[(14e-6, 14.4e-6)]))
    print(f"burst: recovery {result['recovery'] * 1e6:.4f} us")
    assert abs(result["recovery"] - (14.4e-6 - OVERLOAD_END)) <= 2 * STEP

    result = measure_overload(time, overload_signals(time, cm_peak=0.0, cm_tau=1e-6,
                                                     hd3_clear=OVERLOAD_END,
                                                     cm_bumps=[(19e-6, 19.5e-6, -20e-3)]))
    print(f"bump: recovery {result['recovery'] * 1e6:.4f} us")

    # a 0.5 us bump of -20 mV keeps a window's mean beyond 5 mV while it holds over a quarter
    expected = 19.5e-6 - 0.25e-6 - OVERLOAD_END
    assert expected - 1e-9 <= result["recovery"] <= expected + STEP + 1e-9


def test_met_from_the_end(time):
    result = measure_overload(time, overload_signals(time, cm_peak=1e-3, cm_tau=1e-6,
                                                     hd3_clear=OVERLOAD_END))
    assert result["recovered"]
    assert result["recovery"] == 0.0


def test_not_recovered_is_the_run_length(time):
    result = measure_overload(time, overload_signals(time, cm_peak=-8e-3, cm_tau=1e-6,
                                                     hd3_clear=40e-6))
    print(f"not recovered: {result['recovery'] * 1e6:.4f} us")
    assert not result["recovered"]
    assert result["recovery"] == pytest.approx(RUN_END - OVERLOAD_END, abs=1e-12)


def test_recovery_too_late_to_hold(time):
    # met only over the last 1.5 us of window starts, less than the 2 us hold
    clear = RUN_END - 1e-6 - 1.5e-6
    result = measure_overload(time, overload_signals(time, cm_peak=0.0, cm_tau=1e-6,
                                                     hd3_clear=clear))
    assert not result["recovered"]
    assert result["recovery"] == pytest.approx(RUN_END - OVERLOAD_END, abs=1e-12)


def test_common_mode_against_vcm_not_zero(time):
    # the same output with VCM at 0.6 V recovers; a reading against zero never would
    vout, vin, outcm, vcm = overload_signals(time, cm_peak=-40e-3, cm_tau=1.5e-6,
                                             hd3_clear=OVERLOAD_END)
    starts, cm, hd3 = recovery.sliding_windows(time, vout, outcm, vcm, F, OVERLOAD_END, STEP)
    assert starts[0] == OVERLOAD_END
    assert starts[1] - starts[0] == pytest.approx(STEP)
    assert starts[-1] + 1 / F <= RUN_END
    assert abs(cm[-1]) < 1e-4
    assert cm[0] == pytest.approx(-40e-3 * 1.5 * (1 - math.exp(-1 / 1.5)), rel=1e-4)


def test_recovery_on_window_starts():
    starts = 1e-6 + 0.1e-6 * np.arange(60)
    met = np.ones(60, dtype=bool)
    met[[0, 1, 2, 10, 11]] = False
    elapsed, recovered = recovery.recovery(starts, met, 1e-6, 8e-6, 2e-6)
    assert recovered and elapsed == pytest.approx(1.2e-6)
    met[55] = False
    elapsed, recovered = recovery.recovery(starts, met, 1e-6, 8e-6, 2e-6)
    assert not recovered and elapsed == pytest.approx(7e-6)


def test_run_shorter_than_the_hold():
    with pytest.raises(MeasureError, match="not more than"):
        recovery.recovery(np.array([1e-6, 1.1e-6]), np.array([True, True]), 1e-6, 2.5e-6, 2e-6)


def test_end_at_the_overload_start_fails(time):
    vout, vin, outcm, vcm = overload_signals(time, cm_peak=0.0, cm_tau=1e-6, hd3_clear=OVERLOAD_END)
    with pytest.raises(MeasureError, match="does not end there"):
        recovery.overload_recovery(time, vout, vin, outcm, vcm, F, OVERLOAD_START, step=STEP,
                                   cm_limit=CM_LIMIT, hd3_limit=HD3_LIMIT, hold=HOLD)


def test_overload_command(tmp_path, time):
    vout, vin, outcm, vcm = overload_signals(time, cm_peak=-40e-3, cm_tau=1.5e-6,
                                             hd3_clear=OVERLOAD_END)
    write_wrdata(tmp_path / "overload.txt", ["time", "vout", "vin", "outcm", "v(vcm)"],
                 [time, vout, vin, outcm, vcm])
    result = run_cli(tmp_path, ["overload", "--end", "10e-6"])
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = figures_of(result)
    expected = (cm_crossing(-40e-3, 1.5e-6) - OVERLOAD_END) * 1e6
    assert expected - 1e-3 <= figures["overload_recovery_us"] <= expected + STEP * 1e6 + 1e-3
    assert figures["overload_recovered"] == 1
    assert figures["overload_peak_mv"] == pytest.approx(600, rel=1e-3)


def test_overload_command_not_recovered(tmp_path, time):
    vout, vin, outcm, vcm = overload_signals(time, cm_peak=-40e-3, cm_tau=30e-6,
                                             hd3_clear=OVERLOAD_END)
    write_wrdata(tmp_path / "overload.txt", ["time", "vout", "vin", "outcm", "v(vcm)"],
                 [time, vout, vin, outcm, vcm])
    result = run_cli(tmp_path, ["overload", "--end", "10e-6"])
    print(result.stdout)
    assert result.returncode == 0
    figures = figures_of(result)
    assert figures["overload_recovered"] == 0
    assert figures["overload_recovery_us"] == pytest.approx(20, abs=1e-4)
    assert "not recovered" in result.stdout


def test_overload_command_swapped_columns(tmp_path, time):
    vout, vin, outcm, vcm = overload_signals(time, cm_peak=0.0, cm_tau=1e-6, hd3_clear=OVERLOAD_END)
    write_wrdata(tmp_path / "overload.txt", ["time", "vout", "vin", "v(vcm)", "outcm"],
                 [time, vout, vin, vcm, outcm])
    result = run_cli(tmp_path, ["overload", "--end", "10e-6"])
    assert result.returncode == 1
    assert "expected" in result.stderr


# steps: 20 mV every 4 us from 12 us, EN at 2 us
T_EN = 2e-6
FIRST, INTERVAL, COUNT = 12e-6, 4e-6, 22
STEPS_END = FIRST + COUNT * INTERVAL
LN_1000 = math.log(1000)


def step_train(time, taus, *, first_up=True, drift=0.0):
    """Input steps of 20 mV with 4 ns ramps centred on their nominal times, and an output that
    follows each as a first-order lag of its own time constant."""
    vin = np.full_like(time, -10e-3 if first_up else 10e-3)
    vout = np.full_like(time, 0.98 * vin[0])
    for index, tau in enumerate(taus):
        edge = FIRST + index * INTERVAL
        size = 20e-3 if (index % 2 == 0) == first_up else -20e-3
        vin = vin + size * np.clip((time - edge) / 4e-9 + 0.5, 0, 1)
        lag = np.clip(time - edge, 0, None)
        vout = vout + 0.98 * size * np.where(time > edge, 1 - np.exp(-lag / tau), 0.0)
    return vin, vout + drift * np.exp(-time / 10e-6)


def test_edges_of_a_train():
    time = jittered_time(STEPS_END, 1e-9, 5)
    vin, _ = step_train(time, [40e-9] * COUNT, first_up=False)
    edges = recovery.step_edges(time, vin, FIRST, INTERVAL, COUNT)
    assert len(edges) == COUNT
    for index, (edge, direction) in enumerate(edges):
        assert edge == pytest.approx(FIRST + index * INTERVAL, abs=0.05e-9)
        assert direction == (-1 if index % 2 == 0 else 1)


def test_edges_off_their_time_fail():
    time = jittered_time(STEPS_END, 1e-9, 5)
    vin, _ = step_train(time, [40e-9] * COUNT)
    with pytest.raises(MeasureError):
        recovery.step_edges(time, vin, FIRST + 50e-9, INTERVAL, COUNT)


@pytest.mark.parametrize("first_up", [True, False])
def test_first_order_settling(first_up):
    time = jittered_time(24e-6, 1e-9, 3)
    vin, vout = step_train(time, [150e-9, 30e-9, 60e-9], first_up=first_up)
    for index, tau in enumerate([150e-9, 30e-9]):
        edge = FIRST + index * INTERVAL
        elapsed, size, settled = recovery.settling(time, vout, edge, edge + INTERVAL, 1e-6)
        print(f"tau {tau * 1e9:.0f} ns: {elapsed * 1e9:.2f} ns, expected {tau * LN_1000 * 1e9:.2f} ns")
        assert settled
        assert elapsed == pytest.approx(tau * LN_1000, abs=0.3e-9)
        assert abs(size) == pytest.approx(0.98 * 20e-3, rel=1e-6)
        assert np.sign(size) == (1 if (index % 2 == 0) == first_up else -1)


def test_butterworth_settling():
    # second-order Butterworth at 10 MHz, last exit from 0.1% found on a 1 ps grid
    omega = 2 * math.pi * 10e6
    zeta = 1 / math.sqrt(2)
    damped = omega * math.sqrt(1 - zeta ** 2)

    def response(t):
        t = np.clip(t, 0, None)
        return 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2)
                                                * np.sin(damped * t))

    fine = np.arange(0, 1e-6, 1e-12)
    outside = np.flatnonzero(np.abs(response(fine) - 1) > 1e-3)
    expected = fine[outside[-1]]
    time = jittered_time(8e-6, 1e-9, 9)
    vout = 0.3 + 20e-3 * np.where(time > 4e-6, response(time - 4e-6), 0.0)
    elapsed, size, settled = recovery.settling(time, vout, 4e-6, 8e-6, 1e-6)
    print(f"Butterworth: {elapsed * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert settled
    assert 100e-9 < expected < 170e-9
    assert elapsed == pytest.approx(expected, abs=0.5e-9)


def test_drift_in_the_final_window_is_unsettled():
    time = jittered_time(24e-6, 1e-9, 3)
    _, vout = step_train(time, [30e-9, 30e-9, 30e-9])
    ramp = 200e-6 * np.clip((time - 14e-6) / 2e-6, 0, None)
    elapsed, _, settled = recovery.settling(time, vout + ramp, FIRST, FIRST + INTERVAL, 1e-6)
    assert not settled
    assert elapsed == pytest.approx(INTERVAL)


def test_settled_from_a_step_change():
    edges = FIRST + INTERVAL * np.arange(COUNT)
    micro = np.round(edges * 1e6)
    times = np.where(micro < 40, 1285e-9, 270e-9)
    settled = np.ones(COUNT, dtype=bool)
    since, reference = recovery.settled_from(edges, times, settled, T_EN, 60e-6)
    assert reference == pytest.approx(270e-9)
    assert since == pytest.approx(40e-6 - T_EN)


def test_settled_from_the_ten_percent_edge():
    edges = FIRST + INTERVAL * np.arange(COUNT)
    micro = np.round(edges * 1e6)
    settled = np.ones(COUNT, dtype=bool)

    # 9.6% above the late steps counts as alike, 11% does not
    times = np.where(micro < 36, 1285e-9, 270e-9)
    times[micro == 36] = 296e-9
    since, _ = recovery.settled_from(edges, times, settled, T_EN, 60e-6)
    assert since == pytest.approx(36e-6 - T_EN)
    times[micro == 36] = 300e-9
    since, _ = recovery.settled_from(edges, times, settled, T_EN, 60e-6)
    assert since == pytest.approx(40e-6 - T_EN)

    # faster by more than 10% is not alike either
    times[micro == 44] = 240e-9
    since, _ = recovery.settled_from(edges, times, settled, T_EN, 60e-6)
    assert since == pytest.approx(48e-6 - T_EN)


def test_settled_from_after_a_relapse():
    edges = FIRST + INTERVAL * np.arange(COUNT)
    micro = np.round(edges * 1e6)
    times = np.where(micro < 40, 1285e-9, 270e-9)
    settled = np.ones(COUNT, dtype=bool)
    times[micro == 64] = 700e-9
    since, reference = recovery.settled_from(edges, times, settled, T_EN, 60e-6)
    assert reference == pytest.approx(270e-9)
    assert since == pytest.approx(68e-6 - T_EN)

    settled[micro == 52] = False
    times[micro == 64] = 270e-9
    since, _ = recovery.settled_from(edges, times, settled, T_EN, 60e-6)
    assert since == pytest.approx(56e-6 - T_EN)


def test_settled_from_needs_late_steps():
    edges = FIRST + INTERVAL * np.arange(COUNT)
    micro = np.round(edges * 1e6)
    times = np.full(COUNT, 270e-9)
    settled = np.ones(COUNT, dtype=bool)
    with pytest.raises(MeasureError, match="fewer than three"):
        recovery.settled_from(edges, times, settled, T_EN, 92e-6)
    times[-1] = 500e-9
    with pytest.raises(MeasureError, match="last step"):
        recovery.settled_from(edges, times, settled, T_EN, 60e-6)
    settled[-3] = False
    with pytest.raises(MeasureError, match="did not settle"):
        recovery.settled_from(edges, times, settled, T_EN, 60e-6)


def test_steps_command(tmp_path):
    time = jittered_time(STEPS_END, 1e-9, 21)
    taus = [150e-9 if FIRST + index * INTERVAL < 30e-6 else 40e-9 for index in range(COUNT)]
    vin, vout = step_train(time, taus)
    outcm = np.full_like(time, 0.6)
    ready = np.where(time > 85e-6, 1.2, 0.0)
    write_wrdata(tmp_path / "steps.txt", ["time", "vin", "vout", "outcm", "v(vcm)", "v(ready)"],
                 [time, vin, vout, outcm, outcm, ready])
    result = run_cli(tmp_path, ["steps", "--t-en", str(T_EN), "--first", str(FIRST),
                                "--interval", str(INTERVAL), "--count", str(COUNT),
                                "--late-from", "60e-6"])
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = figures_of(result)
    assert figures["steps_settled_from_us"] == pytest.approx(32 - T_EN * 1e6, abs=1e-6)
    assert figures["steps_late_settle_ns"] == pytest.approx(40 * LN_1000, abs=0.3)
    assert figures["steps_first_settle_ns"] == pytest.approx(150 * LN_1000, abs=0.3)
    assert figures["step_10us_settle_ns"] == pytest.approx(150 * LN_1000, abs=0.3)
    assert figures["step_30us_settle_ns"] == pytest.approx(40 * LN_1000, abs=0.3)


def test_steps_command_against_the_input(tmp_path):
    time = jittered_time(STEPS_END, 1e-9, 21)
    vin, vout = step_train(time, [40e-9] * COUNT)
    outcm = np.full_like(time, 0.6)
    write_wrdata(tmp_path / "steps.txt", ["time", "vin", "vout", "outcm", "v(vcm)", "v(ready)"],
                 [time, vin, -vout, outcm, outcm, outcm])
    result = run_cli(tmp_path, ["steps", "--t-en", str(T_EN), "--first", str(FIRST),
                                "--interval", str(INTERVAL), "--count", str(COUNT),
                                "--late-from", "60e-6"])
    assert result.returncode == 1
    assert "against the input" in result.stderr
