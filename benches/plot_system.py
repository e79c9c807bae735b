#!/usr/bin/env python3
# KRIQ start-up and output plot
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kriq_measure


def main(source, target):
    data = kriq_measure.read_wrdata(source)
    names = [name for name in data if name != "time"]
    time_us = data["time"] * 1e6
    vq, vin, vout = (data[name] for name in names[:3])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(time_us, vq, color="tab:blue")
    top.set_ylabel("VQ (V)")
    top.set_title("KRIQ at tt, 1.2 V, 27 C (core extracted): start-up and two-tone window", fontsize=10)
    top.grid(True, alpha=0.3)
    bottom.plot(time_us, vin * 1e3, color="tab:gray", linewidth=0.5, label="input, differential")
    bottom.plot(time_us, vout * 1e3, color="tab:red", linewidth=0.8, label="output, differential")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time after t = 0 (us); EN rises at 0.05 us")
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()

    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_system.py SYSTEM_TXT PNG")
    main(sys.argv[1], sys.argv[2])
