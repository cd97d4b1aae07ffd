import argparse
import cmath
import math
import sys
from pathlib import Path

LOAD = 100.0
FUNDAMENTAL = 1.2e9
CARRIER = 2.4e9
OFFSET = 10e6

# Both limits are fractions: jitter of the largest time value, and a window's error in periods.
JITTER = 1e-6
WHOLE = 1e-3


# TABLES

def read_table(path, names=None):
    """Columns of a wrdata table by name, each a list of floats; every column without names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no such table: {path}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty table")
    _, header = lines[0]
    header = [name.lower() for name in header]
    if all(is_number(name) for name in header):
        raise ValueError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows under the header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields under {len(header)} names")
        if not all(is_number(field) for field in fields):
            raise ValueError(f"{path} line {number}: not a finite number in {' '.join(fields)!r}")
        rows.append([float(field) for field in fields])

    columns = {}
    for name in header if names is None else names:
        count = header.count(name.lower())
        if count == 0:
            raise ValueError(f"{path}: no column {name}")
        if count > 1:
            raise ValueError(f"{path}: column {name} written {count} times (a complex vector?)")
        index = header.index(name.lower())
        columns[name] = [row[index] for row in rows]
    return columns


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def check_scale(time):
    """The sample step of a uniform, increasing time scale."""
    if len(time) < 3:
        raise ValueError(f"{len(time)} samples, too few for a window")
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise ValueError(f"time does not increase at sample {index} ({time[index]:.9g} s)")
    step = (time[-1] - time[0]) / (len(time) - 1)
    tolerance = JITTER * max(abs(time[0]), abs(time[-1]))
    for index, value in enumerate(time):
        if abs(value - (time[0] + index * step)) > tolerance:
            raise ValueError(f"time is not uniform at sample {index} ({value:.9g} s); linearize the run first")
    return step


def read_waveforms(path, names):
    columns = read_table(path, ["time"] + list(names))
    check_scale(columns["time"])
    return columns


# TONES

def periods(time, frequency):
    """Whole periods of frequency in the window, which leaves out the last sample."""
    count = (time[-1] - time[0]) * frequency
    whole = round(count)
    if whole < 1 or abs(count - whole) > WHOLE:
        raise ValueError(f"the window of {time[-1] - time[0]:.9g} s holds {count:.4f} periods "
                         f"of {frequency / 1e9:g} GHz, not a whole number")
    return whole


def tone(time, values, frequency):
    """Complex peak amplitude of one frequency over the window."""
    if len(values) != len(time):
        raise ValueError(f"{len(values)} values against {len(time)} time points")
    check_scale(time)
    periods(time, frequency)
    omega = 2 * math.pi * frequency
    total = sum(value * cmath.exp(-1j * omega * moment) for moment, value in zip(time[:-1], values[:-1]))
    return 2 * total / (len(time) - 1)


def window_mean(values):
    return sum(values[:-1]) / (len(values) - 1)


def ratio_db(numerator, denominator, what):
    if numerator <= 0 or denominator <= 0:
        raise ValueError(f"{what}: a tone of zero amplitude")
    return 20 * math.log10(numerator / denominator)


def dbm(amplitude):
    if amplitude <= 0:
        raise ValueError("no 2.4 GHz tone in the load")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


# FIGURES

def drive(columns):
    time, vd = columns["time"], columns["vd"]
    periods(time, FUNDAMENTAL)
    carrier = abs(tone(time, vd, CARRIER))
    fundamental = abs(tone(time, vd, FUNDAMENTAL))
    power = carrier ** 2 / (2 * LOAD)
    supply = window_mean(columns["vdd"]) * window_mean(columns["il"])
    if supply <= 0:
        raise ValueError(f"supply power {supply:.6g} W is not positive; il counts positive into the stage")
    return {
        "fund_rej_db": ratio_db(carrier, fundamental, "fund_rej_db"),
        "pout_dbm": dbm(carrier),
        "drain_eff_pct": 100 * power / supply,
    }


def ripple(columns):
    time, vd = columns["time"], columns["vd"]
    periods(time, OFFSET)
    carrier = abs(tone(time, vd, CARRIER))
    lower = abs(tone(time, vd, CARRIER - OFFSET))
    upper = abs(tone(time, vd, CARRIER + OFFSET))
    return {
        "spur_dbc": ratio_db(carrier, max(lower, upper), "spur_dbc"),
        "carrier_dbm": dbm(carrier),
        "lower_dbc": ratio_db(carrier, lower, "lower_dbc"),
        "upper_dbc": ratio_db(carrier, upper, "upper_dbc"),
    }


MEASURES = {"drive": (drive, ["vd", "il", "vdd"]), "ripple": (ripple, ["vd"])}


def measure(kind, path):
    function, names = MEASURES[kind]
    return function(read_waveforms(path, names))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etalon.measure.spectrum",
                                     description="Tone figures of a linearized wrdata table of the stage output.")
    parser.add_argument("kind", choices=sorted(MEASURES))
    parser.add_argument("table", type=Path)
    args = parser.parse_args(argv)
    try:
        figures = measure(args.kind, args.table)
    except ValueError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
