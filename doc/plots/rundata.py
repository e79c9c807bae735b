# KRIQ run-folder readers for the datasheet plots
import math
import pathlib
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TARGET_MHZ = 10.0
NOMINAL_STEP = 0.033
CENTRE_CODE = 8
BAND_SLACK = 0.01


class RunError(RuntimeError):
    pass


def read_figures(path, names):
    """Figures printed as 'name = value' in a run's log; the last of each name counts."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{path}: unparsed figure line '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no value for " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} is not finite")
    return found


def read_columns(path, names=None):
    """Columns of a wrdata or response file, the first of which must rise.

    With names, the file's header must be exactly those names. Without, the file
    has no header and its columns come back as column0, column1 and so on.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if names is not None:
        if not lines or lines[0] != list(names):
            raise RunError(f"{path}: header is not '{' '.join(names)}'")
        lines = lines[1:]
    if len(lines) < 2:
        raise RunError(f"{path}: fewer than two rows")
    width = len(lines[0])
    if width < 2 or any(len(words) != width for words in lines):
        raise RunError(f"{path}: rows of unequal or too few columns")
    try:
        table = np.array([[float(word) for word in words] for words in lines])
    except ValueError:
        raise RunError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RunError(f"{path}: first column does not rise")
    if names is None:
        names = [f"column{index}" for index in range(width)]
    elif len(names) != width:
        raise RunError(f"{path}: {width} columns for {len(names)} names")
    return {name: table[:, index] for index, name in enumerate(names)}


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high, trapezoids on its square."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)

    # A decade sweep stops at its last point below the stop frequency (19.95 MHz for 20 MHz
    # at 50 points a decade), so the band may end up to 1% beyond the last point.
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - BAND_SLACK):
        raise RunError("the spectrum does not cover the band")
    if np.any(density < 0):
        raise RunError("a noise density is negative")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = density[inside] ** 2
    band = frequency[inside]
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))


def nominal_cutoff_mhz(code):
    """The DAC as specified: 10 MHz at the centre code and 3.3% of it a code."""
    return TARGET_MHZ * (1 + NOMINAL_STEP * (code - CENTRE_CODE))


def response_codes(names):
    """Codes of the untrimmed and trimmed columns of response.txt."""
    if len(names) != 3 or names[0] != "frequency_hz":
        raise RunError("response columns are not frequency_hz and two curves")
    low = re.fullmatch(r"untrimmed_code(\d+)_db", names[1])
    high = re.fullmatch(r"trimmed_code(\d+)_db", names[2])
    if not low or not high:
        raise RunError("response columns do not name their codes")
    return int(low.group(1)), int(high.group(1))


def header_names(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    return text.splitlines()[0].split() if text.strip() else []


def save(figure, target, limit_bytes=60_000):
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)
    size = target.stat().st_size
    if size > limit_bytes:
        raise RunError(f"{target}: {size} bytes, more than {limit_bytes}")
    print(f"wrote {target} ({size} bytes)")
