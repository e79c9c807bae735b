#!/usr/bin/env python3
# KRIQ trim search, drift and Q-loop benches
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
TARGET_DB = -3.0
CODES = range(16)
SETTLE = "tran 2n 16u"
LOCK_WINDOW = "from=14u to=16u"
TARGET_HZ = 10e6
CURVE_JOBS = 4
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def need_env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def fixture_text(code):
    text = (ROOT / "benches" / "analog_fixture.spice").read_text()
    text = re.sub(r"^\.include (\S+)", lambda m: f".include {ROOT / m.group(1)}", text, flags=re.M)
    text, count = re.subn(r"^\.param code=\S+$", f".param code={int(code)}", text, flags=re.M)
    if count != 1:
        raise BenchError("the fixture has no '.param code=' line")
    return text


def header_at(header, temp=None, vdd=None):
    """The sign-off header with only its .temp and vdd lines changed."""
    text = pathlib.Path(header).read_text()
    if temp is not None:
        text, count = re.subn(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.M)
        if count != 1:
            raise BenchError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.M)
        if count != 1:
            raise BenchError("the header has no single vdd line")
    return text


def parse_figures(output, names):
    """Figures echoed as 'name = value'; every name must be there and finite."""
    if re.search(r"^\s*Error", output, flags=re.M | re.I):
        line = re.search(r"^\s*Error.*$", output, flags=re.M | re.I).group(0)
        raise BenchError(f"ngspice: {line.strip()}")
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure line: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no value for " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return found


