#!/usr/bin/env python3
# KRIQ overload recovery and step settling

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kriq_measure import (MeasureError, _arrays, _check_window, _columns, _load,  # noqa: E402
                          hd3_dbc, mean, tone)

# Windows for a step's initial and final values stop this far short of the input's edge,
# because the edge's ramp starts half its length before the midpoint crossing.
GUARD = 10e-9


def sliding_windows(time, vout, outcm, vcm, f, t_end, step):
    """One-period windows from t_end on, every step: (start, mean CM less VCM, HD3 in dBc)."""
    time, vout, outcm, vcm = _arrays(time, vout, outcm, vcm)
    if not f > 0 or not step > 0:
        raise MeasureError(f"frequency ({f}) and window step ({step}) must be positive")
    period = 1 / f
    _check_window(time, t_end, t_end + period, "first window")

    # window starts from the end of the overload to the last whole window
    count = math.floor((time[-1] - period - t_end) / step + 1e-6) + 1
    starts = t_end + step * np.arange(count)
    error = outcm - vcm
    cm = np.array([mean(time, error, start, start + period) for start in starts])
    hd3 = np.array([hd3_dbc(time, vout, f, start, start + period) for start in starts])
    return starts, cm, hd3


def recovery(starts, met, t_end, run_end, hold):
    """Time from t_end to the first window start from which every later window is met.

    Returns (time, recovered). A run whose met windows cover less than hold of starts at
    its end has not shown a recovery, and its figure is the run's length after t_end.
    """
    starts = np.asarray(starts, dtype=float)
    met = np.asarray(met, dtype=bool)
    if len(starts) == 0 or starts.shape != met.shape:
        raise MeasureError("no windows to judge")
    if not hold > 0:
        raise MeasureError(f"hold ({hold}) must be positive")
    if run_end - t_end <= hold:
        raise MeasureError(f"the run ends {run_end - t_end:.3g} s after the overload, "
                           f"not more than the {hold:.3g} s that a recovery must hold")

    # find the first start after the last window that fails
    failing = np.flatnonzero(~met)
    first = 0 if len(failing) == 0 else int(failing[-1]) + 1
    if first == len(starts) or starts[-1] - starts[first] < hold * (1 - 1e-9):
        return run_end - t_end, False
    return float(starts[first] - t_end), True


def drive_levels(time, vin, f, t_end):
    """Input amplitude in the period before t_end and in the period after it."""
    period = 1 / f
    before = abs(tone(time, vin, f, t_end - period, t_end, [2 * f, 3 * f]))
    after = abs(tone(time, vin, f, t_end, t_end + period, [2 * f, 3 * f]))
    if not after > 0 or not before > 2 * after:
        raise MeasureError(f"the input is {before * 1e3:.4g} mV peak before {t_end:.9g} s and "
                           f"{after * 1e3:.4g} mV after it, so the overload does not end there")
    return before, after


def overload_recovery(time, vout, vin, outcm, vcm, f, t_end, *, step, cm_limit, hd3_limit, hold):
    before, after = drive_levels(time, vin, f, t_end)
    starts, cm, hd3 = sliding_windows(time, vout, outcm, vcm, f, t_end, step)
    met = (np.abs(cm) <= cm_limit) & (hd3 <= hd3_limit)
    elapsed, recovered = recovery(starts, met, t_end, float(np.asarray(time)[-1]), hold)
    return {"recovery": elapsed, "recovered": recovered, "overload_peak": before,
            "tone_peak": after, "cm_last": float(cm[-1]), "hd3_last": float(hd3[-1]),
            "cm_worst": float(cm[np.argmax(np.abs(cm))]), "hd3_worst": float(np.max(hd3))}


def step_edges(time, vin, first, interval, count):
    """Midpoint crossings of the input's steps, each within 10 ns of its nominal time."""
    time, vin = _arrays(time, vin)
    if count < 2 or not interval > 0:
        raise MeasureError(f"need at least two steps and a positive interval ({count}, {interval})")
    quarter = interval / 4
    edges = []
    for index in range(count):
        nominal = first + index * interval
        _check_window(time, nominal - quarter, nominal + quarter, f"step {index + 1}")
        low = mean(time, vin, nominal - quarter, nominal - quarter / 2)
        high = mean(time, vin, nominal + quarter / 2, nominal + quarter)
        if not abs(high - low) > 0:
            raise MeasureError(f"the input does not step at {nominal:.9g} s")

        # interpolate the crossing of the midpoint nearest the nominal time
        inside = np.flatnonzero((time >= nominal - quarter) & (time <= nominal + quarter))
        level = (vin[inside] - (low + high) / 2) * np.sign(high - low)
        crossings = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
        if len(crossings) == 0:
            raise MeasureError(f"the input does not cross its midpoint near {nominal:.9g} s")
        before, after = inside[crossings], inside[crossings + 1]
        points = time[before] + (time[after] - time[before]) * (-level[crossings]) / (
            level[crossings + 1] - level[crossings])
        edge = float(points[np.argmin(np.abs(points - nominal))])
        if abs(edge - nominal) > 10e-9:
            raise MeasureError(f"step {index + 1} crosses its midpoint at {edge:.9g} s, "
                               f"not at {nominal:.9g} s")
        edges.append((edge, float(np.sign(high - low))))
    return edges


