#!/usr/bin/env python3
# KRIQ transient measurements

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ASCII wrdata file") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # Treat a missing final newline as a cut file, because ngspice ends every line with one.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated (last line has no newline)")
    lines = text[:-1].split("\n")

    # check the header
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: first line is not a header starting with 'time' "
                           "(the deck needs set wr_vecnames and a transient plot)")
    lowered = [name.lower() for name in names]
    if "time" in lowered[1:]:
        raise MeasureError(f"{path}: time column repeats (the deck needs set wr_singlescale)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    if len(rows) < 2:
        raise MeasureError(f"{path}: a single data row")

    # split rows and check the column count
    fields = [row.split() for row in rows]
    width = len(names)
    if len(fields[0]) != width:
        raise MeasureError(f"{path}: header names {width} columns but rows have {len(fields[0])} "
                           "(a vector name with spaces must be set with let first)")
    for number, row in enumerate(fields):
        if len(row) != width:
            raise MeasureError(f"{path}: line {number + 2} has {len(row)} columns, expected {width}")
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}: repeated vector names in header {names}")

    # convert to numbers
    flat = [token for row in fields for token in row]
    try:
        values = np.array(flat, dtype=float)
    except ValueError:
        for index, token in enumerate(flat):
            try:
                float(token)
            except ValueError:
                raise MeasureError(f"{path}: line {index // width + 2}: "
                                   f"unparsable number {token!r}") from None
        raise
    if not np.all(np.isfinite(values)):
        index = int(np.flatnonzero(~np.isfinite(values))[0])
        raise MeasureError(f"{path}: line {index // width + 2}: non-finite value {flat[index]!r}")
    values = values.reshape(len(rows), width)

    # check time order
    time = values[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"{path}: time does not increase at line {index + 3} "
                           f"({time[index]:.9g} then {time[index + 1]:.9g})")

    data = {"time": time}
    for column, name in enumerate(names[1:], start=1):
        data[name] = values[:, column]
    return data


def _arrays(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("time must be a 1-D array of at least two samples")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time must increase")
    result = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"signal has {signal.shape} samples, time has {time.shape}")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds non-finite values")
        result.append(signal)
    return result


def _check_window(time, t0, t1, what="window"):
    if not (math.isfinite(t0) and math.isfinite(t1)) or not t0 < t1:
        raise MeasureError(f"{what} [{t0:.9g}, {t1:.9g}] is empty")

    # allow for the 9 digits that wrdata prints
    slack = 1e-8 * max(abs(time[-1]), abs(time[0]), time[-1] - time[0])
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasureError(f"{what} [{t0:.9g}, {t1:.9g}] runs past the data "
                           f"[{time[0]:.9g}, {time[-1]:.9g}]")


def _integral_at(time, signal, points):
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    points = np.asarray(points, dtype=float)
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    offset = points - time[index]
    value = signal[index] + (signal[index + 1] - signal[index]) * offset / (time[index + 1] - time[index])
    return cumulative[index] + (signal[index] + value) / 2 * offset


def mean(time, signal, t0, t1):
    time, signal = _arrays(time, signal)
    _check_window(time, t0, t1)
    start, end = _integral_at(time, signal, [t0, t1])
    return float((end - start) / (t1 - t0))


