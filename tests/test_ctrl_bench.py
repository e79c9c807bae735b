# KRIQ logic bench script tests

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "kriq_ctrl_bench.py"
spec = importlib.util.spec_from_file_location("kriq_ctrl_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
BenchError = bench.BenchError

BENCH_LOG = """run flip at 50.0 MHz, DAC unit 9.969 nA
FAIL 50 MHz, CMP toggled before READY: KICK rise to READY took 2081 cycles, expected 1536 (44.870 us)
CMP toggled before READY: READY 41.620 us after KICK, VQ 0.6592 V, vmaster 59.14 mV
FAIL 50 MHz, CMP toggled before READY: code held from KICK on (44.870 us)
checks = 57
errors = 2
benches/ctrl/ctrl_tb.sv:434: $finish called at 44870001 (1ps)
"""

RESET_LOG = """reset test at 50.0 MHz
FAIL EN high in reset: KICK is x at 1.230 us
EN high in reset: PD_N 1, KICK x, QEN 1, READY 0, code 000110 after 400 cycles
reset_samples = 3317
x_outputs = 1
"""


# counts read exactly
def test_bench_counts_read_exactly():
    print("checks and errors of a run with two failures")
    counts = bench.bench_counts(BENCH_LOG)
    assert counts == {"checks": 57, "errors": 2}


def test_bench_counts_of_a_clean_run():
    counts = bench.bench_counts("checks = 281\nerrors = 0\n")
    assert counts == {"checks": 281, "errors": 0}


def test_reset_counts_read_exactly():
    counts = bench.reset_counts(RESET_LOG)
    assert counts == {"reset_samples": 3317, "x_outputs": 1}


def test_count_of_several_digits():
    counts = bench.read_counts("x_outputs = 1046\nreset_samples = 20\n", ["reset_samples", "x_outputs"])
    assert counts["x_outputs"] == 1046
    assert counts["reset_samples"] == 20


# missing or garbled figures fail
@pytest.mark.parametrize("log", [
    "checks = 57\n",
    "errors = 0\n",
    "",
    "checks = 57\nerrors = 0.5\n",
    "checks = 57\nerrors = -1\n",
    "checks = 57\nerrors = x\n",
    "checks = 57\nerrors = \n",
    "checks = 57\nerrors = 1e3\n",
    "checks = 57\nerrors = 0\nerrors = 0\n",
])
def test_garbled_or_missing_bench_counts_fail(log):
    print(f"log {log!r}")
    with pytest.raises(BenchError):
        bench.bench_counts(log)


@pytest.mark.parametrize("log", [
    "reset_samples = 100\n",
    "x_outputs = 0\n",
    "reset_samples = 100\nx_outputs = nan\n",
    "reset_samples = 100\nx_outputs = 0\nx_outputs = 3\n",
])
def test_garbled_or_missing_reset_counts_fail(log):
    with pytest.raises(BenchError):
        bench.reset_counts(log)


# a count that disagrees with its FAIL lines, or a run that checked nothing
def test_errors_without_their_fail_lines_fail():
    with pytest.raises(BenchError):
        bench.bench_counts("checks = 10\nerrors = 3\n")


def test_fail_lines_with_zero_errors_fail():
    with pytest.raises(BenchError):
        bench.bench_counts("FAIL 10 MHz, sequence: KICK took 9 cycles, expected 8\nchecks = 10\nerrors = 0\n")


def test_unknown_outputs_without_their_fail_lines_fail():
    with pytest.raises(BenchError):
        bench.reset_counts("reset_samples = 100\nx_outputs = 2\n")


def test_a_run_with_no_checks_fails():
    with pytest.raises(BenchError):
        bench.bench_counts("checks = 0\nerrors = 0\n")


def test_a_reset_test_with_no_samples_fails():
    with pytest.raises(BenchError):
        bench.reset_counts("reset_samples = 0\nx_outputs = 0\n")


# Icarus runs: a crash, an unfinished run and a compile error fail
def build(tmp_path, text):
    source = tmp_path / "probe.sv"
    source.write_text(text)
    target = tmp_path / "probe.vvp"
    command_sources = [str(source)]
    return bench.compile_bench(command_sources, target)


def test_a_finished_run_returns_its_log(tmp_path):
    target = build(tmp_path, "module probe; initial begin $display(\"checks = 1\"); "
                             "$display(\"errors = 0\"); $finish; end endmodule\n")
    output = bench.run_vvp(target, [], tmp_path, "probe")
    assert bench.bench_counts(output) == {"checks": 1, "errors": 0}
    assert (tmp_path / "probe.log").exists()


def test_a_fatal_run_fails(tmp_path):
    target = build(tmp_path, "module probe; initial begin $display(\"errors = 0\"); "
                             "$fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(BenchError):
        bench.run_vvp(target, [], tmp_path, "probe")


def test_a_run_that_never_finishes_fails(tmp_path):
    target = build(tmp_path, "module probe; initial $display(\"checks = 1\\nerrors = 0\"); endmodule\n")
    with pytest.raises(BenchError):
        bench.run_vvp(target, [], tmp_path, "probe")


def test_a_compile_error_fails(tmp_path):
    with pytest.raises(BenchError):
        build(tmp_path, "module probe; initial begin undeclared = 1; end endmodule\n")


# the command itself fails without its environment
def test_command_without_environment_exits_nonzero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
