#!/usr/bin/env python3
# KRIQ output noise spectrum
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rundata

BAND_HZ = (1e3, 20e6)

# The bench's own figure comes from ngspice's integration, and the trapezoids on the
# written points must agree with it to this fraction, or the plot is of another run.
AGREEMENT = 0.02


def main():
    parser = argparse.ArgumentParser(description="Output noise density from a noise run")
    parser.add_argument("run", help="the noise run folder of one corner")
    parser.add_argument("png")
    args = parser.parse_args()

    # read the spectrum and the bench's integrated figure
    run = pathlib.Path(args.run)
    spectrum = rundata.read_columns(run / "noise_spectrum.txt")
    frequency, density = spectrum["column0"], spectrum["column1"]
    bench_uv = rundata.read_figures(run / "run.log", ["vn_uvrms"])["vn_uvrms"]
    total_uv = rundata.integrated_rms(frequency, density, *BAND_HZ) * 1e6
    print(f"integrated {total_uv:.1f} uV rms from the spectrum, {bench_uv:.1f} uV rms from the bench", flush=True)
    if abs(total_uv - bench_uv) > AGREEMENT * bench_uv:
        raise rundata.RunError(f"spectrum gives {total_uv:.1f} uV against the bench's {bench_uv:.1f} uV")

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.loglog(frequency / 1e6, density * 1e9, color="tab:blue", linewidth=1.2)
    axes.set_xlim(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise, differential (nV/rtHz)")
    axes.set_title(f"Output noise at tt, VQ held: {bench_uv:.0f} uV rms from 1 kHz to 20 MHz (.noise estimate)",
                   fontsize=9)
    axes.set_ylim(10, 1000)
    axes.yaxis.set_major_locator(FixedLocator([10, 20, 50, 100, 200, 500, 1000]))
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    rundata.save(figure, args.png)


if __name__ == "__main__":
    try:
        main()
    except rundata.RunError as error:
        sys.exit(f"plot_noise: {error}")
