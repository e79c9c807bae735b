#!/usr/bin/env python3
# KRIQ trim and linearity records
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/kriq.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
JOBS = 2
FLOOR_DBC = -150
SIM_LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")


class RecordError(RuntimeError):
    pass


def sim_figures(output, bench, corner):
    """The figures of one 'signoff sim' run, from its 'bench corner: a=1, b=2' line."""
    for line in output.splitlines():
        match = SIM_LINE.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = {}
            for item in match.group(3).split(", "):
                item = re.sub(r" and \d+ more$", "", item)
                name, _, value = item.partition("=")
                if re.fullmatch(r"\S+\.\.\S+", value):
                    continue
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise RecordError(f"{bench} at {corner}: unparsed figure '{item}'")
            return figures
    raise RecordError(f"{bench} at {corner}: no figures in the run's output")


FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def command_figures(out, bench):
    """Every 'name = value' line of a command bench's own log, which the run's summary line shortens."""
    figures = {}
    for log in sorted(out.glob(f"spec/{bench}/*/command.log")):
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise RecordError(f"{bench}: unparsed figure line '{line.strip()}' in {log}")
    return figures


def sim(bench, corner):
    out = ROOT / "build" / "records" / f"{bench}_{corner}"
    print(f"records: start {bench} at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=7200)
    (ROOT / "build" / "records").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "records" / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    print(f"records: done {bench} at {corner}", flush=True)
    return figures_of_run(result.stdout, out, bench, corner)


def figures_of_run(output, out, bench, corner):
    figures = sim_figures(output, bench, corner)
    figures.update(command_figures(out, bench))
    return figures


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def reuse(bench, corner):
    """The figures of the last run, from the log that sim() kept."""
    log = ROOT / "build" / "records" / f"{bench}_{corner}.log"
    if not log.exists():
        raise RecordError(f"{bench} at {corner}: no log of a last run")
    return figures_of_run(log.read_text(), ROOT / "build" / "records" / f"{bench}_{corner}", bench, corner)


def run_all(benches, again=False):
    """Every bench at every corner, a few at a time; a failed run is kept as such."""
    results = {}
    if again:
        for bench in benches:
            for corner in CORNERS:
                try:
                    results[(bench, corner)] = reuse(bench, corner)
                except RecordError as error:
                    print(f"records: {bench} at {corner} FAILED: {error}", flush=True)
                    results[(bench, corner)] = None
        return results
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {(bench, corner): pool.submit(sim, bench, corner) for bench in benches for corner in CORNERS}
        for key, run in runs.items():
            try:
                results[key] = run.result()
            except (RecordError, subprocess.TimeoutExpired) as error:
                print(f"records: {key[0]} at {key[1]} FAILED: {error}", flush=True)
                results[key] = None
    return results


def cell(figures, name, form="{:.3f}"):
    if figures is None:
        return "run failed"
    if name not in figures:
        return "not printed"
    return form.format(figures[name])


def distortion_cell(figures, name):
    """A harmonic below the model's numerical floor is shown as such."""
    text = cell(figures, name, "{:.1f}")
    if figures and name in figures and figures[name] < FLOOR_DBC:
        return f"< {FLOOR_DBC:g}"
    return text


MODEL_GAIN = re.compile(r"^model code (\d+): gain at 10 MHz (\S+) dB")
EXTRACTED_GAIN = re.compile(r"^trim code (\d+): gain at 10 MHz (\S+) dB")


def tried_gains(paths, pattern):
    """Gain at 10 MHz of each code a search tried, from its log."""
    gains = {}
    for path in paths:
        for line in path.read_text().splitlines():
            match = pattern.match(line.strip())
            if match:
                gains[int(match.group(1))] = float(match.group(2))
    return gains


def search_gains(corner):
    runs = ROOT / "build" / "records"
    model = tried_gains(sorted(runs.glob(f"model_trim_{corner}/spec/model_trim/*/model_trim_27c_1v2.log")),
                        MODEL_GAIN)
    extracted = tried_gains(sorted(runs.glob(f"trim_{corner}/spec/trim/*/command.log")), EXTRACTED_GAIN)
    return model, extracted


def gains_text(gains):
    if not gains:
        return "not found"
    return ", ".join(f"{code}: {gain:.3f}" for code, gain in sorted(gains.items()))


def trim_record(results, stamp, gains=None):
    lines = [
        "<!-- Generated by benches/records/model_records.py trim (make trim); do not edit. -->",
        "# Trim record",
        "",
        "The trim procedure applies a 10 MHz tone and binary-searches the 4-bit code whose gain is nearest "
        "-3 dB. It runs on the model at every corner, as the corner is and at 27 C and 1.2 V, and on the "
        "whole macro with the core extracted (the trim bench) at each process corner at 27 C and 1.2 V, "
        "where the specification's trim row holds.",
        "",
        f"Run: `make trim` on revision {stamp}.",
        "",
        "| Corner | Model code at the corner | Model cutoff (MHz) | Model code at 27 C, 1.2 V | "
        "Model cutoff (MHz) | Extracted code at 27 C, 1.2 V | Extracted cutoff (MHz) | Codes agree |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        model = results[("model_trim", corner)]
        extracted = results[("trim", corner)]
        agree = "run failed"
        if model and extracted and "code_27c_1v2" in model and "code_trimmed" in extracted:
            agree = "yes" if int(model["code_27c_1v2"]) == int(extracted["code_trimmed"]) else "no"
        lines.append(f"| {corner} | {cell(model, 'code', '{:.0f}')} | {cell(model, 'fc_mhz')} | "
                     f"{cell(model, 'code_27c_1v2', '{:.0f}')} | {cell(model, 'fc_27c_1v2_mhz')} | "
                     f"{cell(extracted, 'code_trimmed', '{:.0f}')} | {cell(extracted, 'fc_mhz')} | {agree} |")
    if gains is not None:
        lines += ["", "The gain at 10 MHz of every code that each search tried at 27 C and 1.2 V, in dB. Where "
                  "the codes differ, compare the two codes' distances from -3 dB: the search picks the nearer, "
                  "so two codes almost equally far from it swap for a small error of the model's cutoff.", "",
                  "| Corner | Model | Extracted |", "|---|---|---|"]
        for corner in CORNERS:
            model_gains, extracted_gains = gains.get(corner, ({}, {}))
            lines.append(f"| {corner} | {gains_text(model_gains)} | {gains_text(extracted_gains)} |")
        for corner in CORNERS:
            note = difference_note(corner, results, *gains.get(corner, ({}, {})))
            if note:
                lines += ["", note]
    return "\n".join(lines) + "\n"


def difference_note(corner, results, model_gains, extracted_gains):
    """Why the model and the extracted netlist picked different codes, from their gains."""
    model = results.get(("model_trim", corner))
    extracted = results.get(("trim", corner))
    if not model or not extracted or "code_27c_1v2" not in model or "code_trimmed" not in extracted:
        return ""
    picked = int(model["code_27c_1v2"]), int(extracted["code_trimmed"])
    if picked[0] == picked[1]:
        return ""
    codes = sorted(picked)
    if any(code not in model_gains or code not in extracted_gains for code in codes):
        return f"At {corner} the codes differ ({picked[0]} on the model, {picked[1]} extracted), and the logs do not hold both codes' gains."
    offsets = [model_gains[code] - extracted_gains[code] for code in codes]
    return (f"At {corner} the model picks code {picked[0]} and the extracted netlist code {picked[1]}. On the "
            f"extracted netlist codes {codes[0]} and {codes[1]} lie {abs(extracted_gains[codes[0]] + 3):.3f} dB and "
            f"{abs(extracted_gains[codes[1]] + 3):.3f} dB from -3 dB, on the model "
            f"{abs(model_gains[codes[0]] + 3):.3f} dB and {abs(model_gains[codes[1]] + 3):.3f} dB. The model's gain "
            f"at 10 MHz is {offsets[0]:+.3f} dB and {offsets[1]:+.3f} dB off the extracted netlist's at these codes, "
            f"which is its cutoff error (the model bench's model_fc row), and that is enough to swap the nearer "
            f"code.")


def linearity_record(results, stamp):
    lines = [
        "<!-- Generated by benches/records/model_records.py linearity (make linearity); do not edit. -->",
        "# Linearity record",
        "",
        "HD2 and HD3 of the model at the untrimmed code over input amplitude (peak differential) and "
        "frequency, at every corner, with the Q loop settled. The model carries the transconductors' "
        "large-signal curves as fitted at the same corner. It has no mismatch, so its HD2 sits at the "
        "numerical floor, shown as below -150 dBc. The output law is interpolated between points 10 mV "
        "apart, so at 10 mV, where the nodes swing inside the first step, HD3 is a floor rather than "
        "a figure. The model holds the common modes and VQ static, so it leaves out the 2 MHz "
        "common-mode ripple of N1 that modulates the slaves' M7 and that VQ follows through R2 and the "
        "M7 gates, which cancels most of the third order on the transistors. With VQ held during the "
        "tone, a copy of the hd3 deck at ss_cold gave -36.3 dBc (design notes, HD3 fell with the "
        "correction loops), close to the model's figure there, so the model's HD3 is that of a filter "
        "whose VQ cannot follow the signal, and lies above the transistors' by the comparison below.",
        "",
        f"Run: `make linearity` on revision {stamp}.",
    ]
    from kriq_model import AMPLITUDES, FREQUENCIES, tone_tag
    for corner in CORNERS:
        figures = results[("linearity", corner)]
        lines += ["", f"## {corner}", "", "| Amplitude | " + " | ".join(
            f"{frequency / 1e6:g} MHz HD2 / HD3 (dBc)" for frequency in FREQUENCIES) + " |",
            "|---|" + "---|" * len(FREQUENCIES)]
        for amplitude in AMPLITUDES:
            row = [f"{amplitude * 1e3:g} mV"]
            for frequency in FREQUENCIES:
                tag = tone_tag(amplitude, frequency)
                row.append(f"{distortion_cell(figures, f'hd2_{tag}_dbc')} / "
                           f"{distortion_cell(figures, f'hd3_{tag}_dbc')}")
            lines.append("| " + " | ".join(row) + " |")
    lines += ["", "## Model against the transistors", "",
              "HD3 at 100 mV and 1 MHz, the model against the hd3 bench (whole macro, core extracted) at "
              "the same corner.", "",
              "| Corner | Model (dBc) | Transistors (dBc) | Difference (dB) |", "|---|---|---|---|"]
    for corner in CORNERS:
        model = results[("linearity", corner)]
        transistor = results[("hd3", corner)]
        name = "hd3_100mv_1mhz_dbc"
        difference = "run failed"
        if model and transistor and name in model and "hd3_dbc" in transistor:
            difference = f"{model[name] - transistor['hd3_dbc']:.1f}"
        lines.append(f"| {corner} | {cell(model, name, '{:.1f}')} | {cell(transistor, 'hd3_dbc', '{:.1f}')} | "
                     f"{difference} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="KRIQ trim and linearity records (make trim, make linearity)")
    parser.add_argument("record", choices=["trim", "linearity"])
    parser.add_argument("--again", action="store_true",
                        help="write the record from the last runs' logs in build/records, running nothing")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT / "benches"))
    stamp_file = ROOT / "build" / "records" / f"{args.record}_revision.txt"
    if args.again:
        if not stamp_file.exists():
            raise SystemExit(f"records: no {stamp_file.name}; run without --again first")
        stamp = stamp_file.read_text().strip()
    else:
        stamp = revision()
        stamp_file.parent.mkdir(parents=True, exist_ok=True)
        stamp_file.write_text(stamp + "\n")
    if args.record == "trim":
        results = run_all(["model_trim", "trim"], args.again)
        text = trim_record(results, stamp, {corner: search_gains(corner) for corner in CORNERS})
        path = ROOT / "doc" / "trim.md"
    else:
        results = run_all(["linearity", "hd3"], args.again)
        text = linearity_record(results, stamp)
        path = ROOT / "doc" / "linearity.md"
    path.write_text(text)
    print(f"records: wrote {path.relative_to(ROOT)}", flush=True)
    failed = [key for key, value in results.items() if value is None]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
