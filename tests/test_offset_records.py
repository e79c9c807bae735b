# KRIQ offset trim record tests

import importlib.util
import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "records" / "offset_trim.py"
spec = importlib.util.spec_from_file_location("offset_trim", SCRIPT)
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)
BenchError = records.BenchError


# mean and sigma
def test_mean_and_sample_sigma():
    print("mean and sigma of 1, 2, 3, 4")
    mean, sigma = records.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_sigma_of_negative_values():
    mean, sigma = records.mean_sigma([-3.2, -2.8])
    assert mean == pytest.approx(-3.0)
    assert sigma == pytest.approx(0.4 / math.sqrt(2))


@pytest.mark.parametrize("values", [[], [-3.0], [-3.0, float("nan")]])
def test_sigma_needs_two_finite_values(values):
    with pytest.raises(BenchError):
        records.mean_sigma(values)


# worst against the window
@pytest.mark.parametrize("values", [[-2.0, -4.2, -3.0], [-3.0, -4.2, -2.0]])
def test_worst_near_the_lower_edge(values):
    print(f"worst of {values}")
    worst, margin = records.worst_in_window(values)
    assert worst == -4.2
    assert margin == pytest.approx(0.3)


@pytest.mark.parametrize("values", [[-1.6, -4.0], [-4.0, -1.6]])
def test_worst_near_the_upper_edge(values):
    worst, margin = records.worst_in_window(values)
    assert worst == -1.6
    assert margin == pytest.approx(0.1)


def test_worst_outside_the_window_has_negative_margin():
    worst, margin = records.worst_in_window([-3.0, -1.3])
    assert worst == -1.3
    assert margin == pytest.approx(-0.2)


def test_worst_needs_values():
    with pytest.raises(BenchError):
        records.worst_in_window([])


# per-sample differences between polarities
def test_differences_are_second_minus_first():
    print("MP minus MN per sample")
    differences = records.per_sample_differences({1: -3.0, 2: -2.5}, {1: -2.8, 2: -2.9})
    assert differences[1] == pytest.approx(0.2)
    assert differences[2] == pytest.approx(-0.4)


def test_differences_need_the_same_samples():
    with pytest.raises(BenchError):
        records.per_sample_differences({1: -3.0, 2: -2.5}, {1: -2.8, 3: -2.9})


@pytest.mark.parametrize("differences", [{1: 0.2, 2: -0.4, 3: 0.3}, {3: 0.3, 2: -0.4, 1: 0.2}])
def test_largest_difference_keeps_its_sign(differences):
    assert records.largest_magnitude(differences) == (2, -0.4)


# DAC step and the code it implies
def test_step_from_the_end_codes():
    print("step from -630 nA at code 0 to +630 nA at code 63")
    assert records.dac_step(-630e-9, 630e-9) == pytest.approx(20e-9)


def test_step_of_a_reversed_dac_fails():
    with pytest.raises(BenchError):
        records.dac_step(630e-9, -630e-9)


@pytest.mark.parametrize("offset, code", [(137e-9, 24.65), (-411e-9, 52.05), (0.0, 31.5)])
def test_implied_code(offset, code):
    print(f"{offset * 1e9:+.0f} nA at 20 nA a step")
    assert records.implied_code(offset, 20e-9) == pytest.approx(code)


# temperature shift
def test_shift_is_held_less_own():
    own = {-40: {"q": -3.0}, 85: {"q": -2.9}}
    held = {(-40, 85): -2.7, (85, -40): -3.2}
    shifts = records.temperature_shifts(own, held, (-40, 85))
    assert shifts[85] == pytest.approx(0.2)
    assert shifts[-40] == pytest.approx(-0.2)


