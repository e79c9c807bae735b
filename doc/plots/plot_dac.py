#!/usr/bin/env python3
# KRIQ trim DAC curve
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rundata

CODES = range(16)


def main():
    parser = argparse.ArgumentParser(description="Cutoff against trim code from a dac run")
    parser.add_argument("run", help="the dac run folder of one corner")
    parser.add_argument("png")
    args = parser.parse_args()

    # read the cutoffs that the dac bench printed
    names = [f"fc_code{code}_mhz" for code in CODES]
    figures = rundata.read_figures(pathlib.Path(args.run) / "command.log",
                                   names + ["dac_step_min_pct", "dac_step_max_pct"])
    cutoffs = [figures[name] for name in names]
    print(f"cutoff {cutoffs[0]:.2f} MHz at code 0 to {cutoffs[-1]:.2f} MHz at code 15, steps "
          f"{figures['dac_step_min_pct']:.2f}% to {figures['dac_step_max_pct']:.2f}%", flush=True)

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.axhspan(9.6, 10.4, color="tab:green", alpha=0.12, label="trim row, 9.6 MHz to 10.4 MHz")
    axes.axhline(rundata.TARGET_MHZ, color="tab:green", linewidth=0.8)
    axes.plot(list(CODES), [rundata.nominal_cutoff_mhz(code) for code in CODES], color="gray",
              linestyle="--", linewidth=0.9, label="nominal, 3.3% of 10 MHz a code")
    axes.plot(list(CODES), cutoffs, "o-", color="tab:blue", markersize=4, linewidth=1.2,
              label="extracted core, tt, 27 C, 1.2 V")
    axes.set_xticks(list(CODES))
    axes.set_xlabel("TRIM[3:0]")
    axes.set_ylabel("-3 dB cutoff (MHz)")
    axes.set_title("Trim DAC: cutoff against code", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    rundata.save(figure, args.png)


if __name__ == "__main__":
    try:
        main()
    except rundata.RunError as error:
        sys.exit(f"plot_dac: {error}")
