#!/usr/bin/env python3
# KRIQ logic bench and reset test
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from kriq_trim import BenchError, header_at, need_env  # noqa: E402
import kriq_extract  # noqa: E402

BENCH_SOURCES = ["benches/ctrl/ctrl_tb.sv", "rtl/kriq_ctrl.sv", "model/kriq_model.sv"]
RESET_SOURCES = ["benches/ctrl/ctrl_reset_tb.sv", "rtl/kriq_ctrl.sv"]
JOBS = 3

# Runs of the bench around the model, longest first
BENCH_RUNS = [
    ("sequence_10mhz", ["+run=sequence", "+clk_mhz=10"]),
    ("search_10mhz", ["+run=search", "+clk_mhz=10"]),
    ("enable_50mhz", ["+run=enable", "+clk_mhz=50"]),
    ("sequence_20mhz", ["+run=sequence", "+clk_mhz=20"]),
    ("short_50mhz", ["+run=short", "+clk_mhz=50"]),
    ("reset_50mhz", ["+run=reset", "+clk_mhz=50"]),
    ("search_20mhz", ["+run=search", "+clk_mhz=20"]),
    ("sequence_50mhz", ["+run=sequence", "+clk_mhz=50"]),
    ("flip_50mhz", ["+run=flip", "+clk_mhz=50"]),
    ("search_50mhz", ["+run=search", "+clk_mhz=50"]),
]
RESET_RUNS = [("x_10mhz", ["+clk_mhz=10"]), ("x_50mhz", ["+clk_mhz=50"])]

COUNT_LINE = re.compile(r"^([a-z_]+) = (.*)$")
FAIL_LINE = re.compile(r"^FAIL ")


def read_counts(output, names):
    """Counts printed as 'name = N', each exactly once and a whole number."""
    counts = {}
    for line in output.splitlines():
        match = COUNT_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in counts:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", text.strip()):
            raise BenchError(f"unparsed count: {line.strip()}")
        counts[name] = int(text)
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError("no count for " + ", ".join(missing))
    return counts


def bench_counts(output):
    """Checks and failures of one bench run; every failure must have its FAIL line."""
    counts = read_counts(output, ["checks", "errors"])
    fails = sum(1 for line in output.splitlines() if FAIL_LINE.match(line))
    if counts["checks"] == 0:
        raise BenchError("the bench made no checks")
    if fails != counts["errors"]:
        raise BenchError(f"errors = {counts['errors']} but {fails} FAIL lines")
    if counts["errors"] > counts["checks"]:
        raise BenchError("more errors than checks")
    return counts


def reset_counts(output):
    """Unknown outputs of the reset test, which must have sampled its outputs."""
    counts = read_counts(output, ["reset_samples", "x_outputs"])
    fails = sum(1 for line in output.splitlines() if FAIL_LINE.match(line))
    if counts["reset_samples"] == 0:
        raise BenchError("the reset test sampled no outputs")
    if fails != counts["x_outputs"]:
        raise BenchError(f"x_outputs = {counts['x_outputs']} but {fails} FAIL lines")
    return counts


def compile_bench(sources, target):
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(target)]
    command += [str(ROOT / source) for source in sources]
    print("compiling " + target.name, flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not target.exists():
        raise BenchError("iverilog: " + (result.stderr.strip() or "failed"))
    return target


def run_vvp(target, plusargs, folder, name):
    """One vvp run; its log is kept, and a crash or an unfinished run fails."""
    command = ["vvp", "-n", str(target)] + plusargs
    sys.stdout.write(f"running {name}\n")
    sys.stdout.flush()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1200)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", output):
        last = output.strip().splitlines()[-1] if output.strip() else "no output"
        raise BenchError(f"{name} failed: {last}")
    if "$finish called" not in output:
        raise BenchError(f"{name} did not reach its end")
    return output


def command_ctrl():
    # With no_corners signoff runs this once, at the rows' one corner, and
    # passes the header of tt (27 C, 1.2 V), so the model's parameters are tt's.
    header = header_at(need_env("SIGNOFF_HEADER"))
    netlist = need_env("SIGNOFF_NETLIST")
    folder = pathlib.Path(need_env("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "the header's corner")
    params = folder / "kriq_params.txt"

    # build first, so that a compile error stops the run before the block runs
    bench = compile_bench(BENCH_SOURCES, folder / "ctrl_tb.vvp")
    reset = compile_bench(RESET_SOURCES, folder / "ctrl_reset_tb.vvp")

    # run the reset test
    x_outputs = 0
    samples = 0
    for name, plusargs in RESET_RUNS:
        counts = reset_counts(run_vvp(reset, plusargs, folder, name))
        print(f"{name}: {counts['x_outputs']} unknown outputs in {counts['reset_samples']} samples", flush=True)
        x_outputs += counts["x_outputs"]
        samples += counts["reset_samples"]

    # write the model's parameters, then run the bench side by side
    print(f"model parameters at {corner}: {os.environ.get('SIGNOFF_PROCESS', '?')} process, "
          f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
    extracted = kriq_extract.extract(header, netlist, folder, jobs=JOBS)
    kriq_extract.write_params(params, *extracted, corner)
    checks = 0
    errors = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {name: pool.submit(run_vvp, bench, [f"+kriq_params={params}"] + plusargs, folder, name)
                for name, plusargs in BENCH_RUNS}
        for name, run in runs.items():
            counts = bench_counts(run.result())
            sys.stdout.write(f"{name}: {counts['errors']} failures in {counts['checks']} checks\n")
            sys.stdout.flush()
            checks += counts["checks"]
            errors += counts["errors"]

    print(f"reset_samples = {samples}")
    print(f"x_outputs = {x_outputs}")
    print(f"checks = {checks}")
    print(f"errors = {errors}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ logic bench and reset test (run by signoff)")
    parser.parse_args(argv)
    try:
        command_ctrl()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kriq_ctrl_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
