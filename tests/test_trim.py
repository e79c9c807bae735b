# Trim search and command-bench parsing
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import kriq_trim  # noqa: E402


def table_search(gains):
    calls = []

    def gain_of_code(code):
        calls.append(code)
        return gains[code]

    code, seen = kriq_trim.search_code(gain_of_code)
    return code, seen, calls


def linear(slope, offset):
    return [offset + slope * code for code in range(16)]


@pytest.mark.parametrize("crossing", range(16))
def test_search_finds_nearest_code(crossing):
    # gain crosses -3 dB just above each code in turn
    gains = linear(0.5, -3.0 - 0.5 * crossing + 0.1)
    code, seen, calls = table_search(gains)
    expected = min(range(16), key=lambda c: (abs(gains[c] + 3.0), c))
    print(f"crossing {crossing}: picked {code} after {len(calls)} runs")
    assert code == expected
    assert len(set(calls)) <= 6


def test_search_picks_lower_neighbour_when_nearer():
    gains = linear(0.6, -7.0)
    gains[6] = -3.05
    gains[7] = -2.2
    code, _, _ = table_search(gains)
    assert code == 6


def test_search_picks_upper_neighbour_when_nearer():
    gains = linear(0.6, -7.0)
    gains[6] = -3.8
    gains[7] = -2.95
    code, _, _ = table_search(gains)
    assert code == 7


def test_search_ends_of_range():
    assert table_search(linear(0.1, -10.0))[0] == 15
    assert table_search(linear(0.1, 1.0))[0] == 0


def test_parse_figures_reads_values():
    output = "noise\nfc_hz = 1.0e7\ngain_10m_db = -3.1\nvq_lock = 0.66\n"
    figures = kriq_trim.parse_figures(output, ["fc_hz", "gain_10m_db", "vq_lock"])
    assert figures == {"fc_hz": 1.0e7, "gain_10m_db": -3.1, "vq_lock": 0.66}


@pytest.mark.parametrize("output", [
    "fc_hz = 1e7\ngain_10m_db = -3\n",
    "fc_hz = 1e7\ngain_10m_db = \nvq_lock = 0.6\n",
    "fc_hz = 1e7\ngain_10m_db = abc\nvq_lock = 0.6\n",
    "fc_hz = nan\ngain_10m_db = -3\nvq_lock = 0.6\n",
    "Error: no such vector f3\nfc_hz = 1e7\ngain_10m_db = -3\nvq_lock = 0.6\n",
    "",
])
def test_parse_figures_fails_on_bad_output(output):
    with pytest.raises(kriq_trim.BenchError):
        kriq_trim.parse_figures(output, ["fc_hz", "gain_10m_db", "vq_lock"])


def test_header_changes_only_temperature_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.lib x mos_ss\n.temp -40\n.param vdd=1.08\n")
    text = kriq_trim.header_at(header, temp=27, vdd=1.2)
    assert text == "* ss_cold\n.lib x mos_ss\n.temp 27\n.param vdd=1.2\n"


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* broken\n.param vdd=1.2\n")
    with pytest.raises(kriq_trim.BenchError):
        kriq_trim.header_at(header, temp=27)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert kriq_trim.main(["trim"]) == 1


# DAC figures

def rising(first, ratio):
    return [first * ratio ** code for code in range(16)]


def test_dac_figures_known_answer():
    cutoffs = rising(7.5e6, 1.04)
    figures = kriq_trim.dac_figures(cutoffs)
    assert figures["dac_step_min_pct"] == pytest.approx(4.0)
    assert figures["dac_step_max_pct"] == pytest.approx(4.0)
    assert figures["dac_monotonic"] == 1
    assert figures["dac_span_low_pct"] == pytest.approx(25.0)
    assert figures["dac_span_high_pct"] == pytest.approx((7.5 * 1.04 ** 15 / 10 - 1) * 100)
    assert figures["dac_span_margin_pct"] == pytest.approx(25.0)


