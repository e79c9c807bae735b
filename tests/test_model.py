# Tests of the model, its parameter fits and the model benches' figures
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import kriq_extract  # noqa: E402
import kriq_model  # noqa: E402
from kriq_trim import BenchError  # noqa: E402


# Harmonics of a record over whole periods
def test_harmonics_known_answer():
    periods, points = 3, 64
    phase = 2 * np.pi * np.arange(periods * points) / points
    record = 0.2 * np.sin(phase + 0.3) + 0.004 * np.sin(2 * phase) + 0.0002 * np.cos(3 * phase) + 0.01
    amplitudes = kriq_model.harmonics(record, periods)
    assert amplitudes == pytest.approx([0.2, 0.004, 0.0002], rel=1e-9)


def test_harmonics_rejects_a_record_off_whole_periods():
    with pytest.raises(BenchError):
        kriq_model.harmonics(np.zeros(130), 3)
    with pytest.raises(BenchError):
        kriq_model.harmonics([0.0, math.nan] * 64, 2)


def test_distortion_in_both_orders():
    assert kriq_model.distortion_dbc([1.0, 0.01, 0.001]) == pytest.approx((-40.0, -60.0))
    assert kriq_model.distortion_dbc([1.0, 0.001, 0.01]) == pytest.approx((-60.0, -40.0))
    assert kriq_model.distortion_dbc([0.5, 0.01, 0.001]) == pytest.approx((-33.979, -53.979), abs=1e-3)
    with pytest.raises(BenchError):
        kriq_model.distortion_dbc([0.0, 0.01, 0.001])


def test_record_reading(tmp_path):
    path = tmp_path / "tone_000.txt"
    path.write_text("# amplitude 1.0e-01 frequency 1.0e+06 periods 2 points 3\n1\n2\n3\n")
    assert kriq_model.read_record(path) == (0.1, 1e6, 2, [1.0, 2.0, 3.0])
    path.write_text("# amplitude 1.0e-01 frequency 1.0e+06 periods 2 points 4\n1\n2\n3\n")
    with pytest.raises(BenchError):
        kriq_model.read_record(path)
    path.write_text("# amplitude 1.0e-01 frequency 1.0e+06 periods 2 points 3\n1\nx\n3\n")
    with pytest.raises(BenchError):
        kriq_model.read_record(path)
    with pytest.raises(BenchError):
        kriq_model.read_record(tmp_path / "missing.txt")


# Cutoff error against the transistors' cutoff, signed
def test_cutoff_error_reference_and_sign():
    assert kriq_model.cutoff_error_pct(10.3e6, 10e6) == pytest.approx(3.0)
    assert kriq_model.cutoff_error_pct(9.7e6, 10e6) == pytest.approx(-3.0)
    assert kriq_model.cutoff_error_pct(10e6, 10.3e6) == pytest.approx(-2.9126, abs=1e-4)
    with pytest.raises(BenchError):
        kriq_model.cutoff_error_pct(10e6, 0.0)
    with pytest.raises(BenchError):
        kriq_model.cutoff_error_pct(math.nan, 10e6)


def test_model_lines():
    figures = kriq_model.parse_model("junk\nmodel_fc_hz = 1.0e7\nmodel_vq = 0.66\n")
    assert figures == {"model_fc_hz": 1e7, "model_vq": 0.66}
    with pytest.raises(BenchError):
        kriq_model.parse_model("model_fc_hz = ten\n")
    with pytest.raises(BenchError):
        kriq_model.parse_model("model_fc_hz = nan\n")


# Parameter fits
def test_input_fit_known_answer():
    vin = kriq_extract.grid(*kriq_extract.VIN_GRID)
    curve = 1e-4 * vin - 2e-4 * vin ** 3 + 1e-5 * vin ** 5
    assert kriq_extract.fit_input(vin, curve) == pytest.approx([1e-4, -2e-4, 1e-5], rel=1e-6)


def test_gm_cell_fit_known_answer():
    vin = np.arange(-0.4, 0.4 + 1e-9, 0.005)
    curve = 5e-9 + 2.8e-6 * np.tanh(1e-5 * vin / 2.8e-6)
    figures = kriq_extract.fit_gmq(vin, curve)
    assert figures["gmq_s"] == pytest.approx(1e-5, rel=2e-3)
    assert figures["gmq_zero_a"] == pytest.approx(5e-9)
    assert figures["gmq_max_a"] > 0 > figures["gmq_min_a"]
    with pytest.raises(BenchError):
        kriq_extract.fit_gmq(vin, -curve)


# Model runs on synthetic parameters
GM = 100e-6
C1 = 1.125e-12
LOAD = 0.5e-12
C2 = 2 * C1 - LOAD / 2


def butterworth_cutoff(gm, c1):
    """S3 damps N1, so Q is the square root of C1 over C2 with the load."""
    return gm / (2 * math.pi * c1 * math.sqrt(2))


