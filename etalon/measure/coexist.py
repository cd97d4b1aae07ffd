import argparse
import cmath
import math
import sys
from pathlib import Path

from etalon.measure import rom
from etalon.measure.spectrum import CARRIER, FUNDAMENTAL, WHOLE, check_scale, dbm, periods, ratio_db, read_table

SEQUENCE = 6.25e6       # one read sequence, four words of 40 ns
BAND = 100e6            # either side of the carrier, the spur's band
HARMONICS = 6           # DC to 7.2 GHz
CELL = "rom"


# SPECTRUM

def fft(values):
    """Sums of values against exp(-2 pi i k n / N) for every bin k, N a power of two."""
    count = len(values)
    levels = count.bit_length() - 1
    order = [0] * count
    for index in range(1, count):
        order[index] = (order[index >> 1] >> 1) | ((index & 1) << (levels - 1))
    data = [complex(values[index]) for index in order]
    turns = [cmath.exp(-2j * math.pi * k / count) for k in range(count // 2)]

    size = 2
    while size <= count:
        half, stride = size // 2, count // size
        for start in range(0, count, size):
            for k in range(half):
                low, high = start + k, start + k + half
                product = turns[k * stride] * data[high]
                data[high] = data[low] - product
                data[low] += product
        size *= 2
    return data


def dft(values, top):
    """The same sums for bins 0 to top only, for any N."""
    count = len(values)
    turns = [cmath.exp(-2j * math.pi * n / count) for n in range(count)]
    return [sum(value * turns[k * n % count] for n, value in enumerate(values)) for k in range(top + 1)]


def bins(time, values, top):
    """Complex peak amplitudes of bins 0 to top, as spectrum.tone gives them."""
    samples = values[:-1]
    count = len(samples)
    sums = fft(samples) if count & (count - 1) == 0 else dft(samples, top)

    # Turn each bin to the phase of the absolute time scale, as tone reads it, not of the first sample.
    span = time[-1] - time[0]
    return [2 * sums[k] / count * cmath.exp(-2j * math.pi * k * time[0] / span) for k in range(top + 1)]


def check_window(time):
    step = check_scale(time)
    periods(time, FUNDAMENTAL)
    try:
        periods(time, SEQUENCE)
    except ValueError:
        raise ValueError(f"the window of {(time[-1] - time[0]) * 1e9:.6g} ns is not a whole multiple of "
                         f"{1e9 / SEQUENCE:g} ns, so the read sequence's sidebands, {SEQUENCE / 1e6:g} MHz "
                         f"apart, fall between bins") from None
    nyquist = 1 / (2 * step)
    if nyquist < HARMONICS * FUNDAMENTAL:
        raise ValueError(f"a sample step of {step * 1e12:.6g} ps puts Nyquist at {nyquist / 1e9:.4g} GHz, "
                         f"under {HARMONICS * FUNDAMENTAL / 1e9:g} GHz")


# FIGURES

def tones(time, vd):
    span = time[-1] - time[0]
    reach = math.floor(BAND * span + WHOLE)
    harmonic = round(FUNDAMENTAL * span)
    carrier = round(CARRIER * span)
    amplitudes = [abs(amplitude) for amplitude in bins(time, vd, HARMONICS * harmonic)]

    # carrier on its bin
    level = amplitudes[carrier]
    pout = dbm(level)
    band = range(carrier - reach, carrier + reach + 1)
    largest = max(band, key=lambda k: amplitudes[k])
    if amplitudes[largest] > level:
        raise ValueError(f"carrier off its bin: the largest bin within {BAND / 1e6:g} MHz of 2.4 GHz is "
                         f"{largest / span / 1e9:.6f} GHz ({(largest - carrier) / span / 1e6:+.3f} MHz), "
                         f"{ratio_db(amplitudes[largest], level, 'carrier'):.2f} dB over the 2.4 GHz bin")

    # spur beside the carrier
    spur = max((k for k in band if k != carrier), key=lambda k: amplitudes[k])

    # other tone, every bin but the harmonics' own and the spur's band
    judged = {n * harmonic for n in range(HARMONICS + 1)} | set(band)
    other = max((k for k in range(len(amplitudes)) if k not in judged), key=lambda k: amplitudes[k])

    return {
        "spur_dbc": ratio_db(level, amplitudes[spur], "spur_dbc"),
        "spur_mhz": (spur - carrier) / span / 1e6,
        "other_tone_dbc": ratio_db(level, amplitudes[other], "other_tone_dbc"),
        "other_tone_ghz": other / span / 1e9,
        "pout_dbm": pout,
    }


def bounce(values):
    """Peak to peak in mV over the spectrum's samples, so the repeat of the next period's first
    is left out."""
    return (max(values[:-1]) - min(values[:-1])) * 1e3


def window_figures(path):
    columns = read_table(path, ["time", "vd", "vdd", "vdd_rom"])
    time = columns["time"]
    try:
        check_window(time)
        figures = tones(time, columns["vd"])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    figures["vdd_bounce_mv"] = bounce(columns["vdd"])
    figures["rom_bounce_mv"] = bounce(columns["vdd_rom"])
    return figures


def read_errors(table, words):
    run = rom.read_run(table, words, cells=[CELL])
    return rom.read_errors(run, rom.reads(run))


def measure(window, table, words):
    figures = window_figures(window)
    return {"read_errors": read_errors(table, words), **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etalon.measure.coexist",
                                     description="Spurs, other tones and supply bounce of the stage and of the "
                                                 "ROM's own rail while the ROM reads, and the bits that the ROM "
                                                 "reads wrong.")
    parser.add_argument("window", type=Path, help="linearized wrdata table of time, vd, vdd and vdd_rom")
    parser.add_argument("rom_table", type=Path, nargs="?", help="wrdata table of the ROM over the whole run")
    parser.add_argument("words", type=Path, nargs="?", help="words file of the ROM cells")
    parser.add_argument("--held", action="store_true",
                        help="the sequencer's clock is held, so no word is read: the window's figures only")
    args = parser.parse_args(argv)
    if args.held and args.rom_table is not None:
        parser.error("--held takes the window table only, since a held sequencer reads no word")
    if not args.held and args.words is None:
        parser.error("the ROM table and the words file are needed, unless the sequencer's clock is --held")
    try:
        figures = window_figures(args.window) if args.held else measure(args.window, args.rom_table, args.words)
    except ValueError as error:
        print(f"coexist: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "read_errors" else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
