#!/usr/bin/env python3
# KRIQ model HD3 against amplitude
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches"))
import rundata
from kriq_model import AMPLITUDES, tone_tag

CORNERS = [("tt", "tab:blue"), ("ss_cold", "tab:orange"), ("ff_hot", "tab:red")]
FREQUENCY = 1e6


def main():
    parser = argparse.ArgumentParser(description="HD3 against amplitude from the model's linearity runs")
    parser.add_argument("runs", help="build/records, with linearity_CORNER and hd3_CORNER run folders")
    parser.add_argument("png")
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.axhline(-40, color="tab:green", linewidth=0.8, label="HD3 row, -40 dBc at 100 mV")
    for corner, colour in CORNERS:
        # read the model's sweep at 1 MHz and the transistors' point
        names = [f"hd3_{tone_tag(amplitude, FREQUENCY)}_dbc" for amplitude in AMPLITUDES]
        model = rundata.read_figures(runs / f"linearity_{corner}" / "spec" / "linearity" / corner / "command.log",
                                     names)
        transistor = rundata.read_figures(runs / f"hd3_{corner}" / "spec" / "hd3" / corner / "post.log",
                                          ["hd3_dbc"])
        values = [model[name] for name in names]
        print(f"{corner}: model HD3 at 1 MHz " + ", ".join(f"{value:.1f}" for value in values)
              + f" dBc, transistors {transistor['hd3_dbc']:.1f} dBc at 100 mV", flush=True)
        axes.plot([amplitude * 1e3 for amplitude in AMPLITUDES], values, "o-", color=colour, markersize=4,
                  linewidth=1.2, label=f"model, {corner}")
        axes.plot([100], [transistor["hd3_dbc"]], "s", color=colour, markersize=6, markerfacecolor="none",
                  label=f"transistors, {corner}")
    axes.set_xscale("log")
    axes.set_xlabel("input amplitude (mV peak differential)")
    axes.set_ylabel("HD3 at 1 MHz (dBc)")
    axes.set_title("HD3 against amplitude, model and transistors", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right", fontsize=6, ncol=2)
    figure.tight_layout()
    rundata.save(figure, args.png)


if __name__ == "__main__":
    try:
        main()
    except rundata.RunError as error:
        sys.exit(f"plot_linearity: {error}")
