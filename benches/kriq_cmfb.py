#!/usr/bin/env python3
# KRIQ common-mode correction bench
import argparse
import cmath
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kriq_measure import MeasureError, mean, read_wrdata  # noqa: E402
from kriq_trim import BenchError, fixture_text, header_at, need_env, run_deck  # noqa: E402

ROOT = pathlib.Path.cwd()
# The slow OUT loop takes about 20 us after the preset's release to settle in
# the fixture, so the step comes at 36 us on a settled baseline.
T_STEP = 36e-6
T_END = 50e-6
BEFORE = (35e-6, 36e-6)
FINAL = (48e-6, 50e-6)
LOOPS = ("n1", "out")


# Figures

def q_cm_shift_db(q_centre, q_plus, q_minus):
    """The larger change of the gain at f0 for the input common mode moved up or down."""
    values = [float(q_centre), float(q_plus), float(q_minus)]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"gain at f0 is not finite: {values}")
    return max(abs(values[1] - values[0]), abs(values[2] - values[0]))


def overshoot_pct(time, signal, t_step, final_window):
    """Overshoot of a step response, in percent of its main excursion.

    The main excursion is the largest departure from the final value after the
    step. The overshoot is the largest departure of the opposite sign that
    follows it, so a plain step from one level to another gives the textbook
    figure, and a disturbance that returns to its starting level gives the
    swing past that level against the first bump.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 3:
        raise MeasureError("time and signal must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds non-finite values")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time must increase")
    t0, t1 = final_window
    if not (time[0] < t_step < t0 < t1 <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"step at {t_step:.9g} s and final window [{t0:.9g}, {t1:.9g}] "
                           f"do not fit the data [{time[0]:.9g}, {time[-1]:.9g}]")
    final = mean(time, signal, t0, t1)
    after = time >= t_step
    departure = signal[after] - final
    peak = int(np.argmax(np.abs(departure)))
    main = departure[peak]
    if abs(main) < 1e-6:
        raise MeasureError(f"no response to the step (largest departure {main:.3g} V)")
    opposite = -np.sign(main) * departure[peak:]
    return float(max(opposite.max(), 0.0) / abs(main) * 100)


def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Loop gain from the two injections of Tian's method.

    Run 1 drives the series source (ac 1) and run 2 the shunt current source
    (ac 1) at the break. vx is the voltage of the node between them and ix the
    current of the series source. Negative feedback gives a loop gain whose
    phase starts near zero.
    """
    vx1, ix1, vx2, ix2 = (np.asarray(value, dtype=complex) for value in (vx1, ix1, vx2, ix2))
    denominator = 2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
    if np.any(denominator == 0):
        raise MeasureError("Tian's method: the two runs are degenerate")
    return -1 / (1 - 1 / denominator)