# figures from logs
def test_figures_from_sample_logs(tmp_path):
    for sample, gain in [(1, -3.1), (2, -2.7)]:
        folder = tmp_path / "spec" / "qmis" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"search: code 30\nkick_us = 7.75\notrim_code = {29 + sample}\n"
            f"residue_na = -4.0\nq_gain_db = {gain}\n")
    figures = records.sample_figures(tmp_path)
    assert figures[1]["q_gain_db"] == -3.1
    assert figures[2]["otrim_code"] == 31


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        records.read_figures("otrim_code = 30\n", ["otrim_code", "q_gain_db"])


@pytest.mark.parametrize("text", ["q_gain_db = abc\n", "q_gain_db = nan\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        records.read_figures(text, ["q_gain_db"])


def test_no_samples_fails(tmp_path):
    with pytest.raises(BenchError):
        records.sample_figures(tmp_path)


# decks
def test_header_with_and_without_mismatch():
    header = records.header_text(3, -40)
    assert "mos_tt_mismatch" in header
    assert "seed=3 " in header
    assert ".temp -40" in header.splitlines()
    plain = records.header_text(1, 27, mismatch=False)
    assert "mismatch" not in plain.replace("* tt", "")
    assert re.search(r"cornerMOSlv\.lib mos_tt$", plain, flags=re.M)


def test_fast_clock_and_offset_direction():
    text = records.circuit_text(fast_clock=True, offset_into_mp=137e-9)
    clock = re.search(r"^vclk clk_src 0 pulse\(0 \{vdd\} 0 1n 1n (\S+) (\S+)\)", text, flags=re.M)
    assert clock.groups() == ("9n", "20n")
    # a current source drives its value from its first node through itself into its second
    source = re.search(r"^ioffset (\S+) (\S+) dc (\S+)", text, flags=re.M)
    assert source.group(1) == "xdut.xanalog.mn"
    assert source.group(2) == "xdut.xanalog.mp"
    assert float(source.group(3)) == pytest.approx(137e-9)


def test_slow_clock_is_kept():
    text = records.circuit_text()
    assert records.CLOCK_LINE in text
    assert "ioffset" not in text


def test_forced_code_bits():
    lines = records.forced_code(37, 1.2).splitlines()
    assert "alter vhold5 dc = 1.2" in lines
    assert "alter vhold4 dc = 0" in lines
    assert "alter vhold2 dc = 1.2" in lines
    assert "alter vhold1 dc = 0" in lines
    assert "alter vhold0 dc = 1.2" in lines
    assert sum(line.startswith("alter rhold") for line in lines) == 6


def test_patch_moves_the_kick_to_mp():
    patch = (ROOT / "tests" / "records" / "kick_on_mp.patch").read_text()
    added = [line for line in patch.splitlines() if line.startswith("+x")]
    removed = [line for line in patch.splitlines() if line.startswith("-x")]
    assert "+xm4 MP KICK VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1" in added
    assert "-xm4 MN KICK VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1" in removed
    assert len(added) == len(removed) == 2


def test_recorded_point_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "OUT", tmp_path)
    netlist = tmp_path / "qmis_mn" / "spec" / "qmis" / "tt_sample_1" / "cells.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* cells\n")
    for name, code in [("own_-40", 30), ("own_85", 31), ("code_-40_at_85", 30), ("code_85_at_-40", 31)]:
        folder = tmp_path / "temperature" / "seed4" / name
        folder.mkdir(parents=True)
        q = {"own_-40": -3.0, "own_85": -2.9, "code_-40_at_85": -2.7, "code_85_at_-40": -3.2}[name]
        (folder / "point.json").write_text(
            f'{{"code": {code}, "q": {q}, "residue": 1e-9, "vq_drift_mv": 0.1, "v0_mv": 50.0}}')
    seed, own, held = records.temperature_seed(4, (-40, 85))
    assert seed == 4
    assert own[85]["code"] == 31
    assert held[(-40, 85)] == -2.7
    assert held[(85, -40)] == -3.2
    assert records.temperature_shifts(own, held, (-40, 85))[85] == pytest.approx(0.2)


