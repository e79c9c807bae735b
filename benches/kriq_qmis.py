#!/usr/bin/env python3
# KRIQ Q over mismatch after the offset search
import argparse
import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kriq_trim import BenchError, need_env, parse_figures  # noqa: E402

ROOT = pathlib.Path.cwd()
LEVELS = ["cells/kriq_top.spice", "cells/kriq_analog.spice", "cells/kriq_filter.spice",
          "cells/kriq_qloop.spice"]
CIRCUIT = "benches/qmis_circuit.spice"
LOGIC = "build/logic/kriq_ctrl_cosim.vvp"
TRIM_BITS = 6
PASSBAND_HZ = 100e3


def code_of(bit_voltages, vdd):
    """Offset code from the six OTRIM levels, OTRIM5 first; a level near half the supply is an error."""
    if len(bit_voltages) != TRIM_BITS:
        raise BenchError(f"expected {TRIM_BITS} OTRIM levels, got {len(bit_voltages)}")
    code = 0
    for voltage in bit_voltages:
        if 0.2 * vdd < voltage < 0.8 * vdd:
            raise BenchError(f"OTRIM level {voltage:.3f} V is not a logic level")
        code = 2 * code + (1 if voltage > 0.5 * vdd else 0)
    return code


def read_response(path):
    """Frequency, real and imaginary parts of the differential output, as wrdata writes them."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            continue
        if len(values) < 3:
            raise BenchError(f"short line in {path}: {line.strip()}")
        rows.append((values[0], complex(values[1], values[2])))
    if len(rows) < 10:
        raise BenchError(f"{path} holds {len(rows)} points")
    return rows


def gain_at_f0_db(rows):
    """Gain where the phase first crosses -90 degrees, relative to the gain at 100 kHz."""
    frequencies = [row[0] for row in rows]
    if not frequencies[0] <= PASSBAND_HZ <= frequencies[-1]:
        raise BenchError("the sweep does not reach 100 kHz")
    gains = [20 * math.log10(abs(row[1])) for row in rows]
    phases = []
    unwrapped = 0.0
    previous = None
    for _, value in rows:
        phase = math.atan2(value.imag, value.real)
        if previous is not None:
            while phase - previous > math.pi:
                phase -= 2 * math.pi
            while phase - previous < -math.pi:
                phase += 2 * math.pi
        phases.append(phase)
        previous = phase
    if abs(phases[0]) > math.pi / 4:
        raise BenchError("the response does not start near zero phase")
    passband = None
    for index in range(1, len(rows)):
        if frequencies[index - 1] <= PASSBAND_HZ <= frequencies[index]:
            span = math.log(frequencies[index] / frequencies[index - 1])
            weight = math.log(PASSBAND_HZ / frequencies[index - 1]) / span if span else 0.0
            passband = gains[index - 1] + weight * (gains[index] - gains[index - 1])
            break
    for index in range(1, len(rows)):
        if phases[index - 1] > -math.pi / 2 >= phases[index]:
            weight = (-math.pi / 2 - phases[index - 1]) / (phases[index] - phases[index - 1])
            gain = gains[index - 1] + weight * (gains[index] - gains[index - 1])
            return gain - passband
    raise BenchError("the phase never reaches -90 degrees")


def deck(header, netlist, control):
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    circuit = (ROOT / CIRCUIT).read_text()
    logic = ROOT / LOGIC
    if not logic.is_file():
        raise BenchError(f"{LOGIC} is missing, run make logic")
    return f"""* KRIQ Q over mismatch
{pathlib.Path(header).read_text()}
.include {netlist}
{levels}
{circuit}
.model kriq_ctrl_vvp d_cosim simulation="ivlng" sim_args=["{logic}"]

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
{control}
.endc
.end
"""


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=1500)
    output = result.stdout + "\n" + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {path.name}")
    return output


# Search, KICK and lock from enable
SETTLE = """save v(xdut.vq) v(xdut.xanalog.mp) v(xdut.xanalog.mn) v(xdut.kick) v(xdut.otrim5) v(xdut.otrim4) v(xdut.otrim3) v(xdut.otrim2) v(xdut.otrim1) v(xdut.otrim0)
tran 2n 17u
meas tran kick_rise when v(xdut.kick)=0.6 rise=1
let t_code = kick_rise + 100e-9
meas tran otrim5_v find v(xdut.otrim5) at=$&t_code
meas tran otrim4_v find v(xdut.otrim4) at=$&t_code
meas tran otrim3_v find v(xdut.otrim3) at=$&t_code
meas tran otrim2_v find v(xdut.otrim2) at=$&t_code
meas tran otrim1_v find v(xdut.otrim1) at=$&t_code
meas tran otrim0_v find v(xdut.otrim0) at=$&t_code
meas tran vq_lock avg v(xdut.vq) from=16u to=17u
meas tran vq_early avg v(xdut.vq) from=15u to=15.5u
let vc1q = v(xdut.xanalog.mp)-v(xdut.xanalog.mn)
meas tran v0_signed avg vc1q from=16u to=17u
echo "kick_s = $&kick_rise"
echo "otrim5 = $&otrim5_v"
echo "otrim4 = $&otrim4_v"
echo "otrim3 = $&otrim3_v"
echo "otrim2 = $&otrim2_v"
echo "otrim1 = $&otrim1_v"
echo "otrim0 = $&otrim0_v"
echo "vq_lock = $&vq_lock"
echo "vq_early = $&vq_early"
echo "v0 = $&v0_signed"
"""
SETTLE_NAMES = ["kick_s", "otrim5", "otrim4", "otrim3", "otrim2", "otrim1", "otrim0",
                "vq_lock", "vq_early", "v0"]


def hold(code, vq, vdd):
    """Control lines that hold VQ, the loop's controls and the code for an operating point."""
    lines = [f"alter vhold dc = {vq:.6f}"]
    for bit in range(TRIM_BITS):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"alter vhold{bit} dc = {level:g}")
    for name in ["rhold", "rhold_pd", "rhold_qen", "rhold_kick", "rhold_az"] + \
            [f"rhold{bit}" for bit in range(TRIM_BITS)]:
        lines.append(f"alter {name} = 1")
    return "\n".join(lines)


