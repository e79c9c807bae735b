#!/usr/bin/env python3
# KRIQ start-up from EN
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1] / "benches"))
import kriq_measure
import rundata

# EN rises at 50 ns in the system bench, and the ripple window ends at 30 us
T_EN_US = 0.05
END_US = 30.0


def main():
    parser = argparse.ArgumentParser(description="VQ and the output from EN, from a system run")
    parser.add_argument("run", help="the system run folder of one corner")
    parser.add_argument("png")
    args = parser.parse_args()

    # read the waveforms and the figures of the run
    run = pathlib.Path(args.run)
    try:
        data = kriq_measure.read_wrdata(run / "system.txt")
    except kriq_measure.MeasureError as error:
        raise rundata.RunError(str(error)) from None
    figures = rundata.read_figures(run / "run.log", ["kick_at_us"])
    figures.update(rundata.read_figures(run / "post.log", ["vq_settle_us", "vq_final_v"]))
    names = [name for name in data if name != "time"]
    if len(names) < 3:
        raise rundata.RunError(f"{run / 'system.txt'}: fewer than three vectors")
    time_us = data["time"] * 1e6
    keep = time_us <= END_US
    vq, vout = data[names[0]][keep], data[names[2]][keep]
    time_us = time_us[keep]
    settled_us = T_EN_US + figures["vq_settle_us"]
    print(f"KICK at {figures['kick_at_us']:.2f} us, VQ settled {figures['vq_settle_us']:.2f} us after EN "
          f"at {figures['vq_final_v']:.4f} V", flush=True)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(time_us, vq, color="tab:blue", linewidth=1.0)
    top.axhline(figures["vq_final_v"], color="gray", linewidth=0.6, linestyle="--")
    top.set_ylabel("VQ (V)")
    top.set_title("Start-up at tt, 1.2 V, 27 C, no input signal", fontsize=9)
    bottom.plot(time_us, vout * 1e3, color="tab:red", linewidth=0.5)
    bottom.set_ylabel("OUTP - OUTN (mV)")
    bottom.set_xlabel("time (us), EN rises at 0.05 us")
    bottom.set_xlim(0, END_US)

    # mark KICK and the settling time
    for axes in (top, bottom):
        axes.axvline(figures["kick_at_us"], color="tab:orange", linewidth=0.8)
        axes.axvline(settled_us, color="tab:green", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    top.text(figures["kick_at_us"], top.get_ylim()[0], " KICK", color="tab:orange", fontsize=7, va="bottom")
    top.text(settled_us, top.get_ylim()[0], " settled", color="tab:green", fontsize=7, va="bottom")
    figure.tight_layout()
    rundata.save(figure, args.png)


if __name__ == "__main__":
    try:
        main()
    except rundata.RunError as error:
        sys.exit(f"plot_startup: {error}")
