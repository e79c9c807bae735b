#!/usr/bin/env python3
# KRIQ step after READY
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1] / "benches"))
import kriq_measure
import kriq_recovery
import rundata

# the steps bench's timing: EN at 50 ns, steps every 4 us from 12 us
T_EN = 50e-9
FIRST, INTERVAL, COUNT = 12e-6, 4e-6, 22
WINDOW = 1e-6
EARLY = 20e-6
SPAN_NS = 2000


def step_curve(time, vout, edge, next_edge):
    """Time from the edge (ns), the output (mV), its error from the final value in percent of the
    step, and the step's settling time, size and whether it settled."""
    elapsed, size, settled = kriq_recovery.settling(time, vout, edge, next_edge, WINDOW)
    final = kriq_measure.mean(time, vout, next_edge - kriq_recovery.GUARD - WINDOW,
                              next_edge - kriq_recovery.GUARD)
    keep = (time >= edge - 100e-9) & (time <= edge + SPAN_NS * 1e-9)
    return ((time[keep] - edge) * 1e9, vout[keep] * 1e3, (vout[keep] - final) / size * 100,
            elapsed, settled, size)


def main():
    parser = argparse.ArgumentParser(description="A step after READY against an early one, from a steps run")
    parser.add_argument("run", help="the steps run folder of one corner")
    parser.add_argument("png")
    args = parser.parse_args()

    # read the waveforms and READY
    run = pathlib.Path(args.run)
    try:
        data = kriq_measure.read_wrdata(run / "steps.txt")
    except kriq_measure.MeasureError as error:
        raise rundata.RunError(str(error)) from None
    ready = rundata.read_figures(run / "run.log", ["ready_us"])["ready_us"] * 1e-6
    names = [name for name in data if name != "time"]
    time, vin, vout = data["time"], data[names[0]], data[names[1]]
    edges = kriq_recovery.step_edges(time, vin, FIRST, INTERVAL, COUNT)
    bounds = [edge for edge, _ in edges[1:]] + [float(time[-1])]

    # pick the first step after READY and the one at 20 us
    late = next((index for index, (edge, _) in enumerate(edges) if edge > ready), None)
    if late is None:
        raise rundata.RunError(f"{run}: no step after READY at {ready * 1e6:.2f} us")
    early = int(np.argmin([abs(edge - T_EN - EARLY) for edge, _ in edges]))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 3]})
    for index, color in ((early, "tab:gray"), (late, "tab:blue")):
        edge = edges[index][0]
        since, output, error, elapsed, settled, size = step_curve(time, vout, edge, bounds[index])
        label = (f"{(edge - T_EN) * 1e6:.2f} us after EN, {size * 1e3:+.2f} mV: "
                 + (f"{elapsed * 1e9:.0f} ns" if settled else "not settled"))
        if index == late:
            top.plot(since, output, color=color, linewidth=1.0)
        bottom.plot(since, error, color=color, linewidth=1.0, label=label)
        if settled:
            bottom.axvline(elapsed * 1e9, color=color, linewidth=0.6, linestyle=":")
        print(f"step at {(edge - T_EN) * 1e6:.2f} us after EN settles in {elapsed * 1e9:.1f} ns", flush=True)

    # the first step after READY, then both against the 0.1% band
    top.set_ylabel("OUTP - OUTN (mV)")
    top.set_title(f"20 mV steps at tt, 1.2 V, 27 C, READY at {(ready - T_EN) * 1e6:.2f} us after EN",
                  fontsize=9)
    top.grid(linewidth=0.3)
    for level in (-0.1, 0.1):
        bottom.axhline(level, color="tab:red", linewidth=0.6, linestyle="--")
    bottom.set_xlim(-100, SPAN_NS)
    bottom.set_ylim(-1, 1)
    bottom.set_xlabel("time from the input step (ns)")
    bottom.set_ylabel("error (% of step)")
    bottom.legend(fontsize=8, loc="upper right")
    bottom.grid(linewidth=0.3)
    figure.tight_layout()
    rundata.save(figure, args.png)


if __name__ == "__main__":
    try:
        main()
    except (rundata.RunError, kriq_measure.MeasureError) as error:
        print(f"plot_step: {error}", file=sys.stderr)
        sys.exit(1)
