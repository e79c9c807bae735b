#!/usr/bin/env python3
# KRIQ offset trim records
import argparse
import concurrent.futures
import importlib.util
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
OUT = ROOT / "build" / "records"
PATCH = ROOT / "tests" / "records" / "kick_on_mp.patch"
CONFIG = "signoff/kriq.toml"

_spec = importlib.util.spec_from_file_location("kriq_qmis", ROOT / "benches" / "kriq_qmis.py")
qmis = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(qmis)
BenchError = qmis.BenchError

TRIM_CODES = 64
DAC_ZERO_CODE = 31.5
Q_WINDOW_DB = (-4.5, -1.5)
CLOCK_LINE = "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)"
FAST_CLOCK_LINE = "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 9n 20n)"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DECK_LOCK = threading.Lock()


# Figures

def mean_sigma(values):
    """Mean and sample standard deviation (n - 1)."""
    values = list(values)
    if len(values) < 2:
        raise BenchError(f"{len(values)} values are too few for a sigma")
    for value in values:
        if not math.isfinite(value):
            raise BenchError("a value is not finite")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def worst_in_window(values, window=Q_WINDOW_DB):
    """The value with the least margin to either edge of the window, and that margin."""
    low, high = window
    if not values:
        raise BenchError("no values")
    worst = min(values, key=lambda value: min(value - low, high - value))
    return worst, min(worst - low, high - worst)


def per_sample_differences(first, second):
    """second minus first for each sample; both must hold the same samples."""
    if set(first) != set(second):
        raise BenchError("the two runs hold different samples: "
                         f"{sorted(set(first) ^ set(second))}")
    return {sample: second[sample] - first[sample] for sample in sorted(first)}


def largest_magnitude(differences):
    """The difference of largest magnitude, with its sign, and its sample."""
    if not differences:
        raise BenchError("no differences")
    sample = max(differences, key=lambda key: abs(differences[key]))
    return sample, differences[sample]


def dac_step(current_code0, current_code63):
    """Mean step of the master's net output current per code, from the two end codes."""
    step = (current_code63 - current_code0) / (TRIM_CODES - 1)
    if not step > 0:
        raise BenchError(f"the DAC step is {step:.3e} A, not positive")
    return step


def implied_code(offset_into_mp, step):
    """Code that cancels a current injected into MP with an ideal DAC of this step."""
    if not step > 0:
        raise BenchError("the DAC step must be positive")
    return DAC_ZERO_CODE - offset_into_mp / step


# Run folders and decks

def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure line: {line.strip()}")
            if not math.isfinite(found[match.group(1)]):
                raise BenchError(f"{match.group(1)} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no value for " + ", ".join(missing))
    return found


def sample_figures(run_folder, name="q_gain_db"):
    """One figure of every sample that a signoff sim of qmis left, by sample number."""
    folders = [folder for folder in (run_folder / "spec" / "qmis").glob("tt_sample_*")
               if any((folder / name).is_file() for name in ["command.log", "command.log.cmd", "command.failed"])]
    if not folders:
        raise BenchError(f"no samples under {run_folder}")
    figures = {}
    for folder in folders:
        sample = int(folder.name.rsplit("_", 1)[1])
        log = folder / "command.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        figures[sample] = read_figures(log.read_text(), [name, "otrim_code", "residue_na"])
    return figures


def header_text(seed, temperature, mismatch=True, vdd=1.2):
    corner = "_mismatch" if mismatch else ""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not models.is_dir():
        raise BenchError(f"{models} is missing")
    lines = [f"* tt seed {seed} at {temperature} C",
             f".lib {models}/cornerMOSlv.lib mos_tt{corner}",
             f".lib {models}/cornerMOShv.lib mos_tt{corner}",
             f".lib {models}/cornerRES.lib res_typ{corner}",
             f".lib {models}/cornerCAP.lib cap_typ{corner}",
             f".lib {models}/cornerHBT.lib hbt_typ{corner}",
             f".lib {models}/cornerDIO.lib dio_tt",
             f".include {models}/sg13g2_bondpad.lib",
             f".option seed={seed} reltol=1e-4 method=gear",
             f".temp {temperature}",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def circuit_text(fast_clock=False, offset_into_mp=None):
    text = (ROOT / "benches" / "qmis_circuit.spice").read_text()
    if fast_clock:
        if CLOCK_LINE not in text:
            raise BenchError("the qmis circuit's clock line has changed")
        text = text.replace(CLOCK_LINE, FAST_CLOCK_LINE)
    if offset_into_mp is not None:
        text += f"\n* known offset current into MP, returned from MN\n" \
                f"ioffset xdut.xanalog.mn xdut.xanalog.mp dc {offset_into_mp:.6e}\n"
    return text


def forced_code(code, vdd):
    """Control lines that hold the DAC's code through the transient, while the logic still runs."""
    lines = []
    for bit in range(qmis.TRIM_BITS):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"alter vhold{bit} dc = {level:g}")
        lines.append(f"alter rhold{bit} = 1")
    return "\n".join(lines) + "\n"


