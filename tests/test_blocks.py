# Block benches: the runner's log check and the decks' connections
import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"
sys.path.insert(0, str(BLOCKS))
import run_blocks  # noqa: E402

FIGURES = ["vq_lock", "settle_us"]
GOOD = """Circuit: * KRIQ Q-loop lock
vq_lock             =  6.598e-01 from=  3.5e-05 to=  4.0e-05
errors_inp = 0.000000e+00
settle_us = 7.350000e+00
Note: Simulation executed from .control section
"""


# Log check

def test_clean_log_passes():
    assert run_blocks.check_log(GOOD, FIGURES) == []


def test_a_count_named_errors_is_not_an_error_line():
    assert run_blocks.check_log(GOOD, FIGURES + ["errors_inp"]) == []


@pytest.mark.parametrize("line", [
    "Error: measure  t_rise  trig : out of interval",
    " meas tran t_rise when v(cmp)=0.6 rise=1 failed!",
    "Warning from checkvalid: vector gm_cold_us is not available or has zero length.",
    " Reference value :  0.0e+00Warning from checkvalid: vector x is not available or has zero length.",
    "Too few parameters for subcircuit type \"kriq_ota\" (instance: xxrep)",
    "Too many parameters for subcircuit type \"kriq_cmfb\" (instance: xxa1)",
    "    Simulation interrupted due to error!",
    "no simulations run!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06",
])
def test_ngspice_failure_lines_fail(line):
    problems = run_blocks.check_log(GOOD + line + "\n", FIGURES)
    print(problems)
    assert len(problems) == 1


def test_missing_figure_fails():
    problems = run_blocks.check_log(GOOD, FIGURES + ["k7_ms_per_v"])
    assert problems == ["no figure k7_ms_per_v"]


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "abc"])
def test_figure_that_is_not_a_number_fails(value):
    problems = run_blocks.check_log(GOOD + f"r2_kohm = {value}\n", FIGURES + ["r2_kohm"])
    assert len(problems) == 1 and "r2_kohm" in problems[0]


def test_every_value_of_a_repeated_figure_is_read():
    text = GOOD + "vos_mv = 0.1\nvos_mv = nan\nvos_mv = -0.2\n"
    assert len(run_blocks.check_log(text, FIGURES + ["vos_mv"])) == 1


def test_nonzero_exit_fails():
    assert run_blocks.check_log(GOOD, FIGURES, returncode=1) == ["ngspice exited 1"]


# Runner against a stand-in ngspice

def stand_in(folder, text, status=0):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "EOF\n" + f"exit {status}\n")
    script.chmod(0o755)


@pytest.mark.parametrize("text, status, expected", [
    ("n1_mean_mv = 0.04\nn1_sigma_mv = 0.37\nout_mean_mv = 0.0\nout_sigma_mv = 0.44\n", 0, 0),
    ("n1_mean_mv = 0.04\nn1_sigma_mv = 0.37\nout_mean_mv = 0.0\n", 0, 1),
    ("n1_mean_mv = 0.04\nn1_sigma_mv = 0.37\nout_mean_mv = 0.0\nout_sigma_mv = 0.44\n", 1, 1),
    ("Error: incomplete or empty netlist\n", 1, 1),
])
def test_runner_exit_status(tmp_path, monkeypatch, text, status, expected):
    stand_in(tmp_path, text, status)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    logs = tmp_path / "logs"
    assert run_blocks.main(["cmfb_offset", "--logs", str(logs)]) == expected
    assert (logs / "cmfb_offset.log").read_text() == text


def test_runner_refuses_an_unknown_deck(tmp_path):
    assert run_blocks.main(["no_such_deck", "--logs", str(tmp_path)]) == 1


def test_runner_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run_blocks.main(["cmfb_offset", "--logs", str(tmp_path)]) == 1


# The decks themselves

def test_every_deck_is_run():
    decks = sorted(path.stem for path in BLOCKS.glob("*.sp"))
    assert decks == sorted(run_blocks.DECKS)


@pytest.mark.parametrize("deck", sorted(run_blocks.DECKS))
def test_every_figure_is_named_in_its_deck(deck):
    text = (BLOCKS / f"{deck}.sp").read_text()
    for name in run_blocks.DECKS[deck]:
        assert re.search(rf"\b{name}\b", text), f"{deck}.sp never names {name}"


def subcircuit_ports():
    ports = {}
    for path in (ROOT / "cells").glob("*.spice"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1].lower()] = len([word for word in words[2:] if "=" not in word])
    return ports


def instances(text):
    """Instance lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line[:1].lower() == "x"]


def test_port_count_reader():
    ports = subcircuit_ports()
    assert ports["kriq_ota"] == 9
    assert ports["kriq_cmfb"] == len(re.search(r"^\.subckt kriq_cmfb (.*)$",
                                               (ROOT / "cells" / "kriq_cmfb.spice").read_text(),
                                               flags=re.M).group(1).split())
    assert instances("xa a b\n+ c kriq_ota\n* xb\nr1 a b 1\n") == [["xa", "a", "b", "c", "kriq_ota"]]


DECK_FILES = sorted(BLOCKS.glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp")) + \
    sorted((ROOT / "benches").glob("*.spice"))


@pytest.mark.parametrize("path", DECK_FILES, ids=[path.name for path in DECK_FILES])
def test_project_cells_get_every_port(path):
    ports = subcircuit_ports()
    checked = 0
    for words in instances(path.read_text()):
        nodes = [word for word in words[1:] if "=" not in word]
        cell = nodes[-1].lower()
        if cell in ports:
            checked += 1
            assert len(nodes) - 1 == ports[cell], f"{words[0]} gives {cell} {len(nodes) - 1} nodes of {ports[cell]}"
    print(f"{path.name}: {checked} instances of project cells")