def synthetic_params(path, gm_of_code=lambda code: GM, c1=C1):
    """An ideal biquad: equal linear slaves with no output conductance."""
    scalars = {
        "c1_f": c1, "c2_f": 2 * c1 - LOAD / 2, "c12_f": 0.0, "c21_f": 0.0, "load_f": LOAD,
        "c1q_f": 1.3e-12, "c2q_f": 10e-12, "c_vq_f": 3e-12, "r2_drawn_ohm": 35e3, "g_vq_s": 0.0, "vq_bias": 0.65, "vdd": 1.2,
        "g_sense_n1_s": 0.0, "g_sense_out_s": 0.0, "g_sense_master_s": 0.0,
        "cmp_offset_v": 0.0, "cmp_delay_rise_s": 50e-9, "cmp_delay_fall_s": 50e-9,
        "gmq_s": 1e-5, "gmq_zero_a": 0.0, "gmq_max_a": 2.8e-6, "gmq_min_a": -2.8e-6, "iq_a": 0.6e-6,
        "odac_unit_a": 1e-8, "odac_half_a": -1e-8, "kick_a": 1e-5, "az_ohm": 700.0,
        "vq_min": 0.3, "vq_max": 1.1, "vq_step": 0.025, "v_step": 0.01, "v_points": 31, "vq_points": 33,
    }
    lines = ["# synthetic parameters of an ideal biquad"]
    lines += [f"{name} {value:.9e}" for name, value in scalars.items()]
    for code in range(16):
        lines += [f"gm_c{code:02d} {gm_of_code(code):.9e}", f"a3_c{code:02d} 0", f"a5_c{code:02d} 0",
                  f"gm_per_cm_c{code:02d} 0", f"vcm_c{code:02d} 0.3", f"vfreq_c{code:02d} 0.5"]
        for row in range(33):
            lines.append(f"gcm_c{code:02d}_q{row:02d} 0")
            for column in range(31):
                lines.append(f"law_c{code:02d}_q{row:02d}_v{column:02d} 0")
                lines.append(f"cmm_c{code:02d}_q{row:02d}_v{column:02d} 0")
                lines.append(f"sla_c{code:02d}_q{row:02d}_v{column:02d} 0")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def model_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "tb.vvp"
    command = ["iverilog", "-g2012", "-P", "kriq_model_tb.STEP_NS=1.0", "-o", str(target)]
    command += [str(ROOT / source) for source in kriq_model.MODEL_SOURCES]
    print("compiling the model", flush=True)
    subprocess.run(command, check=True)
    return target


def test_model_cutoff_known_answer(model_build, tmp_path):
    expected = butterworth_cutoff(GM, C1)
    params = synthetic_params(tmp_path / "params.txt")
    figures = kriq_model.run_model(model_build, params, tmp_path, ["+mode=ac", "+settle_us=2.5"], "ac")
    assert figures["model_dc_gain"] == pytest.approx(1.0, abs=1e-3)
    assert figures["model_fc_hz"] == pytest.approx(expected, rel=0.01)


def test_model_cutoff_follows_c1(model_build, tmp_path):
    expected = butterworth_cutoff(GM, 2 * C1)
    params = synthetic_params(tmp_path / "params.txt", c1=2 * C1)
    figures = kriq_model.run_model(model_build, params, tmp_path, ["+mode=ac", "+settle_us=2.5"], "ac")
    assert figures["model_fc_hz"] == pytest.approx(expected, rel=0.01)


def trim_gain_db(code, gm_of_code):
    ratio = 10e6 / butterworth_cutoff(gm_of_code(code), C1)
    return -10 * math.log10(1 + ratio ** 4)


@pytest.mark.parametrize("cutoff_code7", [9.9e6, 9.75e6])
def test_model_trim_picks_the_nearer_code(model_build, tmp_path, cutoff_code7):
    # cutoffs 4% apart a code, code 7 nearer -3 dB in the first case, code 8 in the second
    gm7 = cutoff_code7 * 2 * math.pi * C1 * math.sqrt(2)

    def gm_of_code(code):
        return gm7 * 1.04 ** (code - 7)

    gains = {code: trim_gain_db(code, gm_of_code) for code in range(16)}
    nearest = min(range(16), key=lambda code: (abs(gains[code] + 3), code))
    assert nearest == (7 if cutoff_code7 == 9.9e6 else 8)
    params = synthetic_params(tmp_path / "params.txt", gm_of_code)
    figures = kriq_model.run_model(model_build, params, tmp_path,
                                   ["+mode=trim", "+settle_us=2.5", "+relock_us=0.5"], "trim")
    assert figures["model_code_trimmed"] == nearest
    assert figures["model_fc_trimmed_hz"] == pytest.approx(butterworth_cutoff(gm_of_code(nearest), C1), rel=0.01)


# A missing or garbled parameter file stops the model
def test_model_stops_on_bad_parameters(model_build, tmp_path):
    with pytest.raises(BenchError):
        kriq_model.run_model(model_build, tmp_path / "missing.txt", tmp_path, ["+mode=ac"], "missing")
    params = synthetic_params(tmp_path / "params.txt")
    text = params.read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("c1_f 1.125", "c1_f one", 1))
    with pytest.raises(BenchError):
        kriq_model.run_model(model_build, garbled, tmp_path, ["+mode=ac"], "garbled")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("law_c03_q10_v05")))
    with pytest.raises(BenchError):
        kriq_model.run_model(model_build, short, tmp_path, ["+mode=ac"], "short")


def test_tone_tags_use_the_nominal_point():
    assert kriq_model.tone_tag(0.1, 1e6) == "100mv_1mhz"
    assert kriq_model.tone_tag(0.01, 1e5) == "10mv_0p1mhz"
    assert kriq_model.tone_tag(0.3, 10e6) == "300mv_10mhz"
