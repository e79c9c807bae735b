#!/usr/bin/env python3
# KRIQ model parameters from block runs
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
from kriq_trim import BenchError, fixture_text, header_at, need_env, parse_figures  # noqa: E402

CODES = range(16)
VQ_GRID = (0.30, 1.10, 0.025)
V_GRID = (0.0, 0.30, 0.01)
VIN_GRID = (0.0, 0.35, 0.01)
VQ_BIAS = 0.65
VC_SHIFT = 0.03
CM_STEP = 0.01
SMALL_V = 5e-3
LOAD_F = 0.5e-12
JOBS = 4


# Trim pins of one code, as the fixture sets them
def trim_lines(code):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return "\n".join(f"vt{bit} t{bit} 0 dc {{vdd*{bits[bit]}}}" for bit in range(4))


def bias_lines(code, loaded=()):
    """Supply, reference, bias at one code and the replica that sets VCM; the bias
    outputs not named in loaded are held at 0.6 V, the sink IQ at VQ's bias."""
    lines = ["vdd vdd 0 {vdd}", "biref 0 iref i=10u*(temper+273.15)/300.15", trim_lines(code),
             "vpd pd_n 0 dc {vdd}", "xbias iref t0 t1 t2 t3 pd_n vfreq ibc ibga ibgb iq vdd 0 kriq_bias"]
    lines += [f"v{node} {node} 0 dc 0.6" for node in ("ibc", "ibga", "ibgb") if node not in loaded]
    lines += [f"viq iq 0 dc {VQ_BIAS}", "", "* replica sets VCM",
              "xrep vcm vcm vcm vcm vfreq vqs vfreq vdd 0 kriq_ota", f"vqs vqs 0 dc {VQ_BIAS}"]
    return "\n".join(lines)


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def run_ngspice(text, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {path.name}")
    if re.search(r"^\s*Error", output, flags=re.M | re.I):
        line = re.search(r"^\s*Error.*$", output, flags=re.M | re.I).group(0)
        raise BenchError(f"ngspice on {path.name}: {line.strip()}")
    return output


def read_columns(path, rows):
    """wrdata's x y pairs; every row must be there."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] != rows or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} has {data.shape[0]} rows, {rows} expected")
    return data


# Transconductor laws of one code: output law with the master's floating
# common mode, input curve with the outputs held at VCM as the correction
# loops hold the slaves
def slave_lines(code):
    lines = []
    for index, shift in enumerate((0.0, VC_SHIFT)):
        vq0, vq1, vqs = VQ_GRID
        lines += [f"alter vdvc dc = {shift}", "alter vid dc = 0", f"alter vfs dc = {SMALL_V}",
                  f"dc vqs {vq0} {vq1} {vqs}", "let cms = (v(sp)+v(sn))/2 - v(vcm)",
                  f"wrdata slave_g_c{code}_s{index}.txt i(vfs) cms",
                  "alter vfs dc = 0", f"alter vid dc = {SMALL_V}", f"dc vqs {vq0} {vq1} {vqs}",
                  f"wrdata slave_gm_c{code}_s{index}.txt i(vfs)"]
    return "\n".join(lines)


def law_deck(header, netlist, code):
    vq0, vq1, vqs = VQ_GRID
    v0, v1, vs = V_GRID
    i0, i1, is_ = VIN_GRID
    return f"""* KRIQ transconductor laws, code {code}
{header}
.include {netlist}
{bias_lines(code)}

* output law, common mode floating as on the master
xout vcm vcm op on vfreq vqs vfreq vdd 0 kriq_ota
vfl op on dc 0

* output law with the common mode held at VCM, as the correction loops hold the slaves
vx vx 0 dc 0
efp fpf vcm vx 0 0.5
vfp fpf fp dc 0
efn fnf vcm vx 0 -0.5
vfn fnf fn dc 0
xheld vcm vcm fp fn vfreq vqs vfreq vdd 0 kriq_ota

* input curve, outputs held at VCM
einp ip vcm vid 0 0.5
einn in vcm vid 0 -0.5
vid vid 0 dc 0
eop opf 0 vcm 0 1
vop opf op2 dc 0
eon onf 0 vcm 0 1
von onf on2 dc 0
xin ip in op2 on2 vfreq vqs vfreq vdd 0 kriq_ota

* input curve with inputs and outputs {CM_STEP * 1e3:g} mV below VCM, where the
* correction loops hold S2 to S4 when the master sits at its lock point
ecmi cmif 0 vcm 0 1
vcmi cmif cmi dc {CM_STEP}
einp3 ip3 cmi vid 0 0.5
einn3 in3 cmi vid 0 -0.5
eop3 op3f 0 cmi 0 1
vop3 op3f op3 dc 0
eon3 on3f 0 cmi 0 1
von3 on3f on3 dc 0
xlow ip3 in3 op3 on3 vfreq vqs vfreq vdd 0 kriq_ota

* slave with its correction gate moved, common mode floating
ecg vcs vfreq dvc 0 1
vdvc dvc 0 dc 0
vfs sp sn dc 0
xslave ip in sp sn vfreq vqs vcs vdd 0 kriq_ota

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
op
let iq_bias = -i(viq)
echo "vfreq = $&v(vfreq)"
echo "vcm = $&v(vcm)"
echo "iq_a = $&iq_bias"
dc vfl {v0} {v1} {vs} vqs {vq0} {vq1} {vqs}
let cm = (v(op)+v(on))/2 - v(vcm)
wrdata law_out_c{code}.txt i(vfl) cm
dc vx {v0} {v1} {vs} vqs {vq0} {vq1} {vqs}
let iheld = (i(vfn) - i(vfp))/2
wrdata law_held_c{code}.txt iheld
dc vid {i0} {i1} {is_}
let id = (i(von) - i(vop))/2
let idlow = (i(von3) - i(vop3))/2
wrdata law_in_c{code}.txt id idlow

* slave conductance, transconductance and common mode against its correction gate
{slave_lines(code)}
.endc
.end
"""


def fit_input(vin, current):
    """Odd polynomial gm.v + a3.v^3 + a5.v^5 through the measured half curve."""
    basis = np.vstack([vin, vin ** 3, vin ** 5]).T
    coefficients = np.linalg.lstsq(basis, current, rcond=None)[0]
    return coefficients


def law_of_code(header, netlist, code, folder):
    output = run_ngspice(law_deck(header, netlist, code), f"law_c{code}", folder)
    figures = parse_figures(output, ["vfreq", "vcm", "iq_a"])
    vq = grid(*VQ_GRID)
    v = grid(*V_GRID)
    data = read_columns(folder / f"law_out_c{code}.txt", len(vq) * len(v))
    law = data[:, 1].reshape(len(vq), len(v))
    common = data[:, 3].reshape(len(vq), len(v))
    held = read_columns(folder / f"law_held_c{code}.txt", len(vq) * len(v))[:, 1].reshape(len(vq), len(v))
    vin = grid(*VIN_GRID)
    curves = read_columns(folder / f"law_in_c{code}.txt", len(vin))
    gm, a3, a5 = fit_input(vin, curves[:, 1])
    gm_low = fit_input(vin, curves[:, 3])[0]
    if gm <= 0 or gm_low <= 0:
        raise BenchError(f"code {code}: the input curve does not rise")

    # slaves' conductance against their common mode, through the correction gate
    slave = [read_columns(folder / f"slave_g_c{code}_s{index}.txt", len(vq)) for index in (0, 1)]
    g_slave = [-run[:, 1] / SMALL_V for run in slave]
    cm_slave = [run[:, 3] for run in slave]
    shift = cm_slave[1] - cm_slave[0]
    if np.any(np.abs(shift) < 1e-4):
        raise BenchError(f"code {code}: the correction gate does not move the common mode")
    return {"law": law, "common": common, "held": held, "g_per_cm": (g_slave[1] - g_slave[0]) / shift,
            "gm": gm, "a3": a3, "a5": a5, "gm_per_cm": (gm - gm_low) / CM_STEP / gm, **figures}


# Comparator trip point and delay, loaded by the Gm cells it enables
def cmp_deck(header, netlist):
    return f"""* KRIQ comparator offset and delay
{header}
.include {netlist}
{bias_lines(8, loaded=("ibc", "ibga", "ibgb"))}

* input around the master's common mode, 1 ns edges
einp ip vcm vid 0 0.5
einn in vcm vid 0 -0.5
vid vid 0 dc 0 pwl(0 -10m 200n -10m 201n 10m 600n 10m 601n -10m)
xcmp ip in ibc pd_n cmp cmpb vdd 0 kriq_cmp

* next stage: the two Gm cells' enables
xga ip in cmp ibga vqs vdd 0 kriq_gmq
xgb in ip cmpb ibgb vqs vdd 0 kriq_gmq

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
dc vid -3m 3m 10u
let half = @vdd[dc]/2
set halfv = $&half
meas dc trip_v when v(cmp)=$halfv cross=1
echo "cmp_offset_v = $&trip_v"
tran 0.2n 1u
meas tran t_rise when v(cmp)=$halfv rise=1 from=150n
meas tran t_fall when v(cmp)=$halfv fall=1 from=550n
let delay_rise = t_rise - 200.5n
let delay_fall = t_fall - 600.5n
echo "cmp_delay_rise_s = $&delay_rise"
echo "cmp_delay_fall_s = $&delay_fall"
.endc
.end
"""


# Gm cell's curve into VQ held at its bias, enabled and disabled
def gmq_deck(header, netlist):
    return f"""* KRIQ Q-loop transconductor curve
{header}
.include {netlist}
{bias_lines(8, loaded=("ibga",))}

* the Gm cell into a source at VQ's bias
einp ip vcm vid 0 0.5
einn in vcm vid 0 -0.5
vid vid 0 dc 0
ven en 0 dc {{vdd}}
xg ip in en ibga out vdd 0 kriq_gmq
vout out 0 dc {VQ_BIAS}

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
op
let iq_bias = -i(viq)
echo "iq_a = $&iq_bias"
dc vid -0.4 0.4 0.005
let iout = i(vout)
wrdata gmq_curve.txt iout
alter ven dc = 0
op
let leak = i(vout)
echo "gmq_leak_a = $&leak"
.endc
.end
"""


# Common-mode sense resistors of the correction loops, across N1, OUT and the master
def sense_deck(header, netlist):
    return f"""* KRIQ common-mode sense conductance
{header}
.include {netlist}
{bias_lines(8)}

* every input held {SMALL_V * 1e3:g} mV either side of VCM
ehigh high 0 vcm 0 1
vhigh high hi dc {-SMALL_V}
elow low 0 vcm 0 1
vlow low lo dc {SMALL_V}
vn1p hi n1p dc 0
vn1n lo n1n dc 0
vop hi op dc 0
von lo on dc 0
vmp hi mp dc 0
vmn lo mn dc 0
xcmfb n1p n1n op on mp mn iref pd_n pd_n vfreq vcn1 vcout vdd 0 kriq_cmfb

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
op
let g_n1 = (i(vn1p) - i(vn1n))/2/{2 * SMALL_V}
let g_out = (i(vop) - i(von))/2/{2 * SMALL_V}
let g_m = (i(vmp) - i(vmn))/2/{2 * SMALL_V}
echo "g_sense_n1_s = $&g_n1"
echo "g_sense_out_s = $&g_out"
echo "g_sense_master_s = $&g_m"
.endc
.end
"""


def fit_gmq(vin, current):
    """Slope at zero, offset current and the two saturation currents."""
    middle = int(np.argmin(np.abs(vin)))
    if abs(vin[middle]) > 1e-9:
        raise BenchError("the Gm curve has no point at zero")
    slope = (current[middle + 1] - current[middle - 1]) / (vin[middle + 1] - vin[middle - 1])
    if slope <= 0:
        raise BenchError("the Gm curve does not rise")
    return {"gmq_s": slope, "gmq_zero_a": current[middle],
            "gmq_max_a": current[-1], "gmq_min_a": current[0]}


# Node capacitances, the VQ branch, kick, short and offset DAC, with every
# node held by a floating source at v = 0 and VQ held at its bias
def node_deck(header, netlist, code):
    from kriq_trim import R2_LINES
    fixture = fixture_text(code)
    fixture, count = re.subn(r"^cload[pn] .*$", "", fixture, flags=re.M)
    if count != 2:
        raise BenchError("the fixture has no ADC load lines")
    fixture, count = re.subn(r"^rkick kick_src kick (\S+)$", r"rkick kick_src kick_ac \1\nvkick_ac kick kick_ac dc 0",
                             fixture, flags=re.M)
    if count != 1:
        raise BenchError("the fixture has no kick resistor line")
    return f"""* KRIQ node capacitances at code {code}
{header}
.include {netlist}
{fixture}
vinp sp vcm dc 0
vinn sn vcm dc 0
vn1 xdut.xfilter.n1p xdut.xfilter.n1n dc 0 ac 0
vo outp outn dc 0 ac 0
vm xdut.mp xdut.mn dc 0 ac 0

.control
set num_threads=1
* a failed operating point falls back on a transient one; 100 us lets the correction loops settle in it
optran 1 1 1 100n 100u 0
let vsupply = @vdd[dc]
set vsup = $&vsupply
alter vpd_n_ac dc = $vsup
alter rhold = 1
alter vhold dc = {VQ_BIAS}
alter rqen = 1
alter vqen dc = $vsup
op
let i_mid = i(vm)
set imid = $&i_mid
echo "vcn1 = $&v(xdut.xfilter.vcn1)"
echo "vcout = $&v(xdut.xfilter.vcout)"
echo "vfreq_node = $&v(xdut.vfreq)"

* offset DAC, codes 0 and 63, then the half step with QEN low
alter votrim5 dc = 0
alter votrim4 dc = 0
alter votrim3 dc = 0
alter votrim2 dc = 0
alter votrim1 dc = 0
alter votrim0 dc = 0
op
let i_code0 = i(vm)
set icode0 = $&i_code0
alter votrim5 dc = $vsup
alter votrim4 dc = $vsup
alter votrim3 dc = $vsup
alter votrim2 dc = $vsup
alter votrim1 dc = $vsup
alter votrim0 dc = $vsup
op
let i_code63 = i(vm)
set icode63 = $&i_code63
alter vqen dc = 0
op
let odac_unit = ($icode63 - $icode0)/126
let odac_half = i(vm) - $icode63
alter vqen dc = $vsup
echo "odac_unit_a = $&odac_unit"
echo "odac_half_a = $&odac_half"
alter votrim4 dc = 0
alter votrim3 dc = 0
alter votrim2 dc = 0
alter votrim1 dc = 0
alter votrim0 dc = 0

* kick and the offset-search short
alter vkick_ac dc = $vsup
op
let i_kick = i(vm) - $imid
echo "kick_a = $&i_kick"
alter vkick_ac dc = 0
alter vaz dc = $vsup
alter vm dc = 20m
op
let i_az = i(vm)
set iaz = $&i_az
alter vaz dc = 0
op
let r_az = 20m/(i(vm) - $iaz)
echo "az_ohm = $&r_az"
alter vm dc = 0

* differential capacitances at N1, OUT and the master
alter vn1 ac = 1
ac lin 1 10meg 10meg
let c_n1 = -imag(i(vn1))/(2*pi*10e6)
let g_n1 = -real(i(vn1))
let c_n1_out = -imag(i(vo))/(2*pi*10e6)
echo "c1_f = $&c_n1"
echo "g_n1_s = $&g_n1"
echo "c21_f = $&c_n1_out"
alter vn1 ac = 0
alter vo ac = 1
ac lin 1 10meg 10meg
let c_out = -imag(i(vo))/(2*pi*10e6)
let g_out = -real(i(vo))
let c_out_n1 = -imag(i(vn1))/(2*pi*10e6)
echo "c2_f = $&c_out"
echo "c12_f = $&c_out_n1"
echo "g_out_s = $&g_out"
alter vo ac = 0
alter vm ac = 1
ac lin 1 1meg 1meg
let c_m = -imag(i(vm))/(2*pi*1e6)
echo "c1q_f = $&c_m"
alter vm ac = 0

* VQ branch
alter vhold ac = 1
{R2_LINES.format(vqc="xdut.xqloop.vqc")}.endc
.end
"""


NODE_FIGURES = ["vcn1", "vcout", "vfreq_node", "odac_unit_a", "odac_half_a", "kick_a", "az_ohm",
                "c1_f", "g_n1_s", "c21_f", "c2_f", "g_out_s", "c12_f", "c1q_f", "c2q_f", "r2_drawn_ohm", "c_vq_f", "g_vq_s"]


def extract(header, netlist, folder, jobs=JOBS):
    """Every block run at the header's corner; returns the parameter set."""
    params = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        laws = {code: pool.submit(law_of_code, header, netlist, code, folder) for code in CODES}
        cmp_run = pool.submit(run_ngspice, cmp_deck(header, netlist), "cmp", folder)
        gmq_run = pool.submit(run_ngspice, gmq_deck(header, netlist), "gmq", folder)
        node_run = pool.submit(run_ngspice, node_deck(header, netlist, 8), "node", folder)
        sense_run = pool.submit(run_ngspice, sense_deck(header, netlist), "sense", folder)
        laws = {code: run.result() for code, run in laws.items()}
        cmp = parse_figures(cmp_run.result(), ["cmp_offset_v", "cmp_delay_rise_s", "cmp_delay_fall_s"])
        gmq = parse_figures(gmq_run.result(), ["iq_a", "gmq_leak_a"])
        node = parse_figures(node_run.result(), NODE_FIGURES)
        sense = parse_figures(sense_run.result(), ["g_sense_n1_s", "g_sense_out_s", "g_sense_master_s"])

    vin = np.arange(-0.4, 0.4 + 1e-9, 0.005)
    curve = read_columns(folder / "gmq_curve.txt", len(vin))
    params.update(fit_gmq(curve[:, 0], curve[:, 1]))
    params.update(cmp)
    params["cmp_delay_s"] = (cmp["cmp_delay_rise_s"] + cmp["cmp_delay_fall_s"]) / 2
    params.update(gmq)
    params.update({name: node[name] for name in NODE_FIGURES})
    params.update(sense)
    params["load_f"] = LOAD_F
    params["vq_bias"] = VQ_BIAS
    supply = re.search(r"^\.param vdd=(\S+)$", header, flags=re.M)
    if not supply:
        raise BenchError("the header has no vdd line")
    params["vdd"] = float(supply.group(1))
    params["vq_min"], params["vq_max"], params["vq_step"] = VQ_GRID
    params["v_step"] = V_GRID[2]
    params["v_points"] = len(grid(*V_GRID))
    params["vq_points"] = len(grid(*VQ_GRID))
    tables = {}
    for code, law in laws.items():
        for name in ("gm", "a3", "a5", "gm_per_cm", "vfreq", "vcm"):
            params[f"{name}_c{code:02d}"] = law[name]
        tables[code] = law
    return params, tables


def write_params(path, params, tables, corner):
    lines = [f"# KRIQ model parameters at {corner}, written by model/kriq_extract.py from block runs"]
    for name, value in params.items():
        lines.append(f"{name} {value:.9e}")
    for code, law in tables.items():
        for row, currents in enumerate(law["law"]):
            lines.append(f"gcm_c{code:02d}_q{row:02d} {law['g_per_cm'][row]:.9e}")
            for column, current in enumerate(currents):
                lines.append(f"law_c{code:02d}_q{row:02d}_v{column:02d} {current:.9e}")
                lines.append(f"cmm_c{code:02d}_q{row:02d}_v{column:02d} {law['common'][row][column]:.9e}")
                lines.append(f"sla_c{code:02d}_q{row:02d}_v{column:02d} {law['held'][row][column]:.9e}")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(lines)} lines)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ model parameters from block runs")
    parser.add_argument("output", help="parameter file to write")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "this corner"))
    args = parser.parse_args(argv)
    try:
        header = header_at(need_env("SIGNOFF_HEADER"))
        netlist = need_env("SIGNOFF_NETLIST")
        folder = pathlib.Path(need_env("SIGNOFF_DIR"))
        params, tables = extract(header, netlist, folder)
        write_params(pathlib.Path(args.output), params, tables, args.corner)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"kriq_extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
