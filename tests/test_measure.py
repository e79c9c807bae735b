# KRIQ measurement tests

import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "kriq_measure.py"
spec = importlib.util.spec_from_file_location("kriq_measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)
MeasureError = measure.MeasureError

# first lines of a real ngspice-45 run (PULSE and SIN into RC, then i(vdd) of a 10k load)
NGSPICE_EXCERPT = (
    " time            v(a)            v(b)            i(vdd)         \n"
    " 0.00000000e+00  0.00000000e+00  5.00000000e-01 -1.20000000e-04 \n"
    " 1.00000000e-10  0.00000000e+00  5.00000126e-01 -1.20000000e-04 \n"
    " 2.00000000e-10  0.00000000e+00  5.00000376e-01 -1.20000000e-04 \n"
)


def jittered_time(end, step, seed):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.4, 1.6, int(1.2 * end / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < end - 0.4 * step]
    return np.append(time, end)


def write_wrdata(path, names, columns):
    with open(path, "w") as file:
        file.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(file, np.column_stack(columns), fmt="% .8e", newline=" \n")


def run_cli(folder, arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(result):
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def db(ratio):
    return 20 * math.log10(ratio)


# system bench with known answers
T_EN, TAU, VQ_START, VQ_FINAL = 1e-6, 0.8e-6, 0.3, 0.6
PERIOD, RIPPLE = 100e-9, 0.4e-3
STEP, TAU_STEP, VQ_STEP = 16e-6, 0.4e-6, 0.05
END = 24e-6
GAIN_LOW, GAIN_HIGH = 0.98, 0.01
I_SUPPLY, VDD = 2e-3, 1.2
SYSTEM_ARGS = ["system", "--vdd", "1.2", "--t-en", "1e-6", "--period", "100e-9",
               "--settle-end", "11e-6", "--tone-window", "13e-6", "15e-6",
               "--ripple-window", "11e-6", "13e-6",
               "--step", "16e-6", "--end", "24e-6", "--power-window", "11e-6", "13e-6"]


def system_signals(time):
    vq = np.where(time < T_EN, VQ_START,
                  VQ_FINAL - (VQ_FINAL - VQ_START) * np.exp(-(time - T_EN) / TAU))
    vq = vq + np.where(time < STEP, 0.0, VQ_STEP * (1 - np.exp(-(time - STEP) / TAU_STEP)))
    vq = vq + RIPPLE * np.sin(2 * np.pi * time / PERIOD)
    low, high = 2 * np.pi * 1e6 * time, 2 * np.pi * 40e6 * time
    vin = 0.1 * np.cos(low) + 0.1 * np.cos(high + 0.3)
    vout = GAIN_LOW * 0.1 * np.cos(low - 0.1) + GAIN_HIGH * 0.1 * np.cos(high + 0.3 - 2.0)
    ivdd = -(I_SUPPLY + 0.2e-3 * np.sin(2 * np.pi * time / PERIOD))
    return vq, vin, vout, ivdd


def system_time(seed):
    # use fine steps only where the ripple and the 40 MHz tone are measured
    coarse = jittered_time(END, 2.5e-9, seed)
    fine = 10.5e-6 + jittered_time(5e-6, 0.6e-9, seed + 100)
    return np.union1d(coarse[(coarse < 10.5e-6) | (coarse > 15.5e-6)], fine)


@pytest.fixture(scope="module")
def system_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("system")
    time = system_time(seed=1)
    write_wrdata(folder / "system.txt", ["time", "v(xtop.vq)", "v(vin)", "v(vout)", "i(vdd)"],
                 [time, *system_signals(time)])
    return folder / "system.txt"


@pytest.fixture
def run_folder(tmp_path, system_file):
    shutil.copy(system_file, tmp_path / "system.txt")
    return tmp_path


# hd3 bench with known answers
HD3_DBC, HD2_DBC, HD3_GAIN = -45.0, -35.0, 0.9


def hd3_signals(time):
    phase = 2 * np.pi * 1e6 * time
    vin = 0.2 * np.cos(phase)
    fundamental = HD3_GAIN * 0.2
    vout = (0.6 + fundamental * np.cos(phase - 0.2)
            + fundamental * 10 ** (HD2_DBC / 20) * np.cos(2 * phase + 0.5)
            + fundamental * 10 ** (HD3_DBC / 20) * np.cos(3 * phase + 1.0)
            + fundamental * 1e-3 * np.cos(5 * phase))
    return vout, vin


# reader
def test_reads_ngspice_excerpt(tmp_path):
    path = tmp_path / "excerpt.txt"
    path.write_text(NGSPICE_EXCERPT)
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert data["time"][1] == pytest.approx(1e-10)
    assert data["v(b)"][2] == pytest.approx(5.00000376e-01)
    assert data["i(vdd)"][0] == pytest.approx(-1.2e-4)


def test_writer_matches_ngspice_layout(tmp_path):
    path = tmp_path / "written.txt"
    write_wrdata(path, ["time", "v(a)", "v(b)", "i(vdd)"],
                 [[0.0, 1e-10, 2e-10], [0.0, 0.0, 0.0], [0.5, 5.00000126e-01, 5.00000376e-01],
                  [-1.2e-4] * 3])
    assert path.read_text() == NGSPICE_EXCERPT


def test_reads_ngspice_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "rc.sp"
    deck.write_text("""wrdata reader check
vp a0 0 PULSE(0 1 1u 10n 10n 2u 5u)
vs b0 0 SIN(0.5 0.2 1meg)
r1 a0 a 1k
c1 a 0 100p
r2 b0 b 1k
c2 b 0 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 10u
wrdata rc.txt v(a) v(b)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    data = measure.read_wrdata(tmp_path / "rc.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    steps = np.diff(data["time"])
    print(f"ngspice rows {len(steps) + 1}, steps {steps.min():.3g} to {steps.max():.3g} s")
    assert steps.min() < 0.5 * steps.max()

    # compare with an RC of 100 ns at 1 MHz
    expected = db(1 / math.hypot(1, 2 * math.pi * 1e6 * 100e-9))
    amplitude = abs(measure.tone(data["time"], data["v(b)"], 1e6, 4e-6, 10e-6))
    print(f"rc gain {db(amplitude / 0.2):.4f} dB, expected {expected:.4f} dB")
    assert db(amplitude / 0.2) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" time            v(a)           \n", "no data rows"),
    (NGSPICE_EXCERPT.replace("5.00000126e-01", "5.0000x126e-01"), "unparsable"),
    (NGSPICE_EXCERPT.replace("5.00000126e-01", "nan"), "non-finite"),
    (NGSPICE_EXCERPT.replace(" i(vdd)         ", ""), "header names 3 columns"),
    (NGSPICE_EXCERPT.replace(" 5.00000126e-01 ", " "), "line 3 has 3 columns"),
    (NGSPICE_EXCERPT[:-20], "truncated"),
    (NGSPICE_EXCERPT.replace(" 2.00000000e-10", " 1.00000000e-10"), "does not increase"),
    (NGSPICE_EXCERPT.split("\n", 1)[1], "header"),
    (" time            v(a)            time            v(b)           \n"
     " 0.00000000e+00  1.00000000e+00  0.00000000e+00  2.00000000e+00 \n"
     " 1.00000000e-09  1.00000000e+00  1.00000000e-09  2.00000000e+00 \n", "wr_singlescale"),
])
def test_reader_rejects(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


# tones
def test_tone_amplitude_and_phase():
    time = jittered_time(10e-6, 2e-9, seed=2)
    signal = 0.45 + 0.3 * np.cos(2 * np.pi * 1e6 * time + 0.7) + 0.05 * np.sin(2 * np.pi * 7e6 * time)
    amplitude = measure.tone(time, signal, 1e6, 2e-6, 8e-6, others=(7e6,))
    print(f"tone {abs(amplitude):.6f} at {np.angle(amplitude):.4f} rad")
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(0.7 + 2 * np.pi * 1e6 * 2e-6 - 4 * np.pi, abs=2e-3)
    second = measure.tone(time, signal, 7e6, 2e-6, 8e-6, others=(1e6,))
    assert abs(second) == pytest.approx(0.05, rel=2e-3)


def test_gain_and_rejection(system_file):
    data = measure.read_wrdata(system_file)
    time, vq, vin, vout, ivdd = data.values()
    low = measure.gain_db(time, vin, vout, 1e6, 13e-6, 15e-6, others=(40e6,))
    high = measure.gain_db(time, vin, vout, 40e6, 13e-6, 15e-6, others=(1e6,))
    rejection = measure.rejection_db(time, vin, vout, 1e6, 40e6, 13e-6, 15e-6)
    print(f"gain {low:.4f} dB and {high:.4f} dB, rejection {rejection:.4f} dB")
    assert low == pytest.approx(db(GAIN_LOW), abs=0.05)
    assert high == pytest.approx(db(GAIN_HIGH), abs=0.05)
    assert rejection == pytest.approx(db(GAIN_LOW / GAIN_HIGH), abs=0.05)

    # check that swapped input and output flip the sign
    swapped = measure.rejection_db(time, vout, vin, 1e6, 40e6, 13e-6, 15e-6)
    assert swapped == pytest.approx(-db(GAIN_LOW / GAIN_HIGH), abs=0.05)


def test_hd3():
    time = jittered_time(12e-6, 5e-9, seed=3)
    vout, vin = hd3_signals(time)
    distortion = measure.hd3_dbc(time, vout, 1e6, 2e-6, 12e-6)
    print(f"hd3 {distortion:.3f} dBc")
    assert distortion == pytest.approx(HD3_DBC, abs=0.2)


@pytest.mark.parametrize("t1", [8.5e-6, 8.02e-6, 7.98e-6])
def test_tone_rejects_partial_periods(t1):
    time = jittered_time(10e-6, 2e-9, seed=4)
    signal = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.tone(time, signal, 1e6, 2e-6, t1)


def test_tone_accepts_nearly_whole_periods():
    time = jittered_time(10e-6, 2e-9, seed=4)
    signal = np.cos(2 * np.pi * 1e6 * time)
    assert abs(measure.tone(time, signal, 1e6, 2e-6, 8.005e-6)) == pytest.approx(1, rel=5e-3)


def test_tone_rejects_partial_periods_of_other_tone():
    time = jittered_time(10e-6, 2e-9, seed=4)
    signal = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.tone(time, signal, 1e6, 2e-6, 8e-6, others=(1.25e6,))


def test_tone_rejects_window_past_data():
    time = jittered_time(10e-6, 2e-9, seed=5)
    signal = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="runs past the data"):
        measure.tone(time, signal, 1e6, 6e-6, 11e-6)
    with pytest.raises(MeasureError, match="runs past the data"):
        measure.tone(time, signal, 1e6, -1e-6, 3e-6)


def test_tone_rejects_coarse_steps():
    time = jittered_time(10e-6, 20e-9, seed=6)
    signal = np.cos(2 * np.pi * 4e6 * time)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.tone(time, signal, 4e6, 2e-6, 8e-6)


# settling
T_START, BAND = 1e-6, 2e-3


def settle_signal(time, step):
    settling = step * np.exp(-np.clip(time - T_START, 0, None) / TAU)
    return 0.5 - settling + RIPPLE * np.sin(2 * np.pi * time / PERIOD + 0.4)


def analytic_settle(step):
    periods = np.arange(200)
    means = step * TAU / PERIOD * (np.exp(-periods * PERIOD / TAU) - np.exp(-(periods + 1) * PERIOD / TAU))
    last = np.flatnonzero(np.abs(means) > BAND)[-1]
    margin = np.min(np.abs(np.abs(means[last:last + 2]) - BAND)) / BAND
    return (last + 1) * PERIOD, margin


@pytest.mark.parametrize("step", [0.3, -0.2])
def test_exponential_settle(step):
    time = jittered_time(20e-6, 2e-9, seed=7)
    v = settle_signal(time, step)
    settle = measure.settle_time(time, v, T_START, PERIOD, BAND, (12e-6, 20e-6))
    continuous = TAU * math.log(abs(step) / BAND)
    discrete, margin = analytic_settle(step)
    print(f"settle {settle * 1e6:.4f} us, periods {discrete * 1e6:.4f} us, "
          f"continuous {continuous * 1e6:.4f} us")
    assert margin > 0.02
    assert abs(settle - continuous) <= PERIOD
    assert settle == pytest.approx(discrete, abs=1e-3 * PERIOD)


def test_ripple_of_settled_signal():
    time = jittered_time(20e-6, 2e-9, seed=8)
    v = settle_signal(time, 0.3)
    ripple = measure.ripple_pp(time, v, 15e-6, 17e-6)
    print(f"ripple {ripple * 1e3:.4f} mVpp")
    assert ripple == pytest.approx(2 * RIPPLE, rel=0.01)


def bump(time, period_index, height):
    start = T_START + period_index * PERIOD
    inside = (time >= start) & (time <= start + PERIOD)
    return np.where(inside, height * (1 - np.cos(2 * np.pi * (time - start) / PERIOD)), 0.0)


@pytest.mark.parametrize("early, late, expected_period", [
    (6e-3, 3e-3, 40),
    (3e-3, 6e-3, 40),
    (6e-3, -3e-3, 40),
    (-3e-3, 6e-3, 40),
    (6e-3, 1.5e-3, 10),
    (1.5e-3, 6e-3, 40),
    (1.5e-3, 1e-3, None),
])
def test_settle_takes_last_excursion(early, late, expected_period):
    time = jittered_time(20e-6, 2e-9, seed=9)
    v = 0.5 + RIPPLE * np.sin(2 * np.pi * time / PERIOD) + bump(time, 10, early) + bump(time, 40, late)
    settle = measure.settle_time(time, v, T_START, PERIOD, BAND, (12e-6, 20e-6))
    expected = 0.0 if expected_period is None else (expected_period + 1) * PERIOD
    print(f"excursions {early * 1e3:+.1f} then {late * 1e3:+.1f} mV: settle {settle * 1e6:.4f} us")
    assert settle == pytest.approx(expected, abs=1e-3 * PERIOD)


def test_settle_rejects_ramp():
    time = jittered_time(20e-6, 2e-9, seed=10)
    v = 0.3 + 1e3 * time
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(time, v, T_START, PERIOD, BAND, (12e-6, 20e-6))


def test_settle_rejects_slow_drift():
    # Drift 3 mV, so every period stays inside the band while the window halves differ by 1.5 mV.
    time = jittered_time(20e-6, 2e-9, seed=20)
    v = 0.5 + 3e-3 * np.clip(time - 12e-6, 0, None) / 8e-6
    with pytest.raises(MeasureError, match="halves differ"):
        measure.settle_time(time, v, T_START, PERIOD, BAND, (12e-6, 20e-6))


def test_settle_rejects_excursion_in_final_window():
    time = jittered_time(20e-6, 2e-9, seed=11)
    v = 0.5 + bump(time, 150, 4e-3)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(time, v, T_START, PERIOD, BAND, (12e-6, 20e-6))


def test_settle_rejects_window_past_data():
    time = jittered_time(20e-6, 2e-9, seed=12)
    v = settle_signal(time, 0.3)
    with pytest.raises(MeasureError, match="runs past the data"):
        measure.settle_time(time, v, T_START, PERIOD, BAND, (18e-6, 22e-6))


@pytest.mark.parametrize("first, second", [(5e-3, -2e-3), (-2e-3, 5e-3), (2e-3, -5e-3), (-5e-3, 2e-3)])
def test_ripple_takes_both_extremes(first, second):
    time = jittered_time(10e-6, 2e-9, seed=13)
    v = 0.5 + first * np.exp(-((time - 3e-6) / 20e-9) ** 2) + second * np.exp(-((time - 6e-6) / 20e-9) ** 2)
    ripple = measure.ripple_pp(time, v, 2e-6, 8e-6)
    print(f"spikes {first * 1e3:+.1f} and {second * 1e3:+.1f} mV: ripple {ripple * 1e3:.4f} mVpp")
    assert ripple == pytest.approx(abs(first - second), rel=0.01)


def test_ripple_rejects_window_past_data():
    time = jittered_time(10e-6, 2e-9, seed=14)
    with pytest.raises(MeasureError, match="runs past the data"):
        measure.ripple_pp(time, np.zeros_like(time), 9e-6, 11e-6)


# supply power
def test_power_of_known_current():
    time = jittered_time(10e-6, 2e-9, seed=15)
    i_vdd = -(1e-3 + 0.5e-3 * (time - 2e-6) / 6e-6)
    power = measure.mean_power(time, i_vdd, 1.2, 2e-6, 8e-6, sign=-1)
    print(f"power {power * 1e3:.6f} mW")
    assert power == pytest.approx(1.2 * 1.25e-3, rel=1e-6)

    # check that a current of the wrong sign fails
    with pytest.raises(MeasureError, match="check the sign"):
        measure.mean_power(time, -i_vdd, 1.2, 2e-6, 8e-6, sign=-1)
    with pytest.raises(MeasureError, match="check the sign"):
        measure.mean_power(time, i_vdd, 1.2, 2e-6, 8e-6, sign=1)


def test_power_rejects_window_past_data():
    time = jittered_time(10e-6, 2e-9, seed=16)
    with pytest.raises(MeasureError, match="runs past the data"):
        measure.mean_power(time, -np.ones_like(time), 1.2, 5e-6, 12e-6, sign=-1)


# command line
def with_option(option, *values):
    arguments = list(SYSTEM_ARGS)
    index = arguments.index(option)
    arguments[index + 1:index + 1 + len(values)] = values
    return arguments


def copy_system(change=None):
    def prepare(folder, system_file):
        lines = system_file.read_text().split("\n")
        (folder / "system.txt").write_text("\n".join(change(lines) if change else lines))
    return prepare


def garble(lines):
    lines[500] = lines[500].replace("e-0", "x-0", 1)
    return lines


def drop_column(lines):
    return [line[:-16] if index else line for index, line in enumerate(lines)]


def cut(lines):
    return lines[:-2] + [lines[-2][:40]]


def empty(folder, system_file):
    (folder / "system.txt").write_text("")


def ramp(folder, system_file):
    data = measure.read_wrdata(system_file)
    time = data["time"]
    write_wrdata(folder / "system.txt", ["time", "v(vq)", "v(vin)", "v(vout)", "i(vdd)"],
                 [time, 0.3 + 1e4 * time, *list(data.values())[2:]])


def hd3_file(names, swap):
    def prepare(folder, system_file):
        time = jittered_time(12e-6, 5e-9, seed=17)
        vout, vin = hd3_signals(time)
        columns = [vin, vout] if swap else [vout, vin]
        write_wrdata(folder / "hd3.txt", names, [time, *columns])
    return prepare


HD3_ARGS = ["hd3", "--window", "2e-6", "12e-6"]
CLI_CASES = {
    "system": (copy_system(), SYSTEM_ARGS),
    "hd3": (hd3_file(["time", "v(vout)", "v(vin)"], swap=False), HD3_ARGS),
    "hd3 swapped columns": (hd3_file(["time", "v(vin)", "v(vout)"], swap=True), HD3_ARGS),
    "missing file": (None, SYSTEM_ARGS),
    "missing hd3 file": (None, HD3_ARGS),
    "empty file": (empty, SYSTEM_ARGS),
    "garbled number": (copy_system(garble), SYSTEM_ARGS),
    "missing column": (copy_system(drop_column), SYSTEM_ARGS),
    "truncated": (copy_system(cut), SYSTEM_ARGS),
    "recovery past data": (copy_system(), with_option("--end", "30e-6")),
    "power past data": (copy_system(), with_option("--power-window", "20e-6", "26e-6")),
    "partial periods": (copy_system(), with_option("--tone-window", "13e-6", "15.25e-6")),
    "short settle": (copy_system(), with_option("--settle-end", "2.5e-6")),
    "ramp": (ramp, SYSTEM_ARGS),
    "no SIGNOFF_DIR": ("unset", SYSTEM_ARGS),
}


@pytest.fixture(scope="module")
def cli_results(tmp_path_factory, system_file):
    jobs = {}
    for name, (prepare, arguments) in CLI_CASES.items():
        folder = tmp_path_factory.mktemp("cli")
        if prepare == "unset":
            folder = None
        elif prepare:
            prepare(folder, system_file)
        jobs[name] = (folder, arguments)

    # Run four at a time, because each start pays for the numpy import.
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(run_cli, *job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def cli(cli_results, name):
    result = cli_results[name]
    print(f"cli {name}: exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result.returncode, figures_of(result)


def test_cli_system(cli_results):
    code, figures = cli(cli_results, "system")
    assert code == 0
    assert set(figures) == {"vq_settle_us", "vq_ripple_mvpp", "rej_db", "rec_us", "p_mw",
                            "vq_final_v", "vq_after_step_v"}
    settle = TAU * math.log((VQ_FINAL - VQ_START) / BAND)
    recovery = TAU_STEP * math.log(VQ_STEP / BAND)
    assert abs(figures["vq_settle_us"] - settle * 1e6) <= PERIOD * 1e6
    assert abs(figures["rec_us"] - recovery * 1e6) <= PERIOD * 1e6
    assert figures["vq_ripple_mvpp"] == pytest.approx(2 * RIPPLE * 1e3, rel=0.01)
    assert figures["rej_db"] == pytest.approx(db(GAIN_LOW / GAIN_HIGH), abs=0.05)
    assert figures["p_mw"] == pytest.approx(VDD * I_SUPPLY * 1e3, rel=1e-3)
    assert figures["vq_final_v"] == pytest.approx(VQ_FINAL, abs=1e-4)
    assert figures["vq_after_step_v"] == pytest.approx(VQ_FINAL + VQ_STEP, abs=1e-4)


def test_cli_hd3(cli_results):
    code, figures = cli(cli_results, "hd3")
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.2)
    assert figures["gain_db_1mhz"] == pytest.approx(db(HD3_GAIN), abs=0.05)


@pytest.mark.parametrize("name", [name for name in CLI_CASES if name not in ("system", "hd3")])
def test_cli_fails(cli_results, name):
    code, figures = cli(cli_results, name)
    assert code != 0
    assert not figures
    assert "kriq_measure" in cli_results[name].stderr
