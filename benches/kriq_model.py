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

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from kriq_trim import BenchError, evaluate, header_at, need_env  # noqa: E402
import kriq_extract  # noqa: E402

MODEL_SOURCES = ["model/kriq_model.sv", "model/kriq_model_tb.sv"]
CODE = 8
MODEL_LINE = re.compile(r"^(model_[a-z0-9_]+) = (\S+)$")
AMPLITUDES = [0.01, 0.03, 0.1, 0.2, 0.3]
FREQUENCIES = [1e5, 3e5, 1e6, 3e6, 10e6]
TONE_LINE = re.compile(r"^tone (\d+) (\S+) (\S+)$")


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


def tone_tag(amplitude, frequency):
    """Figure name part of a tone, from its nominal amplitude and frequency."""
    return f"{amplitude * 1e3:g}mv_{frequency / 1e6:.3g}mhz".replace(".", "p")


def harmonics(samples, periods):
    """Amplitudes of harmonics 1 to 3 of a record that spans whole periods."""
    samples = np.asarray(samples, dtype=float)
    if periods < 1 or samples.size < 8 * periods or samples.size % periods:
        raise BenchError(f"a record of {samples.size} points over {periods} periods")
    if not np.all(np.isfinite(samples)):
        raise BenchError("a record holds a value that is not finite")
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    return [abs(spectrum[periods * harmonic]) for harmonic in (1, 2, 3)]


def distortion_dbc(amplitudes):
    """HD2 and HD3 in dB below the fundamental."""
    fundamental, second, third = amplitudes
    if fundamental <= 0:
        raise BenchError("the record has no fundamental")
    floor = 1e-15
    return (20 * math.log10(max(second, floor) / fundamental),
            20 * math.log10(max(third, floor) / fundamental))


def read_record(path):
    """A tone record: its header line and one output value a line."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    header = re.match(r"^# amplitude (\S+) frequency (\S+) periods (\d+) points (\d+)$", lines[0] if lines else "")
    if not header:
        raise BenchError(f"{path.name} has no header line")
    try:
        values = [float(line) for line in lines[1:]]
    except ValueError:
        raise BenchError(f"{path.name} has an unparsed line")
    if len(values) != int(header.group(4)):
        raise BenchError(f"{path.name} has {len(values)} points, {header.group(4)} expected")
    return float(header.group(1)), float(header.group(2)), int(header.group(3)), values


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


def model_at(header, netlist, folder, label):
    """Parameters from block runs under this header, and the model built."""
    corner = os.environ.get("SIGNOFF_CORNER", "this corner") + label
    sub = folder / f"blocks{label}"
    sub.mkdir(exist_ok=True)
    params = folder / f"kriq_params{label}.txt"
    kriq_extract.write_params(params, *kriq_extract.extract(header, netlist, sub, jobs=3), corner)
    return params


def command_trim(args):
    """Trim search on the model at the corner, and at 27 C and 1.2 V."""
    header_file = need_env("SIGNOFF_HEADER")
    netlist = need_env("SIGNOFF_NETLIST")
    folder = pathlib.Path(need_env("SIGNOFF_DIR"))
    target = compile_model(folder)
    for label, header in (("", header_at(header_file)), ("_27c_1v2", header_at(header_file, temp=27, vdd=1.2))):
        params = model_at(header, netlist, folder, label)
        figures = run_model(target, params, folder, ["+mode=trim"], f"model_trim{label}")
        for name in ("model_code_trimmed", "model_fc_trimmed_hz"):
            if name not in figures:
                raise BenchError(f"the model printed no {name}")
        print(f"code{label} = {int(figures['model_code_trimmed'])}")
        print(f"fc{label}_mhz = {figures['model_fc_trimmed_hz'] / 1e6:.4f}")


def command_linearity(args):
    """HD2 and HD3 of the model over amplitude and frequency at code 8."""
    header = header_at(need_env("SIGNOFF_HEADER"))
    netlist = need_env("SIGNOFF_NETLIST")
    folder = pathlib.Path(need_env("SIGNOFF_DIR"))
    target = compile_model(folder)
    params = model_at(header, netlist, folder, "")
    tones = folder / "tones.txt"
    tones.write_text("".join(f"{amplitude:g} {frequency:g}\n" for amplitude in AMPLITUDES
                             for frequency in FREQUENCIES))
    run_model(target, params, folder, ["+mode=tones", f"+code={CODE}", f"+tones={tones}"], "model_tones")
    output = (folder / "model_tones.log").read_text()
    indices = [int(match.group(1)) for match in map(TONE_LINE.match, output.splitlines()) if match]
    if len(indices) != len(AMPLITUDES) * len(FREQUENCIES):
        raise BenchError(f"the model ran {len(indices)} tones of {len(AMPLITUDES) * len(FREQUENCIES)}")
    nominal = [(amplitude, frequency) for amplitude in AMPLITUDES for frequency in FREQUENCIES]
    for index in indices:
        amplitude, frequency, periods, values = read_record(folder / f"tone_{index:03d}.txt")
        hd2, hd3 = distortion_dbc(harmonics(values, periods))
        tag = tone_tag(*nominal[index])
        print(f"f_{tag}_hz = {frequency:.6e}")
        print(f"hd2_{tag}_dbc = {hd2:.2f}")
        print(f"hd3_{tag}_dbc = {hd3:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ model benches (run by signoff)")
    parser.add_argument("bench", choices=["model", "trim", "linearity"])
    args = parser.parse_args(argv)
    commands = {"model": command_model, "trim": command_trim, "linearity": command_linearity}
    try:
        commands[args.bench](args)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kriq_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