@pytest.mark.parametrize("small_first", [True, False])
def test_dac_steps_worst_in_both_orders(small_first):
    cutoffs = rising(7.5e6, 1.03)
    low, high = (1, 13) if small_first else (13, 1)
    cutoffs = [fc * (1.02 if code > low else 1) for code, fc in enumerate(cutoffs)]
    cutoffs = [fc * (1.025 if code > high else 1) for code, fc in enumerate(cutoffs)]
    figures = kriq_trim.dac_figures(cutoffs)
    assert figures["dac_step_max_pct"] == pytest.approx((1.03 * 1.025 - 1) * 100)
    assert figures["dac_step_min_pct"] == pytest.approx(3.0)
    print(f"small step first {small_first}: {figures}")


@pytest.mark.parametrize("bottom, top, margin", [
    (8.0e6, 13.0e6, 20.0),
    (7.0e6, 11.0e6, 10.0),
])
def test_dac_span_margin_takes_the_nearer_end(bottom, top, margin):
    cutoffs = [bottom + (top - bottom) * code / 15 for code in range(16)]
    figures = kriq_trim.dac_figures(cutoffs)
    assert figures["dac_span_margin_pct"] == pytest.approx(margin)


def test_dac_target_outside_the_curve_gives_negative_margin():
    figures = kriq_trim.dac_figures(rising(10.5e6, 1.03))
    assert figures["dac_span_margin_pct"] == pytest.approx(-5.0)


def test_dac_reversal_is_not_monotonic():
    cutoffs = rising(7.5e6, 1.04)
    cutoffs[9] = cutoffs[7]
    figures = kriq_trim.dac_figures(cutoffs)
    assert figures["dac_monotonic"] == 0
    assert figures["dac_step_min_pct"] < 0


@pytest.mark.parametrize("cutoffs", [
    [10e6] * 15,
    [10e6] * 17,
    [10e6] * 15 + [float("nan")],
    [0.0] + [10e6] * 15,
    [],
])
def test_dac_figures_fail_on_bad_input(cutoffs):
    with pytest.raises(kriq_trim.BenchError):
        kriq_trim.dac_figures(cutoffs)


# Q-loop figures

def test_loop_figures_known_answer():
    # a = 0.6 mS/V x 10 uS x 50 mV / 1 pF = 300, a/C2q = 3e13, gd/C1q = 9.4e6, a.R2 = 1.002e7
    figures = kriq_trim.loop_figures(0.6e-3, 10e-6, 50e-3, 1e-12, 10e-12, 33.4e3, 9.4e-6)
    omega = math.sqrt(3e13)
    assert figures["loop_f0_mhz"] == pytest.approx(omega / (2 * math.pi) / 1e6)
    assert figures["loop_q_drawn"] == pytest.approx(omega / 1.942e7)
    assert figures["loop_q_gd_only"] == pytest.approx(omega / 9.4e6)
    assert figures["r2_kohm"] == pytest.approx((2 * omega - 9.4e6) / 300 / 1e3)
    assert figures["gd_overdamps"] == 0


def test_loop_figures_k7_sign_does_not_matter():
    plus = kriq_trim.loop_figures(0.6e-3, 10e-6, 50e-3, 1e-12, 10e-12, 33.4e3, 9.4e-6)
    minus = kriq_trim.loop_figures(-0.6e-3, 10e-6, 50e-3, 1e-12, 10e-12, 33.4e3, 9.4e-6)
    assert plus == minus


def test_loop_without_gd_is_the_plain_equation():
    # gd = 0 leaves Q = 1/(R2.sqrt(a.C2q)) and R2 = 2/sqrt(a.C2q)
    figures = kriq_trim.loop_figures(0.6e-3, 10e-6, 50e-3, 1e-12, 10e-12, 33.4e3, 0.0)
    assert figures["loop_q_drawn"] == pytest.approx(1 / (33.4e3 * math.sqrt(300 * 10e-12)))
    assert figures["r2_kohm"] == pytest.approx(2 / math.sqrt(300 * 10e-12) / 1e3)
    assert figures["gd_overdamps"] == 0


