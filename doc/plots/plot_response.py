#!/usr/bin/env python3
# KRIQ AC response at three corners
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rundata

# The corners' temperature and supply are replaced by 27 C and 1.2 V, so only the process names them
CORNERS = (("tt", "tt", "tab:blue"), ("ss_cold", "ss", "tab:green"), ("ff_hot", "ff", "tab:red"))


def load(folder):
    """Curves and printed figures of one corner's response run."""
    folder = pathlib.Path(folder)
    names = rundata.header_names(folder / "response.txt")
    untrimmed_code, trimmed_code = rundata.response_codes(names)
    curves = rundata.read_columns(folder / "response.txt", names)
    figures = rundata.read_figures(folder / "command.log", ["code_trimmed", "fc_untrimmed_mhz", "fc_mhz"])
    if figures["code_trimmed"] != trimmed_code or untrimmed_code != 8:
        raise rundata.RunError(f"{folder}: codes in response.txt disagree with the log")
    return curves, names, figures


def main():
    parser = argparse.ArgumentParser(description="AC response plot from the response runs")
    parser.add_argument("runs", help="folder holding one run folder a corner (tt, ss_cold, ff_hot)")
    parser.add_argument("png")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, process, colour in CORNERS:
        print(f"reading {corner}", flush=True)
        curves, names, figures = load(pathlib.Path(args.runs) / corner)
        frequency_mhz = curves[names[0]] / 1e6
        code = int(figures["code_trimmed"])
        axes.semilogx(frequency_mhz, curves[names[1]], color=colour, linestyle="--", linewidth=0.9,
                      label=f"{process}, code 8, {figures['fc_untrimmed_mhz']:.2f} MHz")
        axes.semilogx(frequency_mhz, curves[names[2]], color=colour, linewidth=1.2,
                      label=f"{process}, code {code}, {figures['fc_mhz']:.2f} MHz")
        print(f"{corner}: code 8 fc {figures['fc_untrimmed_mhz']:.3f} MHz, "
              f"code {code} fc {figures['fc_mhz']:.3f} MHz", flush=True)

    # mark the target
    axes.axvline(10, color="gray", linewidth=0.6)
    axes.set_xlim(0.1, 100)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain OUT/IN, differential (dB)")
    axes.set_title("Response at 27 C and 1.2 V, code 8 (dashed) and trimmed (solid)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    rundata.save(figure, args.png)


if __name__ == "__main__":
    try:
        main()
    except rundata.RunError as error:
        sys.exit(f"plot_response: {error}")