def test_long_window():
    text = records.long_settle()
    assert "tran 2n 30u" in text
    assert "from=28u to=30u" in text and "from=26u to=27u" in text
    assert "17u" not in text
    assert records.window_for(-40) == text
    assert records.window_for(85) == records.qmis.SETTLE


@pytest.mark.parametrize("order", [1, -1])
def test_settling_picks_the_largest_drift_and_smallest_v0(order):
    points = [{"vq_drift_mv": 0.3, "v0_mv": 60.0}, {"vq_drift_mv": -11.6, "v0_mv": -44.2},
              {"vq_drift_mv": 5.0, "v0_mv": 31.8}][::order]
    assert records.settling(dict(enumerate(points))) == (-11.6, -44.2)


def test_clock_table_row():
    result = {"clock": 50, "offset": -411e-9, "code": 51, "residue": -22.4e-9, "step": 20e-9,
              "implied": records.implied_code(-411e-9, 20e-9), "kick_us": 3.123}
    row = records.clock_table([result]).splitlines()[2]
    print(row)
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells == ["50", "-411", "3.123", "20.00", "52.05", "51", "-1.05", "-22.40", "-1.12"]


def test_temperature_table_largest_shift():
    own = {-40: {"code": 30, "q": -3.0, "residue": 6.96e-9, "vq_drift_mv": 0.2, "v0_mv": 48.0},
           85: {"code": 31, "q": -2.9, "residue": -7.09e-9, "vq_drift_mv": -0.4, "v0_mv": 60.0}}
    first = (1, own, {(-40, 85): -2.7, (85, -40): -3.1})
    second = (2, own, {(-40, 85): -3.25, (85, -40): -3.0})
    for results in ([first, second], [second, first]):
        table = records.temperature_table(results, (-40, 85))
        assert table.splitlines()[-1].startswith("Largest shift -0.350 dB")
        assert "| 1 | 30 | 31 | +7.0 | -7.1 | -2.900 | -2.700 | +0.200 | -3.000 | -3.100 | -0.100 | -0.40 | 48.0 |" in table


def test_failed_sample_is_not_skipped(tmp_path):
    folder = tmp_path / "spec" / "qmis" / "tt_sample_3"
    folder.mkdir(parents=True)
    (folder / "command.failed").write_text("ngspice exited 1\n")
    with pytest.raises(BenchError):
        records.sample_figures(tmp_path)


def test_unfinished_sample_is_left_out(tmp_path):
    for sample in (1, 2):
        folder = tmp_path / "spec" / "qmis" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
    (tmp_path / "spec" / "qmis" / "tt_sample_1" / "command.log").write_text(
        "otrim_code = 30\nresidue_na = 1.0\nq_gain_db = -3.0\n")
    assert list(records.sample_figures(tmp_path)) == [1]


def fake_run(folder, gains):
    for sample, gain in gains.items():
        sample_folder = folder / "spec" / "qmis" / f"tt_sample_{sample}"
        sample_folder.mkdir(parents=True)
        (sample_folder / "command.log").write_text(
            f"otrim_code = 32\nresidue_na = 1.0\nq_gain_db = {gain}\n")


def test_polarity_table(tmp_path):
    fake_run(tmp_path / "mn", {1: -3.0, 2: -2.6, 3: -3.4})
    fake_run(tmp_path / "mn_more", {4: -2.0})
    fake_run(tmp_path / "mp", {1: -3.1, 2: -2.4, 3: -3.4})
    table = records.polarity_table(tmp_path / "mn", tmp_path / "mp")
    print(table)
    assert "| 2 | 32 | 32 | -2.600 | -2.400 | +0.200 |" in table
    assert "| kick on MN (product) | -3.000 | 0.400 | -3.400 | 1.100 dB |" in table
    assert "| kick on MP | -2.967 | 0.513 | -2.400 | 0.900 dB |" in table
    assert "3 samples (seeds 1 to 3). MP minus MN: mean +0.033 dB, sigma 0.153 dB, largest +0.200 dB (sample 2)." in table