class Point:
    """One operating point of the macro: a header, a circuit and a run folder."""

    def __init__(self, folder, header, netlist, circuit, vdd=1.2):
        self.folder = folder
        self.vdd = vdd
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        (folder / "circuit.spice").write_text(circuit)
        self.header = folder / "header.spice"
        self.netlist = netlist

    def deck(self, control):
        # qmis.deck reads the circuit's path from a module global shared by the threads
        with DECK_LOCK:
            qmis.CIRCUIT = str(self.folder / "circuit.spice")
            return qmis.deck(self.header, self.netlist, control)

    def settle(self, code=None, window=qmis.SETTLE):
        control = (forced_code(code, self.vdd) if code is not None else "") + window
        output = qmis.run(self.folder, "settle", self.deck(control))
        settled = qmis.parse_figures(output, qmis.SETTLE_NAMES)
        found = qmis.code_of([settled[f"otrim{bit}"] for bit in range(qmis.TRIM_BITS - 1, -1, -1)],
                             self.vdd)
        if code is not None and found != code:
            raise BenchError(f"code {code} was forced but {found} was read")
        settled["code"] = found
        return settled

    def held_control(self, settled, code):
        return f"""{qmis.hold(code, settled['vq_lock'], self.vdd)}
alter rforce = 1
alter vforce dc = {settled['v0']:.6f}
"""

    def gain(self, settled, code):
        control = self.held_control(settled, code) + """save all
ac dec 100 10k 100meg
let h = v(outp)-v(outn)
let h_re = real(h)
let h_im = imag(h)
set wr_singlescale
wrdata qmis_ac.txt h_re h_im
"""
        qmis.run(self.folder, "ac", self.deck(control))
        return qmis.gain_at_f0_db(qmis.read_response(self.folder / "qmis_ac.txt"))

    def residue(self, settled, code, name="residue"):
        control = f"""{qmis.hold(code, settled['vq_lock'], self.vdd)}
alter rforce = 1
op
let residue = i(vforce)
echo "residue_a = $&residue"
"""
        output = qmis.run(self.folder, name, self.deck(control))
        return qmis.parse_figures(output, ["residue_a"])["residue_a"]


def spice_init():
    """ngspice start-up file with the kit's models, one thread a run."""
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    folder = OUT / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]:
        if not (osdi / f"{model}.osdi").is_file():
            raise BenchError(f"{osdi / model}.osdi is missing")
        lines.append(f"osdi {osdi / model}.osdi")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def need_netlist():
    netlist = OUT / "qmis_mn" / "spec" / "qmis" / "tt_sample_1" / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing, run the polarity record first")
    return netlist


# Record 1: both lock polarities

def polarity_runs(samples, jobs):
    copy = OUT / "kick_mp"
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    subprocess.run(["rsync", "-a", "--exclude", ".git", "--exclude", "build", f"{ROOT}/", f"{copy}/"],
                   check=True)
    (copy / "build").mkdir()
    for folder in ["logic", "gds"]:
        shutil.copytree(ROOT / "build" / folder, copy / "build" / folder)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True)

    commands = [(ROOT, OUT / "qmis_mn"), (copy, copy / "build" / "records" / "qmis_mp")]
    processes = []
    for root, out in commands:
        print(f"starting qmis in {root.name}, {samples} samples", flush=True)
        out.parent.mkdir(parents=True, exist_ok=True)
        log = open(out.parent / f"{out.name}.log", "w")
        processes.append(subprocess.Popen(
            ["signoff", "sim", CONFIG, "qmis", "--corner", "tt", "--samples", str(samples),
             "-j", str(jobs), "--out", str(out)], cwd=root, stdout=log, stderr=subprocess.STDOUT))
    for process in processes:
        process.wait()
    return [out for _, out in commands]


