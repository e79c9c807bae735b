#!/usr/bin/env python3
# KRIQ model against the transistors
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from kriq_trim import BenchError, evaluate, header_at, need_env  # noqa: E402
import kriq_extract  # noqa: E402

MODEL_SOURCES = ["model/kriq_model.sv", "model/kriq_model_tb.sv"]
CODE = 8
MODEL_LINE = re.compile(r"^(model_[a-z0-9_]+) = (\S+)$")


def compile_model(folder):
    """Icarus build of the model and its testbench in the run folder."""
    target = folder / "kriq_model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError("iverilog: " + (result.stderr.strip() or "failed"))
    return target


def run_model(target, params, folder, plusargs, name):
    """One model run; its 'model_x = value' lines as figures."""
    command = ["vvp", "-n", str(target), f"+kriq_params={params}"] + plusargs
    print("running the model: " + " ".join(plusargs), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=3000)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        last = output.strip().splitlines()[-1] if output.strip() else "no output"
        raise BenchError(f"the model run {name} failed: {last}")
    return parse_model(output)


def parse_model(output):
    figures = {}
    for line in output.splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed model line: {line.strip()}")
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is not finite")
            figures[match.group(1)] = value
    return figures


def cutoff_error_pct(model_hz, transistor_hz):
    """Model cutoff against the transistors', in percent of the transistors'."""
    for name, value in (("model", model_hz), ("transistor", transistor_hz)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"the {name} cutoff is not a positive number")
    return (model_hz - transistor_hz) / transistor_hz * 100


def command_model(args):
    header = header_at(need_env("SIGNOFF_HEADER"))
    netlist = need_env("SIGNOFF_NETLIST")
    folder = pathlib.Path(need_env("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    params = folder / "kriq_params.txt"

    # block runs and the transistors' cutoff side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        transistor_run = pool.submit(evaluate, header, netlist, CODE, "transistor")
        extracted = kriq_extract.extract(header, netlist, folder, jobs=3)
        kriq_extract.write_params(params, *extracted, corner)
        target = compile_model(folder)
        model = run_model(target, params, folder, ["+mode=ac", f"+code={CODE}"], "model_ac")
        transistor = transistor_run.result()

    for name in ("model_fc_hz", "model_vq", "model_gain_10m_db"):
        if name not in model:
            raise BenchError(f"the model printed no {name}")
    error = cutoff_error_pct(model["model_fc_hz"], transistor["fc_hz"])
    print(f"code = {CODE}")
    print(f"fc_model_mhz = {model['model_fc_hz'] / 1e6:.4f}")
    print(f"fc_transistor_mhz = {transistor['fc_hz'] / 1e6:.4f}")
    print(f"vq_model_v = {model['model_vq']:.4f}")
    print(f"vq_transistor_v = {transistor['vq_lock']:.4f}")
    print(f"gain_10m_model_db = {model['model_gain_10m_db']:.3f}")
    print(f"gain_10m_transistor_db = {transistor['gain_10m_db']:.3f}")
    print(f"fc_err_signed_pct = {error:.3f}")
    print(f"fc_err_pct = {abs(error):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ model bench (run by signoff)")
    parser.add_argument("bench", choices=["model"])
    args = parser.parse_args(argv)
    try:
        command_model(args)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kriq_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
