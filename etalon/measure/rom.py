import argparse
import bisect
import re
import sys
from pathlib import Path

from etalon.measure.spectrum import read_table

# Outputs are read this long after the latch closes: 5 ns into the next precharge, when every
# sense output has fallen again, so a latch that leaks reads wrong.
HOLD = 15e-9

COLUMN = re.compile(r"(wl|bl|so|q)_(\w+)_([0-9]+)")
SELECT = re.compile(r"wsel([0-9]+)")
WORD_LINE = re.compile(r"([^\s#]+)\s+([0-9]+)\s+([01]+)")


# FILES

def read_words(path):
    """{cell: {word: bits}} of a words file, each word's bits as written, the highest bit first."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no such words file: {path}")
    words = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = WORD_LINE.fullmatch(text)
        if not match:
            raise ValueError(f"{path} line {number}: not CELL WORD BITS: {text!r}")
        cell, word, bits = match[1], int(match[2]), match[3]
        if word in words.setdefault(cell, {}):
            raise ValueError(f"{path} line {number}: word {word} of {cell} given twice")
        words[cell][word] = bits
    if not words:
        raise ValueError(f"{path}: no words")
    for cell, programmed in words.items():
        if len({len(bits) for bits in programmed.values()}) > 1:
            raise ValueError(f"{path}: the words of {cell} differ in width")
    return words


def read_run(table, words_path, cells=None):
    """The run's waveforms by cell, held against the words file: each cell's word lines,
    sense outputs and outputs, keyed by word or bit. Given cells, only those are held, and the
    other cells of the words file and of the table are left out."""
    words = read_words(words_path)
    if cells is not None:
        for cell in cells:
            if cell not in words:
                raise ValueError(f"{words_path}: no words of {cell}")
        words = {cell: words[cell] for cell in cells}
    columns = read_table(table)
    for name in ("time", "vdd", "latch"):
        if name not in columns:
            raise ValueError(f"{table}: no column {name}")
    time = columns["time"]
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise ValueError(f"{table}: time does not increase at sample {index} ({time[index]:.9g} s)")
    vdd = sum(columns["vdd"]) / len(columns["vdd"])
    if not vdd > 0:
        raise ValueError(f"{table}: vdd is {vdd:.6g} V")

    # the sequencer's word selects, which name the word that each read must hold
    selects = {int(match[1]): values for name, values in columns.items() if (match := SELECT.fullmatch(name))}
    for word in sorted({word for programmed in words.values() for word in programmed}):
        if word not in selects:
            raise ValueError(f"{table}: no column wsel{word}")

    # columns by cell
    held = {}
    for name, values in columns.items():
        if match := COLUMN.fullmatch(name):
            kind, cell, index = match[1], match[2], int(match[3])
            if cells is None or cell in words:
                held.setdefault(cell, {"wl": {}, "bl": {}, "so": {}, "q": {}})[kind][index] = values
    for cell in held:
        if cell not in words:
            raise ValueError(f"{words_path}: no words of {cell}, which {table} holds")
    for cell, programmed in words.items():
        if cell not in held:
            raise ValueError(f"{table}: no columns of {cell}")
        width = len(next(iter(programmed.values())))
        wanted = {"wl": set(programmed), "so": set(range(width)), "q": set(range(width))}
        if any(waves["bl"] for waves in held.values()):
            wanted["bl"] = set(range(width))
        for kind, indices in wanted.items():
            found = set(held[cell][kind])
            if absent := sorted(indices - found):
                raise ValueError(f"{table}: no column {kind}_{cell}_{absent[0]}")
            if extra := sorted(found - indices):
                what = "word" if kind == "wl" else "bit"
                raise ValueError(f"{words_path}: no {what} {extra[0]} of {cell}, whose {kind}_{cell}_{extra[0]} {table} holds")

    return {"table": table, "words": words, "time": time, "level": vdd / 2, "latch": columns["latch"],
            "selects": selects, "cells": held}


# WAVEFORMS

def crossings(time, values, level, rising=True):
    """Times where values pass through level, rising or falling, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < level <= after if rising else before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


# READS