def run_deck(text, name, names):
    folder = pathlib.Path(need_env("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=1500)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {path.name}")
    return parse_figures(result.stdout + "\n" + result.stderr, names)


# Small-signal cutoff of one code, VQ held at its settled value
def point_deck(header_text, netlist, code):
    return f"""* KRIQ cutoff at code {code}
{header_text}
.include {netlist}
{fixture_text(code)}
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
save v(vq) v(xdut.mp) v(xdut.mn)
{SETTLE}
meas tran vq_lock avg v(vq) {LOCK_WINDOW}
let vc1q = v(xdut.mp)-v(xdut.mn)
meas tran v0_signed avg vc1q {LOCK_WINDOW}
echo "vq_lock = $&vq_lock"
let vsupply = @vdd[dc]
alter vpd_n_ac dc = $&vsupply
alter rhold = 1
alter vhold dc = $&vq_lock
alter rforce = 1
alter vforce dc = $&v0_signed
save all
ac dec 100 100k 100meg
let hdb = db(v(outp)-v(outn))
meas ac g_pass find hdb at=100k
meas ac g_10m find hdb at=10meg
let g3 = g_pass - 3
meas ac f3 when hdb=g3
let gain_10m_db = g_10m - g_pass
echo "gain_10m_db = $&gain_10m_db"
echo "fc_hz = $&f3"
.endc
.end
"""


def evaluate(header_text, netlist, code, label):
    figures = run_deck(point_deck(header_text, netlist, code), f"{label}_code{code}",
                       ["vq_lock", "gain_10m_db", "fc_hz"])
    print(f"{label} code {code}: gain at 10 MHz {figures['gain_10m_db']:.3f} dB, "
          f"fc {figures['fc_hz'] / 1e6:.3f} MHz, VQ {figures['vq_lock']:.4f} V", flush=True)
    return figures


def search_code(gain_of_code):
    """Binary search for the code whose 10 MHz gain is nearest -3 dB.

    The gain rises with the code. The search finds the lowest code at or above
    the target (16 when there is none) and picks the nearer of it and the code
    below; a tie goes to the lower code.
    """
    seen = {}

    def gain(code):
        if code not in seen:
            seen[code] = gain_of_code(code)
        return seen[code]

    low, high = CODES[0], CODES[-1] + 1
    while low < high:
        middle = (low + high) // 2
        if gain(middle) >= TARGET_DB:
            high = middle
        else:
            low = middle + 1
    candidates = [code for code in (low - 1, low) if code in CODES]
    best = min(candidates, key=lambda code: (abs(gain(code) - TARGET_DB), code))
    return best, seen


def trim(header_text, netlist, label):
    results = {}

    def gain_of_code(code):
        results[code] = evaluate(header_text, netlist, code, label)
        return results[code]["gain_10m_db"]

    code, _ = search_code(gain_of_code)
    return code, results


def command_trim(args):
    netlist = need_env("SIGNOFF_NETLIST")
    header_text = header_at(need_env("SIGNOFF_HEADER"))
    code, results = trim(header_text, netlist, "trim")
    print(f"codes_tried = {len(results)}")
    print(f"code_trimmed = {code}")
    if 8 in results:
        print(f"fc_untrimmed_mhz = {results[8]['fc_hz'] / 1e6:.4f}")
    print(f"fc_mhz = {results[code]['fc_hz'] / 1e6:.4f}")


def command_drift(args):
    netlist = need_env("SIGNOFF_NETLIST")
    header = need_env("SIGNOFF_HEADER")
    code, results = trim(header_at(header, temp=27, vdd=1.2), netlist, "reference")
    reference = results[code]["fc_hz"]
    point = evaluate(header_at(header), netlist, code, "point")
    drift = (point["fc_hz"] - reference) / reference * 100
    print(f"code_trimmed = {code}")
    print(f"fc_reference_mhz = {reference / 1e6:.4f}")
    print(f"fc_point_mhz = {point['fc_hz'] / 1e6:.4f}")
    print(f"drift_signed_pct = {drift:.3f}")
    print(f"drift_pct = {abs(drift):.3f}")


def dac_figures(cutoffs, target=TARGET_HZ):
    """Steps, monotonicity and span margin of the cutoff over codes 0 to 15."""
    if len(cutoffs) != len(CODES):
        raise BenchError(f"{len(cutoffs)} cutoffs for {len(CODES)} codes")
    if any(not math.isfinite(fc) or fc <= 0 for fc in cutoffs):
        raise BenchError("a cutoff is not a positive number")
    steps = [(high - low) / low * 100 for low, high in zip(cutoffs, cutoffs[1:])]
    above = (cutoffs[-1] / target - 1) * 100
    below = (1 - cutoffs[0] / target) * 100
    return {
        "dac_step_min_pct": min(steps),
        "dac_step_max_pct": max(steps),
        "dac_monotonic": int(all(step > 0 for step in steps)),
        "dac_span_low_pct": below,
        "dac_span_high_pct": above,
        "dac_span_margin_pct": min(above, below),
    }


def command_curve(args):
    netlist = need_env("SIGNOFF_NETLIST")
    header_text = header_at(need_env("SIGNOFF_HEADER"))
    jobs = int(os.environ.get("KRIQ_CURVE_JOBS", CURVE_JOBS))

    # run the codes a few at a time, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(evaluate, header_text, netlist, code, "curve") for code in CODES]
        cutoffs = [run.result()["fc_hz"] for run in runs]

    for code, fc in zip(CODES, cutoffs):
        print(f"fc_code{code}_mhz = {fc / 1e6:.4f}")
    for name, value in dac_figures(cutoffs).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


# Small-signal conductance through vforce at $v0s, 1 mV either side
GD_LINES = """* small-signal conductance at the lock point
let vforce_up = $v0s + 1m
alter vforce dc = $&vforce_up
op
let i_up = i(vforce)
set iup = $&i_up
let vforce_down = $v0s - 1m
alter vforce dc = $&vforce_down
op
let gd = -($iup - i(vforce))/2m
echo "gd_s = $&gd"
"""


# R2 and C2q from the series branch behind VQ, which vhold drives at 30 kHz
# and 300 kHz. The M7 gates hang on VQ itself, so the admittance at VQ alone
# no longer gives R2. The divider VQC/VQ gives the branch's time constant, and
# the branch current j w C2q v(VQC) gives C2q from how the real part of the
# admittance grows between the two frequencies, which leaves out a constant
# shunt conductance at VQ (the reference sink, the Gm cells' outputs).
R2_LINES = """* R2 and C2q behind VQ
ac dec 1 30k 300k
let w = 2*pi*real(frequency)
let r = v({vqc})/v(vq)
let y = -i(vhold)/v(vq)
let r_re = real(r)
let r_im = imag(r)
let y_re = real(y)
let y_im = imag(y)
let tau = -r_im[1]/((r_re[1]*r_re[1] + r_im[1]*r_im[1])*w[1])
let c2q = (y_re[1] - y_re[0])/(w[0]*r_im[0] - w[1]*r_im[1])
let r2 = tau/c2q
let g_vq = y_re[0] + w[0]*c2q*r_im[0]
let c_vq = (y_im[1] - w[1]*c2q*r_re[1])/w[1]
echo "c2q_f = $&c2q"
echo "r2_drawn_ohm = $&r2"
echo "c_vq_f = $&c_vq"
echo "g_vq_s = $&g_vq"
"""


# Q loop at lock: v0, Gm, the master's dg/dVQ, C1q, C2q and R2
def loop_deck(header_text, netlist):
    return f"""* KRIQ Q loop at lock
{header_text}
.include {netlist}
{fixture_text(8)}
vcmac cmx vcm dc 0 ac 0
vinp sp cmx dc 0
vinn sn cmx dc 0

* correction gates, held for the passive common-mode loop gain
rhcn1 xdut.xfilter.vcn1 vhcn1 1e15
vhcn1 vhcn1 0 dc 0
rhcout xdut.xfilter.vcout vhcout 1e15
vhcout vhcout 0 dc 0

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
save v(vq) v(xdut.mp) v(xdut.mn) v(xdut.xfilter.vcn1) v(xdut.xfilter.vcout)
{SETTLE}
meas tran vq_lock avg v(vq) {LOCK_WINDOW}
meas tran vcn1_lock avg v(xdut.xfilter.vcn1) {LOCK_WINDOW}
meas tran vcout_lock avg v(xdut.xfilter.vcout) {LOCK_WINDOW}
let vc1q = v(xdut.mp)-v(xdut.mn)
meas tran v0_signed avg vc1q {LOCK_WINDOW}
let v0 = abs(v0_signed)
echo "vq_lock = $&vq_lock"
echo "v0 = $&v0"
set v0s = $&v0_signed
set vql = $&vq_lock
let vsupply = @vdd[dc]
alter vpd_n_ac dc = $&vsupply
alter rhold = 1
alter vhold dc = $&vq_lock
alter rforce = 1
alter vforce dc = $v0s

* common-mode loop gain from the input common mode to N1 and OUT
* The correction loops act at 1 kHz, so their gates are held to see the
* passive loop N1, S4, OUT, S2 alone.
save all
alter rhcn1 = 1
alter vhcn1 dc = $&vcn1_lock
alter rhcout = 1
alter vhcout dc = $&vcout_lock
alter vcmac ac = 1
ac lin 1 1k 1k
let n1cm = (v(xdut.xfilter.n1p)+v(xdut.xfilter.n1n))/2
let outcm = (v(outp)+v(outn))/2
let x = real(n1cm/v(cmx))
let a2 = -real(outcm/n1cm)
let a1 = -x/(1-x*a2)
let cm_loop_gain = a1*a2
echo "cm_loop_gain = $&cm_loop_gain"
alter vcmac ac = 0
alter rhcn1 = 1e15
alter rhcout = 1e15

* master forced to +v0 and -v0: chord conductance, Gm and C1q
alter vforce ac = 1
ac lin 1 1meg 1meg
let ichord = -real(i(vforce))
let c1q = -imag(i(vforce))/(2*pi*1e6)
let gm_loop = abs(real(i(vhold)))
echo "c1q_f = $&c1q"
echo "gm_loop_s = $&gm_loop"
op
let g_chord_lock = -i(vforce)/$v0s
echo "g_master_chord_us = $&g_chord_lock"

{GD_LINES}let vq_up = $vql + 5m
alter vhold dc = $&vq_up
op
let g_up = -i(vforce)/$v0s
set gup = $&g_up
let vq_down = $vql - 5m
alter vhold dc = $&vq_down
op
let g_down = -i(vforce)/$v0s
let k7 = ($gup - g_down)/10m
echo "k7_s_per_v = $&k7"

* slave point: master at v = 0, VQ at lock
alter vhold dc = $vql
alter vforce dc = 1m
op
let g_small = -i(vforce)/1m
echo "g_slave_small_us = $&g_small"

* C2q and R2 seen from VQ
* The master stays forced to its lock point, so that the Q loop cannot feed
* VQ back through the Gm cells at the test frequency.
alter vforce dc = $v0s
alter vforce ac = 0
alter vhold ac = 1
{R2_LINES.format(vqc="xdut.xqloop.vqc")}.endc
.end
"""


def loop_figures(k7, gm, v0, c1q, c2q, r2_drawn, gd):
    """Loop of s^2 + (gd/C1q + a.R2).s + a/C2q with a = |k7|.Gm.v0/C1q."""
    for name, value in (("gm", gm), ("v0", v0), ("c1q", c1q), ("c2q", c2q), ("r2_drawn", r2_drawn)):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} is not a positive number")
    if not math.isfinite(k7) or k7 == 0 or not math.isfinite(gd):
        raise BenchError("k7 or gd is not usable")
    a = abs(k7) * gm * v0 / c1q
    omega = math.sqrt(a / c2q)
    damping_gd = gd / c1q
    figures = {
        "loop_f0_mhz": omega / (2 * math.pi) / 1e6,
        "loop_q_drawn": omega / (damping_gd + a * r2_drawn),
        "loop_q_gd_only": omega / damping_gd if damping_gd > 0 else math.inf,
    }

    # R2 for a loop Q of 1/2 exists only while gd leaves the loop underdamped
    r2 = (2 * omega - damping_gd) / a
    figures["gd_overdamps"] = int(r2 <= 0)
    figures["r2_kohm"] = max(r2, 0.0) / 1e3
    return figures


