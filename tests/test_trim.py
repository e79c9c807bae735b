# Trim search and command-bench parsing
import pathlib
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