def own_sample(root, netlist, folder, sample):
    """One qmis sample run by the bench's own script with signoff's header for that seed."""
    if (folder / "command.log").is_file():
        return
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(sample, 27).replace(
        f"* tt seed {sample} at 27 C", f"* tt sample {sample}"))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt",
                       SIGNOFF_SEED=str(sample))
    print(f"sample {sample} in {root.name}", flush=True)
    result = subprocess.run([sys.executable, "benches/kriq_qmis.py"], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=3000)
    if result.returncode != 0:
        (folder / "command.failed").write_text(result.stdout + result.stderr)
        raise BenchError(f"sample {sample} in {root.name} failed")
    # the log appears only once the sample is whole, so a stopped run leaves no figures
    (folder / "command.log").write_text(result.stdout + result.stderr)


def more_samples(first, last, jobs):
    """Samples beyond those of the signoff runs, the two polarities interleaved."""
    copy = OUT / "kick_mp"
    runs = [(ROOT, OUT / "qmis_mn"), (copy, copy / "build" / "records" / "qmis_mp")]
    tasks = []
    for sample in range(first, last + 1):
        for root, run in runs:
            netlist = run / "spec" / "qmis" / "tt_sample_1" / "cells.spice"
            if not netlist.is_file():
                raise BenchError(f"{netlist} is missing, run the polarity record first")
            tasks.append((root, netlist, run.parent / f"{run.name}_more" / "spec" / "qmis" / f"tt_sample_{sample}",
                          sample))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for future in [pool.submit(own_sample, *task) for task in tasks]:
            future.result()


def both_runs(run):
    """Figures of the signoff run and of the samples added to it."""
    figures = sample_figures(run)
    more = run.parent / f"{run.name}_more"
    if more.is_dir():
        added = sample_figures(more)
        overlap = set(figures) & set(added)
        if overlap:
            raise BenchError(f"samples {sorted(overlap)} are in both runs")
        figures.update(added)
    return figures


def polarity_table(kick_mn, kick_mp):
    mn = both_runs(kick_mn)
    mp = both_runs(kick_mp)
    # a sample stopped in one polarity only is left out of both, and named
    unpaired = sorted(set(mn) ^ set(mp))
    if unpaired:
        print(f"samples {unpaired} ran in one polarity only and are left out", flush=True)
    mn = {sample: mn[sample] for sample in mn if sample in mp}
    mp = {sample: mp[sample] for sample in mp if sample in mn}
    q_mn = {sample: figures["q_gain_db"] for sample, figures in mn.items()}
    q_mp = {sample: figures["q_gain_db"] for sample, figures in mp.items()}
    differences = per_sample_differences(q_mn, q_mp)
    lines = ["| Sample | Code, kick on MN | Code, kick on MP | Q on MN (dB) | Q on MP (dB) | MP minus MN (dB) |",
             "|---|---|---|---|---|---|"]
    for sample in differences:
        lines.append(f"| {sample} | {mn[sample]['otrim_code']:.0f} | {mp[sample]['otrim_code']:.0f} "
                     f"| {q_mn[sample]:.3f} | {q_mp[sample]:.3f} | {differences[sample]:+.3f} |")
    lines.append("")
    lines.append("| Polarity | Mean (dB) | Sigma (dB) | Worst (dB) | Margin to -4.5 dB to -1.5 dB |")
    lines.append("|---|---|---|---|---|")
    for name, values in [("kick on MN (product)", q_mn), ("kick on MP", q_mp)]:
        mean, sigma = mean_sigma(values.values())
        worst, margin = worst_in_window(list(values.values()))
        lines.append(f"| {name} | {mean:.3f} | {sigma:.3f} | {worst:.3f} | {margin:.3f} dB |")
    mean, sigma = mean_sigma(differences.values())
    sample, largest = largest_magnitude(differences)
    lines.append("")
    lines.append(f"{len(differences)} samples (seeds {min(differences)} to {max(differences)}). "
                 f"MP minus MN: mean {mean:+.3f} dB, sigma {sigma:.3f} dB, "
                 f"largest {largest:+.3f} dB (sample {sample}).")
    return "\n".join(lines)


# Record 2: whole-macro search at 50 MHz with a known offset