def reads(run):
    """[(cell, word, word line, latch close, sample time)] of every read.

    The word is the one that the sequencer selects as the latch closes, and the word line the
    cell's own that is up then; they differ where the cell decodes its selects wrong."""
    time, level, table = run["time"], run["level"], run["table"]
    closes = crossings(time, run["latch"], level, rising=False)
    if not closes:
        raise ValueError(f"{table}: latch never falls through VDD/2")
    selected = []
    for close in closes:
        up = [word for word, values in sorted(run["selects"].items()) if value_at(time, values, close) > level]
        if len(up) != 1:
            named = " and ".join(f"wsel{word}" for word in up) or "no word select"
            raise ValueError(f"{table}: {named} up as the latch closes at {close * 1e9:.3f} ns")
        selected.append(up[0])
    found = []
    for cell, waves in run["cells"].items():
        for word, values in sorted(waves["wl"].items()):
            if not crossings(time, values, level):
                raise ValueError(f"{table}: wl_{cell}_{word} never rises through VDD/2")
        taken = set()
        for close, word in zip(closes, selected):
            sample = close + HOLD
            if sample > time[-1]:
                raise ValueError(f"{table} ends at {time[-1] * 1e9:.3f} ns, before the read of the latch "
                                 f"closing at {close * 1e9:.3f} ns")
            up = [word for word, values in sorted(waves["wl"].items()) if value_at(time, values, close) > level]
            if len(up) != 1:
                named = " and ".join(f"wl_{cell}_{word}" for word in up) or "no word line"
                raise ValueError(f"{table}: {named} up as the latch closes at {close * 1e9:.3f} ns")
            if word not in run["words"][cell]:
                raise ValueError(f"{table}: wsel{word} is up at {close * 1e9:.3f} ns, but {cell} has no word {word}")
            found.append((cell, word, up[0], close, sample))
            taken.add(word)
        if unread := sorted(set(run["words"][cell]) - taken):
            raise ValueError(f"{table}: word {unread[0]} of {cell} is selected at no close of the latch")
    return found


def read_bits(run, cell, sample):
    """{bit: "0" or "1"} of the cell's outputs at the sample time, against VDD/2."""
    time, level = run["time"], run["level"]
    return {bit: "1" if value_at(time, values, sample) > level else "0" for bit, values in run["cells"][cell]["q"].items()}


def read_errors(run, taken):
    """Bits that read other than programmed, over every read."""
    errors = 0
    for cell, word, _, _, sample in taken:
        bits = run["words"][cell][word]
        errors += sum(read != bits[len(bits) - 1 - bit] for bit, read in read_bits(run, cell, sample).items())
    return errors


def read_ns(run, taken, kind="so"):
    """Word line rise to the last rise of a sense output among the bits that read 0, the
    greatest over every read, in ns. A bit that reads 1 is left to read_errors. With kind "bl",
    the same to the last bitline's fall."""
    time, level, table = run["time"], run["level"], run["table"]
    rising = kind == "so"
    edge = "rise" if rising else "fall"
    slowest = None
    for cell, _, line, close, sample in taken:
        waves = run["cells"][cell]
        starts = [moment for moment in crossings(time, waves["wl"][line], level) if moment < close]
        if not starts:
            raise ValueError(f"{table}: wl_{cell}_{line} is up from the start, not risen for the latch "
                             f"closing at {close * 1e9:.3f} ns")
        start = starts[-1]
        for bit, read in read_bits(run, cell, sample).items():
            if read == "1":
                continue
            rises = [moment for moment in crossings(time, waves[kind][bit], level, rising) if start < moment <= sample]
            if not rises:
                raise ValueError(f"{table}: q_{cell}_{bit} reads 0, but {kind}_{cell}_{bit} does not {edge} through "
                                 f"VDD/2 between the rise of wl_{cell}_{line} at {start * 1e9:.3f} ns and "
                                 f"{sample * 1e9:.3f} ns")
            delay = rises[0] - start
            slowest = delay if slowest is None else max(slowest, delay)
    if slowest is None:
        raise ValueError(f"{table}: no bit reads 0, so no sense output switches")
    return slowest * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etalon.measure.rom",
                                     description="Bits read wrong and word line to sense output time of the ROM bench.")
    parser.add_argument("table", type=Path)
    parser.add_argument("words", type=Path)
    args = parser.parse_args(argv)
    try:
        run = read_run(args.table, args.words)
        taken = reads(run)
        print(f"read_errors = {read_errors(run, taken)}")
        print(f"read_ns = {read_ns(run, taken):.6f}")
        if any(waves["bl"] for waves in run["cells"].values()):
            print(f"bitline_ns = {read_ns(run, taken, 'bl'):.6f}")
    except ValueError as error:
        print(f"rom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