def test_loop_overdamped_by_gd_needs_no_r2():
    figures = kriq_trim.loop_figures(0.6e-3, 10e-6, 50e-3, 1e-12, 10e-12, 33.4e3, 14.3e-6)
    assert figures["r2_kohm"] == 0
    assert figures["gd_overdamps"] == 1
    assert figures["loop_q_gd_only"] == pytest.approx(math.sqrt(3e13) / 14.3e6)
    assert figures["loop_q_gd_only"] < 0.5


@pytest.mark.parametrize("index, value", [
    (0, 0.0), (1, 0.0), (2, -1e-3), (3, 0.0), (4, float("nan")), (5, 0.0), (6, float("inf")),
])
def test_loop_figures_fail_on_bad_input(index, value):
    values = [0.6e-3, 10e-6, 50e-3, 1e-12, 10e-12, 33.4e3, 9.4e-6]
    values[index] = value
    with pytest.raises(kriq_trim.BenchError):
        kriq_trim.loop_figures(*values)


# gd lines of the loop deck on a known conductance

@pytest.mark.parametrize("v0", [-0.05, 0.05])
def test_gd_lines_measure_known_conductance(tmp_path, v0):
    # 100 kohm and a cubic source: g = 10 uS + 3 x 1e-3 x v0^2 = 17.5 uS at either polarity.
    # The cube is written as a product because ngspice's ^ drops the sign of a negative base.
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "gd.sp"
    deck.write_text(f"""gd lines check
rload a b 100k
bcubic a b i = 1e-3*(v(a)-v(b))*(v(a)-v(b))*(v(a)-v(b))
rforce a af 1
vforce af b dc 0
rb b 0 1
.control
set num_threads=1
set v0s = {v0}
{kriq_trim.GD_LINES}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = kriq_trim.parse_figures(result.stdout, ["gd_s"])
    print(f"v0 {v0}: gd {figures['gd_s'] * 1e6:.4f} uS")
    assert figures["gd_s"] == pytest.approx(17.5e-6, rel=1e-3)


@pytest.mark.parametrize("r2, c2q, c_vq", [(33.4e3, 10e-12, 2.3e-12), (16.7e3, 20e-12, 0.5e-12)])
def test_r2_lines_measure_known_branch(tmp_path, r2, c2q, c_vq):
    # VQ carries a gate capacitance with 5 kohm of channel behind it, which
    # the old 20 MHz admittance reading took for part of R2, and a sink's
    # 3.3 Mohm, which a one-frequency reading takes for part of C2q.
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "r2.sp"
    deck.write_text(f"""r2 lines check
vhold vqh 0 dc 0.6 ac 1
rhold vqh vq 1
cvq vq g {c_vq}
rch g 0 5k
rsink vq 0 3.3meg
r2 vq vqc {r2}
c2q vqc 0 {c2q}
.control
set num_threads=1
{kriq_trim.R2_LINES.format(vqc="vqc")}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = kriq_trim.parse_figures(result.stdout, ["c2q_f", "r2_drawn_ohm", "c_vq_f", "g_vq_s"])
    print(f"R2 {figures['r2_drawn_ohm'] / 1e3:.3f} kohm, C2q {figures['c2q_f'] * 1e12:.3f} pF, "
          f"C at VQ {figures['c_vq_f'] * 1e12:.3f} pF")
    # The gate path's real part grows with frequency, which the two-frequency
    # reading leaves in at about 1%, so the bounds are 3%.
    assert figures["r2_drawn_ohm"] == pytest.approx(r2, rel=0.03)
    assert figures["c2q_f"] == pytest.approx(c2q, rel=0.03)
    assert figures["c_vq_f"] == pytest.approx(c_vq, rel=0.05)
    assert figures["g_vq_s"] == pytest.approx(1 / 3.3e6, rel=0.2)