def clock_point(offset, fast=True):
    netlist = need_netlist()
    megahertz = 50 if fast else 20
    folder = OUT / f"clock{megahertz}" / f"offset_{offset * 1e9:+.0f}nA"
    point = Point(folder, header_text(1, 27, mismatch=False), netlist,
                  circuit_text(fast_clock=fast, offset_into_mp=offset))
    print(f"{megahertz} MHz search with {offset * 1e9:+.0f} nA into MP", flush=True)
    settled = point.settle()
    code = settled["code"]
    residue = point.residue(settled, code)
    current0 = point.residue(settled, 0, "code0")
    current63 = point.residue(settled, TRIM_CODES - 1, "code63")
    step = dac_step(current0, current63)
    return {"clock": megahertz, "offset": offset, "code": code, "residue": residue, "step": step,
            "implied": implied_code(offset, step), "kick_us": settled["kick_s"] * 1e6}


def clock_table(results):
    lines = ["| Clock (MHz) | Offset into MP (nA) | KICK (us) | DAC step (nA) | Implied code | Code found | Found minus implied | Residue (nA) | Residue (steps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['clock']} | {result['offset'] * 1e9:+.0f} | {result['kick_us']:.3f} | {result['step'] * 1e9:.2f} "
                     f"| {result['implied']:.2f} | {result['code']} "
                     f"| {result['code'] - result['implied']:+.2f} | {result['residue'] * 1e9:+.2f} "
                     f"| {result['residue'] / result['step']:+.2f} |")
    return "\n".join(lines)


# Record 3: code from one temperature held at the other

def long_settle():
    """The qmis bench's transient run to 30 us, with VQ read from 28 us to 30 us and 26 us to 27 us."""
    text = qmis.SETTLE
    for old, new in [("tran 2n 17u", "tran 2n 30u"), ("from=16u to=17u", "from=28u to=30u"),
                     ("from=15u to=15.5u", "from=26u to=27u")]:
        if text.count(old) < 1:
            raise BenchError(f"the qmis bench's transient has no '{old}'")
        text = text.replace(old, new)
    return text


def window_for(temperature):
    # the Q loop is still locking at 17 us at -40 C, so the cold end runs to 30 us
    return long_settle() if temperature < 0 else qmis.SETTLE


def point_from_logs(folder, window, code=None):
    """A point that an earlier call ran whole, read back from its logs if its transient matches."""
    names = ["settle.sp", "settle.log", "qmis_ac.txt", "residue.log"]
    if not all((folder / name).is_file() for name in names):
        return None
    stop = re.search(r"^tran .*$", window, flags=re.M).group(0)
    if stop not in (folder / "settle.sp").read_text().splitlines():
        return None
    settled = qmis.parse_figures((folder / "settle.log").read_text(), qmis.SETTLE_NAMES)
    found = qmis.code_of([settled[f"otrim{bit}"] for bit in range(qmis.TRIM_BITS - 1, -1, -1)], 1.2)
    if code is not None and found != code:
        raise BenchError(f"{folder} holds code {found}, not {code}")
    residue = qmis.parse_figures((folder / "residue.log").read_text(), ["residue_a"])["residue_a"]
    return {"code": found, "q": qmis.gain_at_f0_db(qmis.read_response(folder / "qmis_ac.txt")),
            "residue": residue, "vq_drift_mv": (settled["vq_lock"] - settled["vq_early"]) * 1e3,
            "v0_mv": settled["v0"] * 1e3}


def measure_point(folder, seed, temperature, netlist, code=None):
    """Search (or the code forced) from EN, then Q and the residue with VQ held; kept in point.json."""
    record = folder / "point.json"
    if record.is_file():
        return json.loads(record.read_text())
    window = window_for(temperature)
    saved = point_from_logs(folder, window, code)
    if saved:
        record.write_text(json.dumps(saved))
        return saved
    point = Point(folder, header_text(seed, temperature), netlist, circuit_text())
    settled = point.settle(code, window)
    found = settled["code"]
    result = {"code": found, "q": point.gain(settled, found), "residue": point.residue(settled, found),
              "vq_drift_mv": (settled["vq_lock"] - settled["vq_early"]) * 1e3, "v0_mv": settled["v0"] * 1e3}
    record.write_text(json.dumps(result))
    return result


