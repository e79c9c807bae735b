# Datasheet plot readers, the response bench and the plot scripts
import importlib.machinery
import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

TESTS = pathlib.Path(__file__).resolve().parent
ROOT = TESTS.parent
PLOTS = ROOT / "doc" / "plots"
STUB = TESTS / "stub" / "ngspice"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(PLOTS))
sys.path.insert(0, str(ROOT / "benches"))
rundata = load("rundata_under_test", PLOTS / "rundata.py")
response = load("kriq_response_under_test", ROOT / "benches" / "kriq_response.py")


# run logs

def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("running x.sp\nvn_uvrms = 159.019\n  fc_mhz = 9.87  \nvn_uvrms = 160.5\nnoise = text\n")
    figures = rundata.read_figures(log, ["vn_uvrms", "fc_mhz"])
    print(figures)
    assert figures == {"vn_uvrms": 160.5, "fc_mhz": 9.87}


@pytest.mark.parametrize("text, message", [
    ("fc_mhz = 9.87\n", "no value for vn_uvrms"),
    ("vn_uvrms = 1.5.2\n", "unparsed"),
    ("vn_uvrms = nan\n", "not finite"),
], ids=["missing", "garbled", "nan"])
def test_figures_fail(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(rundata.RunError, match=message):
        rundata.read_figures(log, ["vn_uvrms"])


def test_figures_without_a_log(tmp_path):
    with pytest.raises(rundata.RunError, match="no such file"):
        rundata.read_figures(tmp_path / "run.log", ["vn_uvrms"])


# columns

def test_columns_without_header(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(" 1.0e+03  5.0e-07 \n 2.0e+03  4.0e-07 \n 4.0e+03  3.0e-07 \n")
    columns = rundata.read_columns(path)
    assert list(columns) == ["column0", "column1"]
    assert columns["column0"].tolist() == [1e3, 2e3, 4e3]
    assert columns["column1"].tolist() == [5e-7, 4e-7, 3e-7]


def test_columns_with_header(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text("frequency_hz untrimmed_code8_db trimmed_code7_db\n1e5 0.25 0.26\n1e8 -38.8 -39.9\n")
    names = rundata.header_names(path)
    columns = rundata.read_columns(path, names)
    assert columns["trimmed_code7_db"].tolist() == [0.26, -39.9]
    assert columns["untrimmed_code8_db"].tolist() == [0.25, -38.8]


@pytest.mark.parametrize("text, names, message", [
    ("1e3 1\n2e3 2 3\n", None, "unequal"),
    ("1e3 1\n2e3 x\n", None, "not a number"),
    ("1e3 1\n1e3 2\n", None, "does not rise"),
    ("2e3 1\n1e3 2\n", None, "does not rise"),
    ("1e3 1\n", None, "fewer than two rows"),
    ("", None, "fewer than two rows"),
    ("1e3 inf\n2e3 1\n", None, "not finite"),
    ("frequency hdb\n1e5 0\n1e6 -1\n", ["frequency_hz", "hdb"], "header"),
], ids=["ragged", "text", "flat", "falling", "one_row", "empty", "infinite", "wrong_header"])
def test_columns_fail(tmp_path, text, names, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(rundata.RunError, match=message):
        rundata.read_columns(path, names)


def test_columns_without_a_file(tmp_path):
    with pytest.raises(rundata.RunError, match="no such file"):
        rundata.read_columns(tmp_path / "noise_spectrum.txt")


# integrated noise

def log_grid(low, high, per_decade=50):
    count = int(round(math.log10(high / low) * per_decade))
    return low * 10 ** (np.arange(count + 1) / per_decade)


def test_white_noise():
    frequency = np.append(log_grid(1e3, 10e6), 20e6)
    density = np.full_like(frequency, 10e-9)
    total = rundata.integrated_rms(frequency, density, 1e3, 20e6)
    assert total == pytest.approx(10e-9 * math.sqrt(20e6 - 1e3), rel=1e-9)
    assert rundata.integrated_rms(frequency, 2 * density, 1e3, 20e6) == pytest.approx(2 * total, rel=1e-9)


def test_flicker_noise():
    # density squared A/f integrates to A ln(high/low)
    frequency = log_grid(1e3, 20e6)
    density = np.sqrt(1e-12 / frequency)
    total = rundata.integrated_rms(frequency, density, 1e3, 20e6)
    assert total == pytest.approx(math.sqrt(1e-12 * math.log(20e6 / 1e3)), rel=2e-3)


def test_noise_band_edges():
    # 10 nV below 1 MHz and 40 nV above; only the band from 2 MHz to 8 MHz counts
    frequency = np.linspace(1e5, 10e6, 991)
    density = np.where(frequency < 1e6, 10e-9, 40e-9)
    total = rundata.integrated_rms(frequency, density, 2e6, 8e6)
    assert total == pytest.approx(40e-9 * math.sqrt(6e6), rel=1e-9)
    low = rundata.integrated_rms(frequency, density, 2e5, 8e5)
    assert low == pytest.approx(10e-9 * math.sqrt(6e5), rel=1e-9)


def test_decade_sweep_ends_below_its_stop():
    # ngspice's 50 points a decade end at 19.95 MHz, and the band ends at the last point
    frequency = log_grid(1e3, 20e6)
    assert frequency[-1] == pytest.approx(19.9526e6, rel=1e-5)
    total = rundata.integrated_rms(frequency, np.full_like(frequency, 1e-9), 1e3, 20e6)
    assert total == pytest.approx(1e-9 * math.sqrt(frequency[-1] - 1e3), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e3, 40e6), (500, 20e6)], ids=["short_top", "late_start"])
def test_noise_band_not_covered(low, high):
    frequency = log_grid(1e3, 20e6)
    with pytest.raises(rundata.RunError, match="does not cover"):
        rundata.integrated_rms(frequency, np.full_like(frequency, 1e-9), low, high)


def test_negative_noise_density():
    frequency = log_grid(1e3, 20e6)
    density = np.full_like(frequency, 1e-9)
    density[10] = -1e-9
    with pytest.raises(rundata.RunError, match="negative"):
        rundata.integrated_rms(frequency, density, 1e3, 20e6)


# DAC and response names

def test_nominal_dac():
    assert rundata.nominal_cutoff_mhz(8) == pytest.approx(10.0)
    assert rundata.nominal_cutoff_mhz(9) == pytest.approx(10.33)
    assert rundata.nominal_cutoff_mhz(0) == pytest.approx(7.36)
    assert rundata.nominal_cutoff_mhz(15) == pytest.approx(12.31)


def test_response_codes():
    assert rundata.response_codes(["frequency_hz", "untrimmed_code8_db", "trimmed_code14_db"]) == (8, 14)


@pytest.mark.parametrize("names", [
    ["frequency_hz", "trimmed_code14_db", "untrimmed_code8_db"],
    ["frequency_hz", "untrimmed_code8_db"],
    ["frequency", "untrimmed_code8_db", "trimmed_code14_db"],
    ["frequency_hz", "untrimmed_codeX_db", "trimmed_code14_db"],
], ids=["swapped", "one_curve", "scale", "garbled"])
def test_response_codes_fail(names):
    with pytest.raises(rundata.RunError):
        rundata.response_codes(names)


# response bench

def test_curve_deck_writes_its_magnitude():
    deck = response.curve_deck("* header\n.temp 27\n.param vdd=1.2\n", "cells.spice", 11)
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert ".param code=11" in deck
    assert control.rstrip().endswith("wrdata response_code11.txt hdb")
    assert control.index("wrdata") > control.index("ac dec 100 100k 100meg")
    assert "set wr_vecnames" in control and "set wr_singlescale" in control


def curve_text(points):
    return "frequency hdb\n" + "".join(f" {frequency:.10e} {gain:.10e} \n" for frequency, gain in points)


def test_curve_reader(tmp_path):
    path = tmp_path / "response_code8.txt"
    path.write_text(curve_text([(1e5, 0.25), (1e7, -2.8), (1e8, -38.8)]))
    assert response.read_curve(path) == ([1e5, 1e7, 1e8], [0.25, -2.8, -38.8])


@pytest.mark.parametrize("text, message", [
    (curve_text([(2e5, 0.25), (1e8, -38.8)]), "does not cover"),
    (curve_text([(1e5, 0.25), (5e7, -20.0)]), "does not cover"),
    (curve_text([(1e5, 0.25), (1e8, -38.8)]).replace("frequency hdb", "frequency h"), "header"),
    (curve_text([(1e5, 0.25), (1e8, -38.8)]).replace("-3.88", "x3.88"), "unparsed"),
    (curve_text([(1e5, 0.25)]), "fewer than two"),
    (curve_text([(1e8, 0.25), (1e5, -38.8)]), "does not rise"),
], ids=["late_start", "early_stop", "header", "garbled", "one_row", "falling"])
def test_curve_reader_fails(tmp_path, text, message):
    path = tmp_path / "response_code8.txt"
    path.write_text(text)
    with pytest.raises(response.BenchError, match=message):
        response.read_curve(path)


# The stand-in ngspice of the trim tests, with the wrdata of hdb added from the same biquad
WRAPPER = """#!{python}
import importlib.machinery, importlib.util, math, re, subprocess, sys
loader = importlib.machinery.SourceFileLoader("stub", "{stub}")
stub = importlib.util.module_from_spec(importlib.util.spec_from_loader("stub", loader))
loader.exec_module(stub)
result = subprocess.run([sys.executable, "{stub}", sys.argv[-1]], capture_output=True, text=True)
sys.stdout.write(result.stdout)
sys.stderr.write(result.stderr)
deck = open(sys.argv[-1]).read()
marks = dict(re.findall(r"^\\* stub (\\w+) = (\\S+)$", deck, flags=re.M))
code = int(re.search(r"^\\.param code=(\\d+)$", deck, flags=re.M).group(1))
temp = stub.number(re.search(r"^\\.temp (\\S+)$", deck, flags=re.M).group(1))
vdd = stub.number(re.search(r"^\\.param vdd=(\\S+)$", deck, flags=re.M).group(1))
f0 = stub.F0_AT_TRIM * (1 + 0.035 * (code - float(marks.get("code_at_10mhz", 8))))
f0 *= (1 - 0.001 * (temp - 27)) * (1 + 0.1 * (vdd - 1.2))
if "{write}" == "yes":
    for name in re.findall(r"^wrdata (\\S+) hdb$", deck, flags=re.M):
        with open(name, "w") as out:
            out.write(" frequency hdb \\n")
            for step in range(301):
                frequency = 1e5 * 10 ** (step / 100)
                out.write(f" {{frequency:.10e}} {{stub.gain_db(frequency, f0):.10e}} \\n")
sys.exit(result.returncode)
"""


@pytest.fixture
def bench(monkeypatch, tmp_path):
    assert os.access(STUB, os.X_OK), "the stand-in ngspice is missing"
    run = tmp_path / "run"
    run.mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.chdir(ROOT)

    def start(write="yes", temp=27, vdd=1.2, code_at_10mhz=11):
        tools = tmp_path / "tools"
        tools.mkdir(exist_ok=True)
        wrapper = tools / "ngspice"
        wrapper.write_text(WRAPPER.format(python=sys.executable, stub=STUB, write=write))
        wrapper.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
        assert shutil.which("ngspice") == str(wrapper)
        header = tmp_path / "header.spice"
        header.write_text(f"* corner\n.temp {temp}\n.param vdd={vdd}\n* stub code_at_10mhz = {code_at_10mhz}\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        result = subprocess.run([sys.executable, "benches/kriq_response.py"], capture_output=True, text=True)
        print(result.stdout, result.stderr)
        figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)}
        return result.returncode, figures, result.stderr, run

    return start


def stub_gain(frequency, code, code_at_10mhz):
    loader = importlib.machinery.SourceFileLoader("stub_ngspice", str(STUB))
    stub = importlib.util.module_from_spec(importlib.util.spec_from_loader("stub_ngspice", loader))
    loader.exec_module(stub)
    return stub.gain_db(frequency, stub.F0_AT_TRIM * (1 + 0.035 * (code - code_at_10mhz)))


@pytest.mark.parametrize("temp, vdd", [(27, 1.2), (-40, 1.08), (85, 1.32)], ids=["tt", "ss_cold", "ff_hot"])
def test_response_bench(bench, temp, vdd):
    # the corner's temperature and supply are replaced by 27 C and 1.2 V
    status, figures, _, run = bench(temp=temp, vdd=vdd, code_at_10mhz=11)
    assert status == 0
    assert figures["code_trimmed"] == 11
    assert figures["fc_mhz"] == pytest.approx(10.000, abs=0.002)
    assert figures["fc_untrimmed_mhz"] == pytest.approx(10 * (1 - 3 * 0.035), abs=0.002)
    assert figures["gain_10m_db"] == pytest.approx(-3.0, abs=0.003)

    names = rundata.header_names(run / "response.txt")
    assert names == ["frequency_hz", "untrimmed_code8_db", "trimmed_code11_db"]
    curves = rundata.read_columns(run / "response.txt", names)
    index = int(np.argmin(abs(curves["frequency_hz"] - 10e6)))
    assert curves["frequency_hz"][index] == pytest.approx(10e6)
    assert curves["trimmed_code11_db"][index] == pytest.approx(stub_gain(10e6, 11, 11), abs=1e-5)
    assert curves["untrimmed_code8_db"][index] == pytest.approx(stub_gain(10e6, 8, 11), abs=1e-5)
    assert curves["untrimmed_code8_db"][index] < curves["trimmed_code11_db"][index] - 0.5


def test_response_bench_low_code(bench):
    status, figures, _, run = bench(code_at_10mhz=2)
    assert status == 0
    assert figures["code_trimmed"] == 2
    assert rundata.header_names(run / "response.txt")[1:] == ["untrimmed_code8_db", "trimmed_code2_db"]


def test_response_bench_without_curves(bench):
    status, _, error, _ = bench(write="no")
    assert status == 1
    assert "response_code8.txt: no such file" in error


def test_response_bench_failed_measure(bench):
    status, _, error, _ = bench(code_at_10mhz=-300)
    assert status == 1
    assert "f3" in error


# plot scripts

def plot(script, *arguments):
    result = subprocess.run([sys.executable, str(PLOTS / script), *map(str, arguments)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_noise_plot(tmp_path):
    frequency = log_grid(1e3, 20e6)[:-1]
    frequency = np.append(frequency, 19.9526e6)
    (tmp_path / "noise_spectrum.txt").write_text("".join(f" {f:.10e}  {40e-9:.10e} \n" for f in frequency))
    expected = 40e-9 * math.sqrt(19.9526e6 - 1e3) * 1e6
    (tmp_path / "run.log").write_text(f"vn_uvrms = {expected:.3f}\n")
    result = plot("plot_noise.py", tmp_path, tmp_path / "noise.png")
    assert result.returncode == 0
    assert 0 < (tmp_path / "noise.png").stat().st_size < 60_000

    # the bench's figure at twice the spectrum's is another run
    (tmp_path / "run.log").write_text(f"vn_uvrms = {2 * expected:.3f}\n")
    assert plot("plot_noise.py", tmp_path, tmp_path / "other.png").returncode != 0
    assert not (tmp_path / "other.png").exists()


def test_dac_plot(tmp_path):
    lines = [f"fc_code{code}_mhz = {rundata.nominal_cutoff_mhz(code):.4f}\n" for code in range(16)]
    (tmp_path / "command.log").write_text("".join(lines) + "dac_step_min_pct = 2.8\ndac_step_max_pct = 4.1\n")
    assert plot("plot_dac.py", tmp_path, tmp_path / "dac.png").returncode == 0
    assert 0 < (tmp_path / "dac.png").stat().st_size < 60_000

    # a code missing from the log
    (tmp_path / "command.log").write_text("".join(lines[:15]) + "dac_step_min_pct = 2.8\ndac_step_max_pct = 4.1\n")
    result = plot("plot_dac.py", tmp_path, tmp_path / "missing.png")
    assert result.returncode != 0 and "fc_code15_mhz" in result.stderr


def write_response_run(folder, trimmed, logged):
    folder.mkdir(parents=True)
    rows = [f"{frequency:.6e} {-frequency / 1e7:.6f} {-frequency / 1.1e7:.6f}"
            for frequency in 1e5 * 10 ** (np.arange(301) / 100)]
    (folder / "response.txt").write_text(
        f"frequency_hz untrimmed_code8_db trimmed_code{trimmed}_db\n" + "\n".join(rows) + "\n")
    (folder / "command.log").write_text(f"code_trimmed = {logged}\nfc_untrimmed_mhz = 10.2\nfc_mhz = 9.9\n")


def test_response_plot(tmp_path):
    for corner, code in (("tt", 7), ("ss_cold", 14), ("ff_hot", 1)):
        write_response_run(tmp_path / corner, code, code)
    assert plot("plot_response.py", tmp_path, tmp_path / "response.png").returncode == 0
    assert 0 < (tmp_path / "response.png").stat().st_size < 60_000

    # a log whose code is not the curve's
    shutil.rmtree(tmp_path / "ff_hot")
    write_response_run(tmp_path / "ff_hot", 1, 2)
    result = plot("plot_response.py", tmp_path, tmp_path / "mixed.png")
    assert result.returncode != 0 and "disagree" in result.stderr


def test_response_plot_missing_corner(tmp_path):
    write_response_run(tmp_path / "tt", 7, 7)
    result = plot("plot_response.py", tmp_path, tmp_path / "response.png")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_startup_plot(tmp_path):
    time = np.arange(0, 46e-6, 10e-9)
    vq = 0.66 * (1 - np.exp(-time / 3e-6))
    rows = [" time v(xdut.vq) vin vout i(vdd) "]
    rows += [f" {t:.6e} {q:.6e} 0 {0.4 * math.sin(2e6 * t) * math.exp(-t / 4e-6):.6e} -3e-4 " for t, q in zip(time, vq)]
    (tmp_path / "system.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("kick_at_us = 7.75\n")
    (tmp_path / "post.log").write_text("vq_settle_us = 12.9\nvq_final_v = 0.66\n")
    assert plot("plot_startup.py", tmp_path, tmp_path / "startup.png").returncode == 0
    assert 0 < (tmp_path / "startup.png").stat().st_size < 60_000

    # a system run without its settling figure
    (tmp_path / "post.log").write_text("vq_final_v = 0.66\n")
    result = plot("plot_startup.py", tmp_path, tmp_path / "unsettled.png")
    assert result.returncode != 0 and "vq_settle_us" in result.stderr