def command_qmis(args):
    folder = pathlib.Path(need_env("SIGNOFF_DIR"))
    header = need_env("SIGNOFF_HEADER")
    netlist = need_env("SIGNOFF_NETLIST")
    vdd = float(need_env("SIGNOFF_VDD"))

    # settle from enable through the search
    settled = parse_figures(run(folder, "qmis_settle", deck(header, netlist, SETTLE)),
                            SETTLE_NAMES)
    code = code_of([settled[f"otrim{bit}"] for bit in range(TRIM_BITS - 1, -1, -1)], vdd)
    vq = settled["vq_lock"]
    print(f"search: code {code}, KICK at {settled['kick_s'] * 1e6:.3f} us, VQ {vq:.4f} V", flush=True)

    # AC with VQ, the code and the master's lock point held; the logic starts
    # afresh here, so it runs only once in each deck. The correction loops
    # follow the master's common mode, which depends on its amplitude.
    ac_control = f"""{hold(code, vq, vdd)}
alter rforce = 1
alter vforce dc = {settled['v0']:.6f}
save all
ac dec 100 10k 100meg
let h = v(outp)-v(outn)
let h_re = real(h)
let h_im = imag(h)
set wr_singlescale
wrdata qmis_ac.txt h_re h_im
"""
    run(folder, "qmis_ac", deck(header, netlist, ac_control))
    q_gain = gain_at_f0_db(read_response(folder / "qmis_ac.txt"))

    # residue: the master's output current into a short at the code found
    op_control = f"""{hold(code, vq, vdd)}
alter rforce = 1
op
let residue = i(vforce)
echo "residue_a = $&residue"
"""
    residue = parse_figures(run(folder, "qmis_residue", deck(header, netlist, op_control)),
                            ["residue_a"])["residue_a"]

    print(f"kick_us = {settled['kick_s'] * 1e6:.4f}")
    print(f"otrim_code = {code}")
    print(f"vq_lock_v = {vq:.5f}")
    print(f"v0_mv = {settled['v0'] * 1e3:.3f}")
    print(f"vq_drift_mv = {(vq - settled['vq_early']) * 1e3:.4f}")
    print(f"residue_na = {residue * 1e9:.3f}")
    print(f"q_gain_db = {q_gain:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ Q over mismatch (run by signoff)")
    parser.parse_args(argv)
    try:
        command_qmis(None)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kriq_qmis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
