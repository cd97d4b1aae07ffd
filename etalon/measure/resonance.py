import argparse
import math
import sys
from pathlib import Path

from etalon.measure.spectrum import read_table

CODES = 16
TARGET = 2.4e9

# A sweep point counts as the target frequency within this many hertz.
MATCH = 1.0


# ONE CODE

def zero_phase(freqs, zr, zi):
    """Frequency where Im(Z) falls through zero, inductive below and capacitive above."""
    if not len(freqs) == len(zr) == len(zi):
        raise ValueError(f"{len(freqs)} frequencies against {len(zr)} and {len(zi)} values of Z")
    crossings = [index for index in range(len(freqs) - 1) if zi[index] > 0 >= zi[index + 1]]
    if not crossings:
        raise ValueError(f"Im(Z) does not fall through zero between {freqs[0] / 1e9:g} "
                         f"and {freqs[-1] / 1e9:g} GHz")
    if len(crossings) > 1:
        near = ", ".join(f"{freqs[index] / 1e9:.4f}" for index in crossings)
        raise ValueError(f"Im(Z) falls through zero {len(crossings)} times, near {near} GHz")
    index = crossings[0]
    share = zi[index] / (zi[index] - zi[index + 1])
    return freqs[index] + share * (freqs[index + 1] - freqs[index])


def capacitance(freqs, zr, zi, frequency=TARGET):
    """Im(Y)/(2 pi f) at the sweep point of frequency, Y = 1/Z."""
    index = min(range(len(freqs)), key=lambda point: abs(freqs[point] - frequency))
    if abs(freqs[index] - frequency) > MATCH:
        raise ValueError(f"no sweep point at {frequency / 1e9:g} GHz; the nearest is {freqs[index] / 1e9:.9g} GHz")
    impedance = complex(zr[index], zi[index])
    if impedance == 0:
        raise ValueError(f"Z is zero at {frequency / 1e9:g} GHz")
    return (1 / impedance).imag / (2 * math.pi * frequency)


# OVER THE CODES

def steps_lsb(capacitances):
    """Each code step over the mean step from the first code to the last."""
    lsb = (capacitances[-1] - capacitances[0]) / (len(capacitances) - 1)
    if not lsb > 0:
        raise ValueError(f"capacitance does not rise from code 0 to code {len(capacitances) - 1}")
    return [(high - low) / lsb for low, high in zip(capacitances, capacitances[1:])]


def nearest_code(frequencies, target=TARGET):
    """The code whose frequency lies nearest the target, the lower code on a tie."""
    return min(range(len(frequencies)), key=lambda code: (abs(frequencies[code] - target), code))


def figures(columns):
    freqs = columns["frequency"]
    for index in range(1, len(freqs)):
        if freqs[index] <= freqs[index - 1]:
            raise ValueError(f"frequency does not increase at point {index} ({freqs[index]:.9g} Hz)")
    zeros, capacitances = [], []
    for code in range(CODES):
        zr, zi = columns[f"zr{code}"], columns[f"zi{code}"]
        try:
            zeros.append(zero_phase(freqs, zr, zi))
            capacitances.append(capacitance(freqs, zr, zi))
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None

    result = {
        "f_top_ghz": zeros[0] / 1e9,
        "f_bottom_ghz": zeros[-1] / 1e9,
        "step_min_lsb": min(steps_lsb(capacitances)),
        "centre_code": nearest_code(zeros),
    }
    for code, frequency in enumerate(zeros):
        result[f"f_code{code}_ghz"] = frequency / 1e9
    return result


def read(path):
    names = ["frequency"] + [f"z{part}{code}" for code in range(CODES) for part in "ri"]
    return read_table(path, names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etalon.measure.resonance",
                                     description="Zero-phase frequency and bank steps over the 16 tuning codes.")
    parser.add_argument("table", type=Path)
    args = parser.parse_args(argv)
    try:
        result = figures(read(args.table))
    except ValueError as error:
        print(f"resonance: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