def phase_margin(freq, gain):
    """Phase margin in degrees, the unity-gain frequency and the low-frequency gain.

    The phase is unwrapped from the lowest frequency, where it must lie within
    45 degrees of zero (negative feedback), and read where |T| first falls
    through 1, interpolated in log frequency.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 3:
        raise MeasureError("frequency and loop gain must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("frequency or loop gain holds non-finite values")
    if not (np.all(freq > 0) and np.all(np.diff(freq) > 0)):
        raise MeasureError("frequency must be positive and increasing")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} degrees, not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain starts at {magnitude[0]:.3g}, below 1")
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1 in the swept range")
    k = int(below[0])
    log_m = np.log(magnitude[k - 1:k + 1])
    log_f = np.log(freq[k - 1:k + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    f_unity = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
    phase_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + phase_unity), f_unity, float(magnitude[0])


def read_ac(path, names):
    """Columns of a wrdata file of real vectors with a frequency scale."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if len(lines) < 4:
        raise MeasureError(f"{path}: too short")
    header = lines[0].split()
    if not header or header[0].lower() != "frequency":
        raise MeasureError(f"{path}: header does not start with 'frequency'")
    try:
        values = np.array([[float(token) for token in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: unparsable number") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    data = {"frequency": values[:, 0]}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        data[name] = values[:, header.index(name)]
    return data


# Decks

def filter_with_breaks():
    """kriq_filter with Tian's sources between each amplifier output and its gates."""
    text = (ROOT / "cells" / "kriq_filter.spice").read_text()
    pattern = r"^(xcmfb .*) VCN1 VCOUT (VDD VSS kriq_cmfb)$"
    text, count = re.subn(pattern, r"\1 VCN1_AMP VCOUT_AMP \2", text, flags=re.M)
    if count != 1:
        raise BenchError("kriq_filter has no single xcmfb line ending VCN1 VCOUT VDD VSS kriq_cmfb")
    sources = "\n".join([
        "vbrk_n1 VCN1 VCN1_AMP dc 0 ac 0",
        "ibrk_n1 VSS VCN1 dc 0 ac 0",
        "vbrk_out VCOUT VCOUT_AMP dc 0 ac 0",
        "ibrk_out VSS VCOUT dc 0 ac 0",
    ])
    text, count = re.subn(r"^\.ends kriq_filter", sources + "\n.ends kriq_filter", text, flags=re.M)
    if count != 1:
        raise BenchError("kriq_filter has no .ends line")
    return text


def fixture_with_breaks():
    text = fixture_text(8)
    include = f".include {ROOT / 'cells' / 'kriq_filter.spice'}"
    if text.count(include) != 1:
        raise BenchError("the fixture does not include kriq_filter once")
    return text.replace(include, filter_with_breaks())


SETTLE = """\
* settle, then hold VQ and force the master to its lock point
save v(vq) v(xdut.mp) v(xdut.mn)
tran 2n 16u
meas tran vq_lock avg v(vq) from=15u to=16u
let vc1q = v(xdut.mp)-v(xdut.mn)
meas tran v0_signed avg vc1q from=15u to=16u
echo "vq_lock = $&vq_lock"
echo "v0_signed = $&v0_signed"
let vsupply = @vdd[dc]
alter vpd_n_ac dc = $&vsupply
alter rhold = 1
alter vhold dc = $&vq_lock
alter rforce = 1
alter vforce dc = $&v0_signed
save all
"""


def step_deck(header_text, netlist):
    return f"""* KRIQ common-mode step
{header_text}
.include {netlist}
{fixture_text(8)}
vcmstep cmx vcm pwl(0 0 {T_STEP} 0 {T_STEP + 1e-9} 10m)
vinp sp cmx dc 0
vinn sn cmx dc 0

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
save v(xdut.mp) v(xdut.mn) v(xdut.xfilter.n1p) v(xdut.xfilter.n1n) v(outp) v(outn) v(vcm)
tran 2n {T_END}
let mcm = (v(xdut.mp)+v(xdut.mn))/2
let n1_diff = (v(xdut.xfilter.n1p)+v(xdut.xfilter.n1n))/2 - mcm
let out_diff = (v(outp)+v(outn))/2 - mcm
let master_vcm = mcm - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata cmstep.txt n1_diff out_diff master_vcm
.endc
.end
"""


def q_section(name, offset):
    return f"""alter vcmoff dc = {offset}
ac dec 100 100k 100meg
let h = v(outp)-v(outn)
let hdb = vdb(h)
let ph = cph(h)
meas ac g_pass find hdb at=100k
meas ac f90 when ph=-1.5707963
meas ac g90 find hdb at=f90
let q_db = g90 - g_pass
echo "q_{name} = $&q_db"
"""


def tian_section(loop):
    node = f"xdut.xfilter.vc{loop}"
    source = f"v.xdut.xfilter.vbrk_{loop}"
    runs = []
    for run, drive in ((1, f"alter {source} ac = 1"), (2, f"alter i.xdut.xfilter.ibrk_{loop} ac = 1")):
        runs.append(f"""{drive}
ac dec 20 10 100meg
let vx_re = real(v({node}))
let vx_im = imag(v({node}))
let ix_re = real(i({source}))
let ix_im = imag(i({source}))
wrdata tian_{loop}_{run}.txt vx_re vx_im ix_re ix_im
""")
    return (runs[0] + f"alter {source} ac = 0\n" + runs[1]
            + f"alter i.xdut.xfilter.ibrk_{loop} ac = 0\n")


def ac_deck(header_text, netlist):
    q_runs = "".join(q_section(name, offset)
                     for name, offset in (("centre", 0), ("plus", "10m"), ("minus", "-10m")))
    tian_runs = "".join(tian_section(loop) for loop in LOOPS)
    return f"""* KRIQ Q against the input common mode, and the correction loops' gain
{header_text}
.include {netlist}
{fixture_with_breaks()}
vcmoff cmy vcm dc 0
vinp sp cmy dc 0 ac 0.5
vinn sn cmy dc 0 ac -0.5

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
set wr_singlescale
set wr_vecnames
{SETTLE}
* gain at f0 at the input common mode VCM, VCM + 10 mV and VCM - 10 mV
{q_runs}
* loop gains by Tian's method, series source then shunt source
alter vcmoff dc = 0
alter vinp ac = 0
alter vinn ac = 0
op
let vcn1_v = v(xdut.xfilter.vcn1)
let vcout_v = v(xdut.xfilter.vcout)
let vfreq_v = v(xdut.vfreq)
echo "vcn1_v = $&vcn1_v"
echo "vcout_v = $&vcout_v"
echo "vfreq_v = $&vfreq_v"
{tian_runs}.endc
.end
"""


def loop_gain_from_files(folder, loop):
    names = ["vx_re", "vx_im", "ix_re", "ix_im"]
    first = read_ac(folder / f"tian_{loop}_1.txt", names)
    second = read_ac(folder / f"tian_{loop}_2.txt", names)
    if len(first["frequency"]) != len(second["frequency"]) or not np.allclose(
            first["frequency"], second["frequency"], rtol=1e-9):
        raise MeasureError(f"loop {loop}: the two runs have different frequencies")
    gain = tian_loop_gain(first["vx_re"] + 1j * first["vx_im"],
                          first["ix_re"] + 1j * first["ix_im"],
                          second["vx_re"] + 1j * second["vx_im"],
                          second["ix_re"] + 1j * second["ix_im"])
    return first["frequency"], gain


def command_cmfb(args):
    netlist = need_env("SIGNOFF_NETLIST")
    folder = pathlib.Path(need_env("SIGNOFF_DIR"))
    header_text = header_at(need_env("SIGNOFF_HEADER"))

    # step of the input common mode
    run_deck(step_deck(header_text, netlist), "cmstep", [])
    data = read_wrdata(folder / "cmstep.txt")
    worst = 0.0
    for name in ("n1", "out"):
        signal = data[f"{name}_diff"]
        before = mean(data["time"], signal, *BEFORE)
        after = mean(data["time"], signal, *FINAL)
        overshoot = overshoot_pct(data["time"], signal, T_STEP, FINAL)
        worst = max(worst, overshoot)
        print(f"{name}_cm_to_master_mv = {before * 1e3:.4f}")
        print(f"{name}_cm_to_master_step_mv = {after * 1e3:.4f}")
        print(f"{name}_step_overshoot_pct = {overshoot:.3f}")
    master = mean(data["time"], data["master_vcm"], *BEFORE)
    print(f"master_cm_to_vcm_mv = {master * 1e3:.4f}")
    print(f"cm_step_overshoot_pct = {worst:.3f}")

    # Q against the input common mode and the loop gains
    figures = run_deck(ac_deck(header_text, netlist), "cmfb_ac",
                       ["vq_lock", "v0_signed", "q_centre", "q_plus", "q_minus",
                        "vcn1_v", "vcout_v", "vfreq_v"])
    for name in ("centre", "plus", "minus"):
        print(f"q_gain_{name}_db = {figures['q_' + name]:.4f}")
    shift = q_cm_shift_db(figures["q_centre"], figures["q_plus"], figures["q_minus"])
    print(f"q_cm_shift_db = {shift:.4f}")
    print(f"vcn1_to_vfreq_mv = {(figures['vcn1_v'] - figures['vfreq_v']) * 1e3:.3f}")
    print(f"vcout_to_vfreq_mv = {(figures['vcout_v'] - figures['vfreq_v']) * 1e3:.3f}")
    margins = []
    for loop in LOOPS:
        freq, gain = loop_gain_from_files(folder, loop)
        margin, f_unity, dc_gain = phase_margin(freq, gain)
        margins.append(margin)
        print(f"{loop}_loop_gain_db = {20 * math.log10(dc_gain):.2f}")
        print(f"{loop}_unity_khz = {f_unity / 1e3:.2f}")
        print(f"{loop}_phase_margin_deg = {margin:.2f}")
    print(f"cm_phase_margin_deg = {min(margins):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ common-mode correction bench (run by signoff)")
    parser.add_argument("bench", choices=["cmfb"])
    args = parser.parse_args(argv)
    try:
        command_cmfb(args)
    except (BenchError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kriq_cmfb: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