def settling(time, vout, edge, next_edge, window, fraction=1e-3):
    """Settling of one step: (time from edge, output step, settled).

    The final value is the mean over the window that ends GUARD before next_edge, the initial
    value the mean over the same window before edge, and the band is fraction of their
    difference. A step whose output leaves the band inside the final window has not settled,
    and its time is the interval to next_edge.
    """
    time, vout = _arrays(time, vout)
    if not 0 < window < next_edge - edge - 2 * GUARD:
        raise MeasureError(f"window ({window}) must be positive and shorter than the interval")
    initial = mean(time, vout, edge - GUARD - window, edge - GUARD)
    final = mean(time, vout, next_edge - GUARD - window, next_edge - GUARD)
    size = final - initial
    band = fraction * abs(size)
    if not band > 0:
        raise MeasureError(f"the output does not step at {edge:.9g} s")
    outside = np.abs(vout - final) > band

    # judge the final window, ends interpolated
    start, end = next_edge - GUARD - window, next_edge - GUARD
    tail = (time > start) & (time < end)
    ends = np.interp([start, end], time, vout)
    if np.any(outside[tail]) or np.any(np.abs(ends - final) > band):
        return next_edge - edge, size, False

    # interpolate the last exit from the band after the edge
    span = np.flatnonzero((time >= edge) & (time <= start))
    if len(span) == 0:
        raise MeasureError(f"no samples between {edge:.9g} s and the final window")
    if span[0] > 0:
        span = np.concatenate(([span[0] - 1], span))
    out = np.flatnonzero(outside[span])
    if len(out) == 0:
        return 0.0, size, True
    last = span[out[-1]]
    excess = np.abs(vout[last:last + 2] - final) - band
    fraction_step = excess[0] / (excess[0] - excess[1]) if excess[0] > excess[1] else 0.0
    crossing = time[last] + (time[last + 1] - time[last]) * fraction_step
    return max(float(crossing) - edge, 0.0), size, True


