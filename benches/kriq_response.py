#!/usr/bin/env python3
# KRIQ response at the untrimmed and trimmed codes
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kriq_trim
from kriq_trim import BenchError

UNTRIMMED = 8
SWEEP_HZ = (100e3, 100e6)
CURVE_LINES = """set wr_singlescale
set wr_vecnames
wrdata {name} hdb
"""


def curve_deck(header_text, netlist, code):
    """The trim bench's point deck, which also writes its AC magnitude."""
    deck = kriq_trim.point_deck(header_text, netlist, code)
    if deck.count("\n.endc\n") != 1:
        raise BenchError("the point deck has no single .endc line")
    return deck.replace("\n.endc\n", "\n" + CURVE_LINES.format(name=curve_name(code)) + ".endc\n")


def curve_name(code):
    return f"response_code{code}.txt"


def read_curve(path):
    """Frequency and gain columns of a wrdata file of hdb."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "hdb"]:
        raise BenchError(f"{path}: header is not 'frequency hdb'")
    frequency, gain = [], []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{path}: row '{line.strip()}' has {len(words)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}: unparsed row '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: a value is not finite")
        frequency.append(values[0])
        gain.append(values[1])
    if len(frequency) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise BenchError(f"{path}: frequency does not rise")
    if frequency[0] > SWEEP_HZ[0] * 1.001 or frequency[-1] < SWEEP_HZ[1] * 0.999:
        raise BenchError(f"{path}: sweep does not cover 100 kHz to 100 MHz")
    return frequency, gain


def write_response(path, untrimmed, trimmed, codes):
    """Both curves on one frequency column, named by their codes."""
    if untrimmed[0] != trimmed[0]:
        raise BenchError("the two curves have different frequencies")
    names = ["frequency_hz", f"untrimmed_code{codes[0]}_db", f"trimmed_code{codes[1]}_db"]
    rows = [" ".join(names)]
    for frequency, low, high in zip(untrimmed[0], untrimmed[1], trimmed[1]):
        rows.append(f"{frequency:.6e} {low:.6f} {high:.6f}")
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def command_response():
    folder = pathlib.Path(kriq_trim.need_env("SIGNOFF_DIR"))
    netlist = kriq_trim.need_env("SIGNOFF_NETLIST")

    # The trim row is judged at 27 C and 1.2 V at every process corner, and this bench has
    # no row to carry that, so the corner's header is moved there as the drift bench does.
    header_text = kriq_trim.header_at(kriq_trim.need_env("SIGNOFF_HEADER"), temp=27, vdd=1.2)

    # search the code as the trim bench does, every point writing its curve
    results = {}

    def gain_of_code(code):
        results[code] = kriq_trim.run_deck(curve_deck(header_text, netlist, code), f"response_code{code}",
                                           ["vq_lock", "gain_10m_db", "fc_hz"])
        print(f"code {code}: gain at 10 MHz {results[code]['gain_10m_db']:.3f} dB, "
              f"fc {results[code]['fc_hz'] / 1e6:.3f} MHz", flush=True)
        return results[code]["gain_10m_db"]

    code, _ = kriq_trim.search_code(gain_of_code)
    if UNTRIMMED not in results:
        gain_of_code(UNTRIMMED)

    # write both curves
    untrimmed = read_curve(folder / curve_name(UNTRIMMED))
    trimmed = read_curve(folder / curve_name(code))
    write_response(folder / "response.txt", untrimmed, trimmed, (UNTRIMMED, code))
    print(f"wrote {folder / 'response.txt'}")
    print(f"codes_tried = {len(results)}")
    print(f"code_trimmed = {code}")
    print(f"fc_untrimmed_mhz = {results[UNTRIMMED]['fc_hz'] / 1e6:.4f}")
    print(f"fc_mhz = {results[code]['fc_hz'] / 1e6:.4f}")
    print(f"gain_10m_untrimmed_db = {results[UNTRIMMED]['gain_10m_db']:.4f}")
    print(f"gain_10m_db = {results[code]['gain_10m_db']:.4f}")


def main():
    try:
        command_response()
    except (BenchError, OSError, kriq_trim.subprocess.TimeoutExpired) as error:
        print(f"kriq_response: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
