#!/usr/bin/env python3
# KRIQ step settling record
import argparse
import json
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/kriq.toml"
BENCH = "steps"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_WORDS = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss, 1.08 V, -40 C", "ff_hot": "ff, 1.32 V, 85 C"}
STEP_LINE = re.compile(r"^step at (\S+) us after EN, (up|down), (\S+) mV, common mode (\S+) mV: "
                       r"(\S+) ns( \(not settled within its interval\))?$")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SUMMARY = ["steps_settled_from_us", "steps_late_settle_ns"]
T_EN_US = 0.05


class RecordError(RuntimeError):
    pass


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run_folder(records, corner):
    return pathlib.Path(records) / corner / "spec" / BENCH / corner


def run(records, corners):
    records = pathlib.Path(records)
    records.mkdir(parents=True, exist_ok=True)
    stamp = {"revision": revision(), "seconds": {}}

    # one corner after another, each in its own output folder
    for corner in corners:
        print(f"steps: start {corner}", flush=True)
        start = time.monotonic()
        result = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner,
                                 "--out", str(records / corner)],
                                cwd=ROOT, capture_output=True, text=True, timeout=7200)
        (records / f"{corner}.log").write_text(result.stdout + result.stderr)
        stamp["seconds"][corner] = round(time.monotonic() - start)
        print(f"steps: done {corner} in {stamp['seconds'][corner]} s", flush=True)
        if result.returncode != 0:
            raise RecordError(f"{corner}: signoff sim failed (see {records / f'{corner}.log'})")
        if not (run_folder(records, corner) / "post.log").is_file():
            raise RecordError(f"{corner}: the run left no post.log (see {records / f'{corner}.log'})")
        (records / "stamp.json").write_text(json.dumps(stamp, indent=1))


def read_run(folder):
    """Steps and summary figures from a run's post.log, READY from its run.log."""
    folder = pathlib.Path(folder)
    post = folder / "post.log"
    if not post.is_file():
        raise RecordError(f"{post}: no such file")
    steps, figures = [], {}
    for line in post.read_text().splitlines():
        line = line.strip()
        match = STEP_LINE.match(line)
        if match:
            steps.append({"after_en_us": float(match.group(1)), "direction": match.group(2),
                          "size_mv": float(match.group(3)), "cm_mv": float(match.group(4)),
                          "settle_ns": float(match.group(5)), "settled": match.group(6) is None})
            continue
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in SUMMARY if name not in figures]
    if missing or not steps:
        raise RecordError(f"{post}: no steps or no value for " + ", ".join(missing))
    ready = None
    log = folder / "run.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match and match.group(1) == "ready_us":
                ready = float(match.group(2))
    if ready is None:
        raise RecordError(f"{log}: no value for ready_us")
    figures["ready_us"] = ready
    return steps, figures


def settle_cell(step):
    return f"{step['settle_ns']:.0f}" if step["settled"] else f"> {step['settle_ns']:.0f}"


def record_text(runs, stamp):
    corners = [corner for corner in CORNERS if corner in runs]
    seconds = stamp.get("seconds", {})
    lines = [
        "# Step settling after enable",
        "",
        "A step at the input settles slowly in the first microseconds after the Q loop locks, because the "
        "correction loops are still bringing the output common mode back from start-up. This record gives, at "
        "each corner, the time after EN from which a step settles as it does late in the run.",
        "",
        "The steps bench (benches/steps.sp) runs the whole macro from EN at a 20 MHz clock, with the logic in "
        "Icarus through d_cosim, kriq_core from its extracted layout and every other block from its schematic "
        "with estimated wire loads, at the untrimmed code 8. The input steps by 20 mV differential, up at 12 us "
        "and then alternately down and up every 4 us, to 96 us. READY rises 1536 clock cycles after KICK, so the "
        "last three steps come after it.",
        "",
        "Each step's settling time runs from the input's midpoint crossing to the last time the differential "
        "output leaves a band of 0.1% of the output step around its final value. The final value is the mean "
        "over the last 1 us before the next step, and the initial value the same mean before the step itself. "
        "A step whose output leaves the band inside that last microsecond has not settled within its 4 us, and "
        "its time is given as more than 4000 ns. The reference is the median settling time of the steps from "
        "60 us on. A step settles as the late ones do when its time is within 10% of the reference, and the "
        "figure below is the time after EN of the first step from which every later step does.",
        "",
        "| Figure | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
        "| Settles as late from (us after EN) | "
        + " | ".join(f"{runs[corner][1]['steps_settled_from_us']:.2f}" for corner in corners) + " |",
        "| Late settling time, median from 60 us (ns) | "
        + " | ".join(f"{runs[corner][1]['steps_late_settle_ns']:.1f}" for corner in corners) + " |",
        "| READY (us after EN) | "
        + " | ".join(f"{runs[corner][1]['ready_us'] - T_EN_US:.2f}" for corner in corners) + " |",
        "",
        "Each figure is known to within the 4 us between steps. Until then the output common mode is still "
        "moving back from start-up, and a step taken while it moves settles in microseconds or not within its "
        "interval. The table below gives each step's settling time, with the output common mode less VCM over "
        "the microsecond before the step:",
        "",
        "| Step (us after EN) | Direction | " + " | ".join(f"{corner} (ns) | {corner} CM (mV)"
                                                        for corner in corners) + " |",
        "|---|---|" + "---|---|" * len(corners),
    ]
    reference = runs[corners[0]][0]
    for index, step in enumerate(reference):
        cells = []
        for corner in corners:
            steps = runs[corner][0]
            if len(steps) != len(reference) or abs(steps[index]["after_en_us"] - step["after_en_us"]) > 0.01:
                raise RecordError(f"{corner}: steps differ from {corners[0]}'s")
            cells += [settle_cell(steps[index]), f"{steps[index]['cm_mv']:+.2f}"]
        lines.append(f"| {step['after_en_us']:.2f} | {step['direction']} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "![A step after READY at tt](step_tt.png)",
        "",
        "The plot is drawn by doc/plots/plot_step.py from the tt run. It shows the first step after READY "
        "against the one at 20 us, as the error from the final value in percent of the step.",
        "",
        f"Every figure comes from `make steps` on revision {stamp.get('revision', 'unknown')}, which runs "
        "`signoff sim signoff/kriq.toml steps` at "
        + ", ".join(f"{corner} ({CORNER_WORDS[corner]}, {seconds[corner]} s)" if corner in seconds
                    else f"{corner} ({CORNER_WORDS[corner]})" for corner in corners)
        + ", one after another on one thread each.",
        "",
    ]
    return "\n".join(lines)


def write(records, target):
    records = pathlib.Path(records)
    stamp_path = records / "stamp.json"
    stamp = json.loads(stamp_path.read_text()) if stamp_path.is_file() else {}
    runs = {}
    for corner in CORNERS:
        folder = run_folder(records, corner)
        if folder.is_dir():
            runs[corner] = read_run(folder)
    if "tt" not in runs:
        raise RecordError(f"{records}: no tt run")
    pathlib.Path(target).write_text(record_text(runs, stamp))
    print(f"steps: wrote {target} from " + ", ".join(runs), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Step settling against time after EN at every corner")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="run the steps bench at each corner, one after another")
    command.add_argument("records", help="folder for the runs")
    command.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    command = commands.add_parser("write", help="write the record from the runs")
    command.add_argument("records")
    command.add_argument("target")
    options = parser.parse_args(argv)
    try:
        if options.command == "run":
            run(options.records, options.corners)
        else:
            write(options.records, options.target)
    except RecordError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