def settled_from(edges, times, settled, t_en, late_from, tolerance=0.1):
    """Time after EN of the first step from which every step settles as the late ones do.

    The late steps are those at or after late_from, and their median settling time is the
    reference. A step settles as they do when it settled and its time is within tolerance
    of the reference. Returns (time after EN, reference).
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    settled = np.asarray(settled, dtype=bool)
    late = edges >= late_from - 1e-12
    if np.count_nonzero(late) < 3:
        raise MeasureError(f"fewer than three steps at or after {late_from:.9g} s")
    if not np.all(settled[late]):
        raise MeasureError("a late step did not settle within its interval")
    reference = float(np.median(times[late]))
    alike = settled & (np.abs(times - reference) <= tolerance * reference)
    if not alike[-1]:
        raise MeasureError(f"the last step settles in {times[-1] * 1e9:.4g} ns, not within "
                           f"{tolerance:.0%} of the late steps' {reference * 1e9:.4g} ns")
    unlike = np.flatnonzero(~alike)
    first = 0 if len(unlike) == 0 else int(unlike[-1]) + 1
    return float(edges[first] - t_en), reference


def step_record(time, vin, vout, t_en, first, interval, count, window, late_from,
                fraction=1e-3, tolerance=0.1):
    edges = step_edges(time, vin, first, interval, count)
    bounds = [edge for edge, _ in edges[1:]] + [float(np.asarray(time)[-1])]
    steps = []
    for (edge, direction), next_edge in zip(edges, bounds):
        elapsed, size, settled = settling(time, vout, edge, next_edge, window, fraction)
        if np.sign(size) != direction:
            raise MeasureError(f"the output steps by {size * 1e3:.4g} mV at {edge:.9g} s, "
                               "against the input")
        steps.append({"edge": edge, "direction": direction, "settle": elapsed,
                      "size": size, "settled": settled})
    since, reference = settled_from([step["edge"] for step in steps],
                                    [step["settle"] for step in steps],
                                    [step["settled"] for step in steps],
                                    t_en, late_from, tolerance)
    return steps, since, reference


def overload(options):
    data, path = _load("overload.txt")
    vout, vin, outcm, vcm = _columns(data, ("vout", "vin", "outcm", "vcm"), path)
    result = overload_recovery(data["time"], vout, vin, outcm, vcm, options.f, options.end,
                               step=options.step, cm_limit=options.cm_limit,
                               hd3_limit=options.hd3_limit, hold=options.hold)
    if result["recovered"]:
        print(f"recovered {result['recovery'] * 1e6:.3f} us after the overload", flush=True)
    else:
        print(f"not recovered within the run: the figure is the run's "
              f"{result['recovery'] * 1e6:.3f} us after the overload", flush=True)
    return [("overload_recovery_us", result["recovery"] * 1e6),
            ("overload_recovered", float(result["recovered"])),
            ("overload_peak_mv", result["overload_peak"] * 1e3),
            ("overload_tone_peak_mv", result["tone_peak"] * 1e3),
            ("overload_cm_worst_mv", result["cm_worst"] * 1e3),
            ("overload_hd3_worst_dbc", result["hd3_worst"]),
            ("overload_cm_last_mv", result["cm_last"] * 1e3),
            ("overload_hd3_last_dbc", result["hd3_last"])]


def steps(options):
    data, path = _load("steps.txt")
    columns = _columns(data, ("vin", "vout", "outcm", "vcm", "ready"), path)
    record, since, reference = step_record(data["time"], columns[0], columns[1], options.t_en,
                                           options.first, options.interval, options.count,
                                           options.window, options.late_from)
    error = columns[2] - columns[3]
    figures = []
    for step in record:
        after_en = (step["edge"] - options.t_en) * 1e6

        # output common mode less VCM over the window before the step
        cm = mean(data["time"], error, step["edge"] - GUARD - options.window, step["edge"] - GUARD)
        note = "" if step["settled"] else " (not settled within its interval)"
        print(f"step at {after_en:.2f} us after EN, {'up' if step['direction'] > 0 else 'down'}, "
              f"{step['size'] * 1e3:.3f} mV, common mode {cm * 1e3:+.3f} mV: "
              f"{step['settle'] * 1e9:.1f} ns{note}", flush=True)
        figures.append((f"step_{round(after_en)}us_settle_ns", step["settle"] * 1e9))
    return [("steps_settled_from_us", since * 1e6), ("steps_late_settle_ns", reference * 1e9),
            ("steps_first_settle_ns", record[0]["settle"] * 1e9), *figures]


def _parser():
    parser = argparse.ArgumentParser(
        prog="kriq_recovery.py",
        description="Measures KRIQ overload recovery and step settling from ngspice wrdata files "
                    "in $SIGNOFF_DIR. Times are in seconds.")
    benches = parser.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("overload", help="overload.txt: time vout vin outcm v(vcm)")
    bench.add_argument("--f", type=float, default=1e6, help="tone frequency (Hz)")
    bench.add_argument("--end", type=float, required=True, help="time the overload ends")
    bench.add_argument("--cm-limit", type=float, default=5e-3,
                       help="largest mean output common mode less VCM in a window (V)")
    bench.add_argument("--hd3-limit", type=float, default=-40, help="largest HD3 in a window (dBc)")
    bench.add_argument("--step", type=float, default=25e-9, help="step between window starts")
    bench.add_argument("--hold", type=float, default=2e-6,
                       help="span of window starts at the run's end that must be met to count as recovered")
    bench.set_defaults(measure=overload)

    bench = benches.add_parser("steps", help="steps.txt: time vin vout outcm v(vcm) v(ready)")
    bench.add_argument("--t-en", type=float, required=True, help="time EN rose")
    bench.add_argument("--first", type=float, required=True, help="nominal time of the first step")
    bench.add_argument("--interval", type=float, required=True, help="time between steps")
    bench.add_argument("--count", type=int, required=True, help="number of steps")
    bench.add_argument("--window", type=float, default=1e-6,
                       help="window before each step that gives the previous step's final value")
    bench.add_argument("--late-from", type=float, required=True,
                       help="steps at or after this time give the reference settling time")
    bench.set_defaults(measure=steps)
    return parser


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        figures = options.measure(options)
    except MeasureError as error:
        print(f"kriq_recovery: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"kriq_recovery: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