def _fit(time, signal, freqs, t0, t1):
    time, signal = _arrays(time, signal)
    freqs = [float(freq) for freq in freqs]
    if any(not freq > 0 for freq in freqs):
        raise MeasureError(f"frequencies must be positive: {freqs}")
    if len(set(freqs)) != len(freqs):
        raise MeasureError(f"frequencies repeat: {freqs}")
    _check_window(time, t0, t1, "tone window")
    span = t1 - t0

    # require whole periods of every tone within 1 % of a period
    for freq in freqs:
        periods = freq * span
        if round(periods) < 1 or abs(periods - round(periods)) > 0.01:
            raise MeasureError(f"tone window of {span:.9g} s holds {periods:.4f} periods "
                               f"of {freq:.9g} Hz, not a whole number")

    # reject data too sparse for linear interpolation at the highest tone
    highest = max(freqs)
    first = max(int(np.searchsorted(time, t0, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, t1, side="left")), len(time) - 1)
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > 1 / (20 * highest):
        raise MeasureError(f"time step of {widest:.3g} s in the tone window is too coarse for "
                           f"{highest:.9g} Hz (needs at most {1 / (20 * highest):.3g} s)")

    # resample onto a uniform midpoint grid
    count = max(math.ceil(50 * highest * span), last - first + 1)
    grid = t0 + (np.arange(count) + 0.5) * (span / count)
    samples = np.interp(grid, time, signal)

    # least-squares fit of a constant and every tone
    phase = 2 * np.pi * (grid - t0)
    columns = [np.ones(count)]
    for freq in freqs:
        columns += [np.cos(freq * phase), np.sin(freq * phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return [complex(coefficients[1 + 2 * k], -coefficients[2 + 2 * k]) for k in range(len(freqs))]


def tone(time, signal, freq, t0, t1, others=()):
    return _fit(time, signal, [freq, *others], t0, t1)[0]


def _ratio_db(numerator, denominator, what):
    if not abs(denominator) > 0:
        raise MeasureError(f"{what}: reference tone is zero")
    if not abs(numerator) > 0:
        raise MeasureError(f"{what}: measured tone is zero")
    return 20 * math.log10(abs(numerator) / abs(denominator))


def gain_db(time, vin, vout, freq, t0, t1, others=()):
    tone_in = tone(time, vin, freq, t0, t1, others)
    tone_out = tone(time, vout, freq, t0, t1, others)
    return _ratio_db(tone_out, tone_in, f"gain at {freq:.9g} Hz")


def rejection_db(time, vin, vout, f_low, f_high, t0, t1, others=()):
    low = gain_db(time, vin, vout, f_low, t0, t1, (f_high, *others))
    high = gain_db(time, vin, vout, f_high, t0, t1, (f_low, *others))
    return low - high


def hd3_dbc(time, vout, f, t0, t1):
    amplitudes = _fit(time, vout, [f, 2 * f, 3 * f, 4 * f, 5 * f], t0, t1)
    return _ratio_db(amplitudes[2], amplitudes[0], "hd3")


def _settle(time, v, t_start, period, band, final_window):
    time, v = _arrays(time, v)
    start_window, end_window = (float(edge) for edge in final_window)
    if not period > 0 or not band > 0:
        raise MeasureError(f"period ({period}) and band ({band}) must be positive")
    _check_window(time, start_window, end_window, "final window")
    _check_window(time, t_start, end_window, "settle interval")
    if start_window < t_start:
        raise MeasureError(f"final window starts at {start_window:.9g} s, "
                           f"before the settle start {t_start:.9g} s")

    # require a steady final value
    final = mean(time, v, start_window, end_window)
    middle = (start_window + end_window) / 2
    drift = mean(time, v, middle, end_window) - mean(time, v, start_window, middle)
    if abs(drift) > band / 2:
        raise MeasureError(f"not settled: final window halves differ by {drift:.3g} V "
                           f"(limit {band / 2:.3g} V)")

    # average every whole period up to the end of the final window
    count = math.floor((end_window - t_start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"settle interval is shorter than one period ({period:.9g} s)")
    edges = t_start + period * np.arange(count + 1)
    means = np.diff(_integral_at(time, v, edges)) / period
    outside = np.flatnonzero(np.abs(means - final) > band)
    if len(outside) == 0:
        return 0.0, final

    # require the last excursion to end before the final window
    end = float(edges[outside[-1] + 1])
    if end > start_window + 1e-9 * period:
        raise MeasureError(f"not settled: period mean ending at {end:.9g} s is outside "
                           f"±{band:.3g} V inside the final window")
    return end - t_start, final


def settle_time(time, v, t_start, period, band, final_window):
    return _settle(time, v, t_start, period, band, final_window)[0]


def ripple_pp(time, v, t0, t1):
    time, v = _arrays(time, v)
    _check_window(time, t0, t1, "ripple window")
    inside = v[(time >= t0) & (time <= t1)]
    ends = np.interp([t0, t1], time, v)
    values = np.concatenate((inside, ends))
    return float(values.max() - values.min())


def mean_power(time, i_vdd, vdd, t0, t1, *, sign):
    if sign not in (1, -1):
        raise MeasureError(f"sign must be +1 or -1, not {sign}")
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")
    time, i_vdd = _arrays(time, i_vdd)
    _check_window(time, t0, t1, "power window")
    power = vdd * sign * mean(time, i_vdd, t0, t1)
    if not power > 0:
        raise MeasureError(f"supply delivers {power:.4g} W; check the sign of its current")
    return power


def _base_name(name):
    name = name.lower()
    match = re.fullmatch(r"[vi]\((.*)\)", name)
    if match:
        name = match.group(1)
    name = re.sub(r"\[.*\]$", "", name.lstrip("@"))
    return name.split(".")[-1]


def _columns(data, roles, path):
    names = list(data)[1:]
    if len(names) != len(roles):
        raise MeasureError(f"{path}: expected columns time {' '.join(roles)}, found time {' '.join(names)}")

    # Reject a name that plainly belongs to another position, because the deck has swapped them.
    keys = [_base_name(role) for role in roles]
    for position, name in enumerate(names):
        base = _base_name(name)
        if base in keys and base != keys[position]:
            raise MeasureError(f"{path}: column {position + 2} is {name}, expected {roles[position]}")
    return [data[name] for name in names]


def _load(filename):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = pathlib.Path(folder) / filename
    return read_wrdata(path), path


def system(options):
    data, path = _load("system.txt")
    time = data["time"]
    vq, vin, vout, ivdd = _columns(data, ("vq", "vin", "vout", "i(vdd)"), path)

    # measure settling from EN over the last quarter, at least 2 us
    span = options.settle_end - options.t_en
    final_window = (options.settle_end - max(span / 4, 2e-6), options.settle_end)
    if final_window[0] < options.t_en:
        raise MeasureError("settle interval from --t-en to --settle-end is shorter than 2 us")
    settle, final = _settle(time, vq, options.t_en, options.period, options.band, final_window)

    # measure ripple in its quiet window, then rejection
    tone_start, tone_end = options.tone_window
    ripple = ripple_pp(time, vq, *options.ripple_window)
    rejection = rejection_db(time, vin, vout, options.f_low, options.f_high, tone_start, tone_end)

    # measure recovery from the reference step
    recovery, after_step = _settle(time, vq, options.step, options.period, options.band,
                                   (options.end - 2e-6, options.end))

    # Flip the sign because ngspice counts the current of a supply feeding the circuit as negative.
    power = mean_power(time, ivdd, options.vdd, *options.power_window, sign=-1)

    return [("vq_settle_us", settle * 1e6), ("vq_ripple_mvpp", ripple * 1e3),
            ("rej_db", rejection), ("rec_us", recovery * 1e6), ("p_mw", power * 1e3),
            ("vq_final_v", final), ("vq_after_step_v", after_step)]


def hd3(options):
    data, path = _load("hd3.txt")
    time = data["time"]
    vout, vin = _columns(data, ("vout", "vin"), path)
    t0, t1 = options.window
    harmonics = [k * options.f for k in range(2, 6)]
    distortion = hd3_dbc(time, vout, options.f, t0, t1)
    gain = gain_db(time, vin, vout, options.f, t0, t1, harmonics)
    return [("hd3_dbc", distortion), ("gain_db_1mhz", gain)]


def _parser():
    parser = argparse.ArgumentParser(
        prog="kriq_measure.py",
        description="Measures KRIQ transient figures from ngspice wrdata files in $SIGNOFF_DIR "
                    "(written with set wr_singlescale and set wr_vecnames). Columns are taken by "
                    "position after time, whatever the deck names them. Times are in seconds.")
    benches = parser.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("system", help="system.txt: time vq vin vout i(vdd)",
                               description="Reads $SIGNOFF_DIR/system.txt with columns time, vq, "
                                           "vin (differential), vout (differential), i(vdd), "
                                           "matched by position after time.")
    bench.add_argument("--vdd", type=float, required=True, help="supply voltage (V)")
    bench.add_argument("--t-en", type=float, required=True, help="time EN rose")
    bench.add_argument("--period", type=float, required=True, help="clock period")
    bench.add_argument("--band", type=float, default=2e-3, help="settle band (V, default 2e-3)")
    bench.add_argument("--settle-end", type=float, required=True,
                       help="end of the settle interval; its last quarter (at least 2 us) gives the final value")
    bench.add_argument("--tone-window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    bench.add_argument("--ripple-window", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                       help="steady window before the tones start")
    bench.add_argument("--f-low", type=float, default=1e6)
    bench.add_argument("--f-high", type=float, default=40e6)
    bench.add_argument("--step", type=float, required=True, help="time the reference current steps")
    bench.add_argument("--end", type=float, required=True,
                       help="end of the recovery interval; its last 2 us give the final value")
    bench.add_argument("--power-window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    bench.set_defaults(measure=system)

    bench = benches.add_parser("hd3", help="hd3.txt: time vout vin",
                               description="Reads $SIGNOFF_DIR/hd3.txt with columns time, vout, vin, "
                                           "matched by position after time.")
    bench.add_argument("--f", type=float, default=1e6, help="fundamental (Hz, default 1e6)")
    bench.add_argument("--window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    bench.set_defaults(measure=hd3)
    return parser


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        figures = options.measure(options)
    except MeasureError as error:
        print(f"kriq_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"kriq_measure: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