def temperature_seed(seed, temperatures):
    netlist = need_netlist()
    own = {}
    for temperature in temperatures:
        print(f"seed {seed}: search at {temperature} C", flush=True)
        own[temperature] = measure_point(OUT / "temperature" / f"seed{seed}" / f"own_{temperature}",
                                         seed, temperature, netlist)
    held = {}
    for search, measure in [temperatures, temperatures[::-1]]:
        code = own[search]["code"]
        if code == own[measure]["code"]:
            held[(search, measure)] = own[measure]["q"]
            continue
        print(f"seed {seed}: code {code} from {search} C held at {measure} C", flush=True)
        result = measure_point(OUT / "temperature" / f"seed{seed}" / f"code_{search}_at_{measure}",
                               seed, measure, netlist, code)
        held[(search, measure)] = result["q"]
        own[(search, measure)] = result
    return seed, own, held


def temperature_shifts(own, held, temperatures):
    """Q with the other temperature's code less Q with the own code, at each temperature."""
    cold, hot = temperatures
    return {hot: held[(cold, hot)] - own[hot]["q"], cold: held[(hot, cold)] - own[cold]["q"]}


def settling(points):
    """Largest VQ drift between the two lock windows, by magnitude, and the smallest v0 of a seed's runs."""
    drifts = [point["vq_drift_mv"] for point in points.values()]
    if not drifts:
        raise BenchError("no runs")
    return max(drifts, key=abs), min(point["v0_mv"] for point in points.values())


def temperature_table(results, temperatures):
    cold, hot = temperatures
    lines = [f"| Seed | Code at {cold} C | Code at {hot} C | Residue at {cold} C (nA) | Residue at {hot} C (nA) "
             f"| Q at {hot} C, own code (dB) | Q at {hot} C, {cold} C code (dB) | Shift (dB) "
             f"| Q at {cold} C, own code (dB) | Q at {cold} C, {hot} C code (dB) | Shift (dB) "
             f"| Largest VQ drift (mV) | Smallest v0 (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    shifts = []
    for seed, own, held in sorted(results, key=lambda result: result[0]):
        shift = temperature_shifts(own, held, temperatures)
        shifts += [shift[hot], shift[cold]]
        lines.append(f"| {seed} | {own[cold]['code']} | {own[hot]['code']} "
                     f"| {own[cold]['residue'] * 1e9:+.1f} | {own[hot]['residue'] * 1e9:+.1f} "
                     f"| {own[hot]['q']:.3f} | {held[(cold, hot)]:.3f} | {shift[hot]:+.3f} "
                     f"| {own[cold]['q']:.3f} | {held[(hot, cold)]:.3f} | {shift[cold]:+.3f} "
                     f"| {settling(own)[0]:.2f} | {settling(own)[1]:.1f} |")
    sample = max(range(len(shifts)), key=lambda index: abs(shifts[index]))
    lines.append("")
    lines.append(f"Largest shift {shifts[sample]:+.3f} dB against the 0.3 dB aim.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ offset trim records, outside CI")
    parser.add_argument("record", choices=["polarity", "polarity-more", "polarity-table", "clock", "clock-20",
                                           "temperature", "all"])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seeds", default="1,2,3,4,5")
    parser.add_argument("--more", default="", help="further samples FIRST-LAST for the polarity record")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        spice_init()
        if args.record in ("polarity", "all"):
            polarity_runs(args.samples, max(1, args.jobs // 2))
        if args.more and args.record in ("polarity", "polarity-more", "all"):
            first, last = (int(part) for part in args.more.split("-"))
            more_samples(first, last, args.jobs)
        if args.record in ("polarity", "polarity-more", "polarity-table", "all"):
            table = polarity_table(OUT / "qmis_mn", OUT / "kick_mp" / "build" / "records" / "qmis_mp")
            (OUT / "polarity.md").write_text(table + "\n")
            print(table, flush=True)
        for record, fast in [("clock", True), ("clock-20", False)]:
            if args.record not in (record, "all"):
                continue
            with concurrent.futures.ThreadPoolExecutor(min(2, args.jobs)) as pool:
                results = list(pool.map(lambda offset: clock_point(offset, fast), [137e-9, -411e-9]))
            table = clock_table(results)
            (OUT / f"{record}.md").write_text(table + "\n")
            print(table, flush=True)
        if args.record in ("temperature", "all"):
            temperatures = (-40, 85)
            with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
                results = list(pool.map(lambda seed: temperature_seed(seed, temperatures),
                                        [int(seed) for seed in args.seeds.split(",")]))
            table = temperature_table(results, temperatures)
            (OUT / "temperature.md").write_text(table + "\n")
            print(table, flush=True)
    except (BenchError, OSError, ValueError, subprocess.CalledProcessError,
            subprocess.TimeoutExpired) as error:
        print(f"offset_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
