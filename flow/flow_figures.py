#!/usr/bin/env python3
# KRIQ flow figures

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text}, nothing was timed")
    return value


def sta_slacks(text, name):
    """Worst setup and hold slack (ns) from one corner's OpenSTA log."""
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise FlowError(f"{name}: {errors[0]}")

    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"{name}: worst {kind} slack reported twice")
        found[kind] = number(value, f"{name}: worst {kind} slack")

    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{name}: no worst {kind} slack")
    return found["max"], found["min"]


def metric(metrics, key, name):
    if key not in metrics:
        raise FlowError(f"{name}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name}: {key} is '{value}', not a number")
    return number(str(value), f"{name}: {key}")


def figures(sta_logs, route_metrics, finish_metrics):
    """Figures of one flow run, from the STA log of each corner and the flow's metrics."""
    result = {}
    for corner in CORNERS:
        if corner not in sta_logs:
            raise FlowError(f"no timing at the {corner} corner")
        setup, hold = sta_slacks(sta_logs[corner], f"{corner} timing")
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold

    violations = metric(route_metrics, "detailedroute__route__drc_errors", "route")
    if violations < 0 or violations != int(violations):
        raise FlowError(f"route: {violations} violations is not a count")
    cells = metric(finish_metrics, "finish__design__instance__count", "finish")

    return {
        "setup_slack_ns": min(result[f"setup_slack_{corner}_ns"] for corner in CORNERS),
        "hold_slack_ns": min(result[f"hold_slack_{corner}_ns"] for corner in CORNERS),
        "route_violations": int(violations),
        **result,
        "die_area_um2": metric(finish_metrics, "finish__design__die__area", "finish"),
        "core_area_um2": metric(finish_metrics, "finish__design__core__area", "finish"),
        "cells": int(cells),
    }


def main():
    parser = argparse.ArgumentParser(description="Print the figures of a flow run")
    parser.add_argument("--slow", required=True, help="OpenSTA log at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA log at the fast corner")
    parser.add_argument("--route", required=True, help="5_2_route.json")
    parser.add_argument("--finish", required=True, help="6_report.json")
    parser.add_argument("--seconds", type=float, help="run time of the flow")
    args = parser.parse_args()

    try:
        result = figures(
            {"slow": read_text(args.slow), "fast": read_text(args.fast)},
            read_json(args.route),
            read_json(args.finish),
        )
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if args.seconds is not None:
        print(f"runtime_s = {args.seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
