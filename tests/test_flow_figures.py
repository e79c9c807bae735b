# KRIQ flow figure tests

import importlib.util
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_figures.py"
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)
FlowError = flow_figures.FlowError

# last lines of a real OpenSTA log of flow/sta.tcl at the fast corner
STA_TAIL = (
    "                              0.187   data required time\n"
    "                             -0.326   data arrival time\n"
    "---------------------------------------------------------------------------\n"
    "                              0.139   slack (MET)\n"
    "\n"
    "\n"
    "worst slack max {setup}\n"
    "worst slack min {hold}\n"
)

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 99,
    "detailedroute__route__drc_errors__iter:3": 0,
    "detailedroute__route__drc_errors": 0,
}

FINISH = {
    "finish__timing__setup__ws": 5.25191,
    "finish__design__instance__count__class:fill_cell": 2630,
    "finish__design__instance__count": 244,
    "finish__design__die__area": 14604.7,
    "finish__design__core__area": 7105.19,
}


def sta(setup, hold):
    return STA_TAIL.format(setup=setup, hold=hold)


def test_known_answer():
    print("slow 5.2350/0.3800, fast 5.6974/0.1287")
    result = flow_figures.figures(
        {"slow": sta("5.2350", "0.3800"), "fast": sta("5.6974", "0.1287")}, ROUTE, FINISH
    )
    assert result["setup_slack_ns"] == pytest.approx(5.235, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.1287, abs=1e-6)
    assert result["route_violations"] == 0
    assert result["setup_slack_slow_ns"] == pytest.approx(5.235, abs=1e-6)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1287, abs=1e-6)
    assert result["die_area_um2"] == pytest.approx(14604.7)
    assert result["core_area_um2"] == pytest.approx(7105.19)
    assert result["cells"] == 244


@pytest.mark.parametrize(
    "slow, fast, setup, hold",
    [
        (("1.2000", "0.4000"), ("3.5000", "0.0900"), 1.2, 0.09),
        (("3.5000", "0.0900"), ("1.2000", "0.4000"), 1.2, 0.09),
    ],
)
def test_worse_corner_in_both_orders(slow, fast, setup, hold):
    print(f"slow {slow}, fast {fast}")
    result = flow_figures.figures({"slow": sta(*slow), "fast": sta(*fast)}, ROUTE, FINISH)
    assert result["setup_slack_ns"] == pytest.approx(setup, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(hold, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    print("a violated setup and hold stay negative")
    result = flow_figures.figures(
        {"slow": sta("-0.4210", "0.2000"), "fast": sta("2.0000", "-0.0350")}, ROUTE, FINISH
    )
    assert result["setup_slack_ns"] == pytest.approx(-0.421, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(-0.035, abs=1e-6)


def test_route_violations_counted():
    print("three markers after the last iteration")
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3})
    result = flow_figures.figures({"slow": sta("1", "1"), "fast": sta("1", "1")}, route, FINISH)
    assert result["route_violations"] == 3


@pytest.mark.parametrize(
    "text",
    [
        "worst slack max 5.2350\n",
        "worst slack min 0.1287\n",
        "",
        "worst slack max five\nworst slack min 0.1287\n",
        "worst slack max INF\nworst slack min 0.1287\n",
        "worst slack max 5.2350\nworst slack max 5.2350\nworst slack min 0.1287\n",
        "Error: sta.tcl, 8 cannot open 'slow.spef'.\nworst slack max 5.2350\nworst slack min 0.1287\n",
    ],
)
def test_garbled_timing_fails(text):
    print(f"timing log {text!r}")
    with pytest.raises(FlowError):
        flow_figures.figures({"slow": text, "fast": sta("1", "1")}, ROUTE, FINISH)


def test_missing_corner_fails():
    print("no fast corner")
    with pytest.raises(FlowError):
        flow_figures.figures({"slow": sta("1", "1")}, ROUTE, FINISH)


@pytest.mark.parametrize(
    "route, finish",
    [
        ({}, FINISH),
        ({"detailedroute__route__drc_errors": "N/A"}, FINISH),
        ({"detailedroute__route__drc_errors": 1.5}, FINISH),
        ({"detailedroute__route__drc_errors": -1}, FINISH),
        (ROUTE, {k: v for k, v in FINISH.items() if k != "finish__design__die__area"}),
        (ROUTE, {k: v for k, v in FINISH.items() if k != "finish__design__instance__count"}),
    ],
)
def test_garbled_metrics_fail(route, finish):
    print(f"route {route}")
    with pytest.raises(FlowError):
        flow_figures.figures({"slow": sta("1", "1"), "fast": sta("1", "1")}, route, finish)


def write_run(folder, slow, fast, route=ROUTE, finish=FINISH):
    files = {}
    for name, text in (("slow", slow), ("fast", fast)):
        files[name] = folder / f"sta_{name}.log"
        files[name].write_text(text)
    files["route"] = folder / "5_2_route.json"
    files["route"].write_text(json.dumps(route))
    files["finish"] = folder / "6_report.json"
    files["finish"].write_text(json.dumps(finish))
    return files


def run(files):
    command = [sys.executable, str(SCRIPT), "--seconds", "95"]
    for name in ("slow", "fast", "route", "finish"):
        command += [f"--{name}", str(files[name])]
    return subprocess.run(command, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    print("command line on a complete run")
    files = write_run(tmp_path, sta("5.6974", "0.1287"), sta("5.2350", "0.3800"))
    result = run(files)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 5.2350" in lines
    assert "hold_slack_ns = 0.1287" in lines
    assert "route_violations = 0" in lines
    assert "cells = 244" in lines
    assert "runtime_s = 95" in lines


def test_command_fails_on_missing_report(tmp_path):
    print("command line without the fast corner's log")
    files = write_run(tmp_path, sta("1", "1"), sta("1", "1"))
    files["fast"].unlink()
    result = run(files)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout


def test_command_fails_on_garbled_json(tmp_path):
    print("command line with a truncated route report")
    files = write_run(tmp_path, sta("1", "1"), sta("1", "1"))
    files["route"].write_text('{"detailedroute__route__drc_errors": ')
    result = run(files)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