def command_loop(args):
    netlist = need_env("SIGNOFF_NETLIST")
    header_text = header_at(need_env("SIGNOFF_HEADER"))
    names = ["vq_lock", "v0", "cm_loop_gain", "c1q_f", "gm_loop_s", "g_master_chord_us",
             "gd_s", "k7_s_per_v", "g_slave_small_us", "c2q_f", "r2_drawn_ohm", "c_vq_f"]
    figures = run_deck(loop_deck(header_text, netlist), "loop", names)
    loop = loop_figures(figures["k7_s_per_v"], figures["gm_loop_s"], figures["v0"], figures["c1q_f"],
                        figures["c2q_f"], figures["r2_drawn_ohm"], figures["gd_s"])
    print(f"vq_lock_v = {figures['vq_lock']:.4f}")
    print(f"v0_mv = {figures['v0'] * 1e3:.3f}")
    print(f"gm_us = {figures['gm_loop_s'] * 1e6:.3f}")
    print(f"k7_ms_per_v = {figures['k7_s_per_v'] * 1e3:.4f}")
    print(f"c1q_pf = {figures['c1q_f'] * 1e12:.4f}")
    print(f"c2q_pf = {figures['c2q_f'] * 1e12:.4f}")
    print(f"c_vq_pf = {figures['c_vq_f'] * 1e12:.4f}")
    print(f"g_master_chord_us = {figures['g_master_chord_us'] * 1e6:.3f}")
    print(f"gd_us = {figures['gd_s'] * 1e6:.3f}")
    print(f"g_slave_small_us = {figures['g_slave_small_us'] * 1e6:.3f}")
    print(f"cm_loop_gain = {figures['cm_loop_gain']:.4f}")
    print(f"loop_f0_mhz = {loop['loop_f0_mhz']:.4f}")
    print(f"r2_drawn_kohm = {figures['r2_drawn_ohm'] / 1e3:.3f}")
    print(f"loop_q_drawn = {loop['loop_q_drawn']:.4f}")
    if math.isfinite(loop["loop_q_gd_only"]):
        print(f"loop_q_gd_only = {loop['loop_q_gd_only']:.4f}")
    print(f"gd_overdamps = {loop['gd_overdamps']}")
    print(f"r2_kohm = {loop['r2_kohm']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ command benches (run by signoff)")
    parser.add_argument("bench", choices=["trim", "drift", "curve", "loop"])
    args = parser.parse_args(argv)
    commands = {"trim": command_trim, "drift": command_drift,
                "curve": command_curve, "loop": command_loop}
    try:
        commands[args.bench](args)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kriq_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
