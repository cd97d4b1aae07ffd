from pathlib import Path

import pytest

from etalon.measure import rom
from etalon.measure.spectrum import read_table
from readback import measure, printed

CASE = Path(__file__).resolve().parent / "cases" / "rom"
TABLE = CASE / "clean.dat"
WORDS = CASE / "clean.words"

# Both cells' word lines pass 0.5 V at 0.5 ns (word 0) and 20.5 ns (word 1). The last sense
# output that each word switches passes it at 1.5 ns (rom word 0), 22 ns (rom word 1) and 2.5 ns
# (rom_checker word 0), so the slowest read is rom_checker's word 0.
READ_NS = 2.0


def figures(table=TABLE, words=WORDS):
    run = rom.read_run(table, words)
    taken = rom.reads(run)
    return rom.read_errors(run, taken), rom.read_ns(run, taken)


def errors(table=TABLE, words=WORDS):
    run = rom.read_run(table, words)
    return rom.read_errors(run, rom.reads(run))


# VARIANTS

def table_with(path, changes=None, leave_out=(), until=None):
    """clean.dat with values changed at the given times in ns, columns left out, or rows cut."""
    columns = read_table(TABLE)
    rows = {round(moment * 1e9): index for index, moment in enumerate(columns["time"])}
    for name, values in (changes or {}).items():
        for moment, value in values.items():
            columns[name][rows[moment]] = value
    for name in leave_out:
        del columns[name]
    count = len(columns["time"]) if until is None else rows[until] + 1
    lines = [" ".join(columns)] + [" ".join(f"{column[index]:.9g}" for column in columns.values()) for index in range(count)]
    path.write_text("\n".join(lines) + "\n")
    return path


def words_with(path, replace=None, leave_out=()):
    """clean.words with some lines replaced or left out."""
    lines = [(replace or {}).get(line, line) for line in WORDS.read_text().splitlines() if line not in leave_out]
    path.write_text("\n".join(lines) + "\n")
    return path


def hamming(first, second):
    return sum(one != other for one, other in zip(first, second))


# ERRORS

def test_clean_case():
    assert figures() == (0, pytest.approx(READ_NS, abs=1e-9))


@pytest.mark.parametrize("line, flipped", [("rom 0 10", "rom 0 11"), ("rom 1 01", "rom 1 11"), ("rom_checker 1 11", "rom_checker 1 01")])
def test_one_flipped_bit_reads_one_error(tmp_path, line, flipped):
    assert errors(words=words_with(tmp_path / "flipped.words", {line: flipped})) == 1


@pytest.mark.parametrize("cell, first, second", [("rom", "10", "01"), ("rom_checker", "00", "11")])
def test_swapped_words_read_twice_their_distance(tmp_path, cell, first, second):
    swap = {f"{cell} 0 {first}": f"{cell} 0 {second}", f"{cell} 1 {second}": f"{cell} 1 {first}"}
    assert errors(words=words_with(tmp_path / "swapped.words", swap)) == 2 * hamming(first, second)


def test_word_lines_swapped_inside_a_cell_read_twice_their_distance(tmp_path):
    # rom raises word line 1 while the sequencer selects word 0, and word line 0 for word 1. Its
    # two words are each other's complement, so its sense outputs and outputs trade places.
    columns = read_table(TABLE)
    times = [round(moment * 1e9) for moment in columns["time"]]
    swap = {}
    for kind in ("wl", "so", "q"):
        swap[f"{kind}_rom_0"] = dict(zip(times, columns[f"{kind}_rom_1"]))
        swap[f"{kind}_rom_1"] = dict(zip(times, columns[f"{kind}_rom_0"]))
    run = rom.read_run(table_with(tmp_path / "decoded.dat", swap), WORDS)
    assert rom.read_errors(run, rom.reads(run)) == 2 * hamming("10", "01")


def test_outputs_are_read_after_the_hold(tmp_path):
    # q_rom_1 falls between 7 and 10 ns, after word 0's latch closes and before its read at 20.5 ns
    table = table_with(tmp_path / "leak.dat", {"q_rom_1": {10: 0, 20: 0, 21: 0, 22: 0, 23: 0}})
    assert errors(table) == 1


# READ TIME

@pytest.mark.parametrize("changes, slowest", [
    ({}, READ_NS),
    ({"so_rom_0": {2: 0, 3: 0.5}}, 2.5),
    ({"so_rom_1": {22: 0, 23: 0, 24: 0.5}}, 3.5),
], ids=["second cell", "first cell first word", "first cell second word"])
def test_read_ns_takes_the_slowest_read(tmp_path, changes, slowest):
    assert figures(table_with(tmp_path / "slow.dat", changes))[1] == pytest.approx(slowest, abs=1e-9)


def test_missing_via_reads_one_error_and_leaves_read_ns_to_the_rest(tmp_path):
    stuck = {moment: 0 for moment in (22, 23, 24, 25, 26, 27)}
    table = table_with(tmp_path / "open.dat", {"so_rom_1": stuck, "q_rom_1": {moment: 1 for moment in (24, 25, 26, 27, 30, 45)}})
    assert figures(table) == (1, pytest.approx(READ_NS, abs=1e-9))


def test_output_low_without_its_sense_output_fails(tmp_path):
    table = table_with(tmp_path / "stuck.dat", {"so_rom_1": {moment: 0 for moment in (22, 23, 24, 25, 26, 27)}})
    with pytest.raises(ValueError, match="q_rom_1 reads 0, but so_rom_1 does not rise"):
        figures(table)


def test_no_bit_reading_zero_fails(tmp_path):
    columns = read_table(TABLE)
    high = {round(moment * 1e9): 1 for moment in columns["time"]}
    names = [name for name in columns if name.startswith("q_")]
    with pytest.raises(ValueError, match="no bit reads 0"):
        figures(table_with(tmp_path / "high.dat", {name: high for name in names}))


def test_bitline_time_from_the_bitlines(tmp_path):
    # each bitline falls through 0.5 V where its sense output rises, so the slowest is the same read
    columns = read_table(TABLE)
    times = [round(moment * 1e9) for moment in columns["time"]]
    names = [name for name in columns if name.startswith("so_")]
    table = table_with(tmp_path / "bitlines.dat")
    lines = table.read_text().splitlines()
    lines[0] += " " + " ".join(name.replace("so_", "bl_") for name in names)
    for index in range(len(times)):
        lines[index + 1] += " " + " ".join(f"{1 - columns[name][index]:.9g}" for name in names)
    table.write_text("\n".join(lines) + "\n")
    assert printed(measure("rom", table, WORDS)) == {"read_errors": 0, "read_ns": READ_NS, "bitline_ns": READ_NS}

    lines[0] = lines[0].replace(" bl_rom_checker_1", " spare")
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no column bl_rom_checker_1"):
        figures(table)


# FILES

def test_missing_files_fail(tmp_path):
    with pytest.raises(ValueError, match="no such table"):
        figures(table=tmp_path / "none.dat")
    with pytest.raises(ValueError, match="no such words file"):
        figures(words=tmp_path / "none.words")


@pytest.mark.parametrize("line", ["rom 0 1O", "rom zero 10", "rom 0", "rom 0 10 11"])
def test_garbled_words_line_fails(tmp_path, line):
    words = words_with(tmp_path / "garbled.words", {"rom 0 10": line})
    with pytest.raises(ValueError, match="garbled.words line 2: not CELL WORD BITS"):
        figures(words=words)


def test_garbled_table_line_fails(tmp_path):
    table = tmp_path / "garbled.dat"
    table.write_text(TABLE.read_text().replace("22e-09 1 ", "22e-09 l ", 1))
    with pytest.raises(ValueError, match="garbled.dat line 13: not a finite number"):
        figures(table)


def test_word_given_twice_fails(tmp_path):
    words = tmp_path / "twice.words"
    words.write_text(WORDS.read_text() + "rom 0 10\n")
    with pytest.raises(ValueError, match="word 0 of rom given twice"):
        figures(words=words)


@pytest.mark.parametrize("name", ["q_rom_1", "so_rom_checker_0", "wl_rom_1", "wsel1", "latch", "vdd"])
def test_missing_column_fails(tmp_path, name):
    with pytest.raises(ValueError, match=f"no column {name}"):
        figures(table_with(tmp_path / "short.dat", leave_out=[name]))


def test_cell_missing_from_words_fails(tmp_path):
    words = words_with(tmp_path / "less.words", leave_out=["rom_checker 0 00", "rom_checker 1 11"])
    with pytest.raises(ValueError, match="less.words: no words of rom_checker"):
        figures(words=words)


def test_cell_missing_from_table_fails(tmp_path):
    names = [name for name in read_table(TABLE) if "rom_checker" in name]
    with pytest.raises(ValueError, match="less.dat: no columns of rom_checker"):
        figures(table_with(tmp_path / "less.dat", leave_out=names))


def test_word_missing_from_words_fails(tmp_path):
    with pytest.raises(ValueError, match="less.words: no word 1 of rom"):
        figures(words=words_with(tmp_path / "less.words", leave_out=["rom 1 01"]))


def test_word_line_that_never_rises_fails(tmp_path):
    table = table_with(tmp_path / "low.dat", {"wl_rom_1": {moment: 0 for moment in (21, 22, 23, 24, 25, 26, 27)}})
    with pytest.raises(ValueError, match="wl_rom_1 never rises"):
        figures(table)


def test_two_word_selects_up_fail(tmp_path):
    with pytest.raises(ValueError, match="wsel0 and wsel1 up as the latch closes at 5.500 ns"):
        figures(table_with(tmp_path / "both.dat", {"wsel1": {4: 1, 5: 1, 6: 1}}))


def test_two_word_lines_up_fail(tmp_path):
    with pytest.raises(ValueError, match="wl_rom_0 and wl_rom_1 up as the latch closes at 5.500 ns"):
        figures(table_with(tmp_path / "both.dat", {"wl_rom_1": {4: 1, 5: 1, 6: 1}}))


def test_table_cut_before_the_last_read_fails(tmp_path):
    with pytest.raises(ValueError, match="before the read of the latch closing at 25.500 ns"):
        figures(table_with(tmp_path / "cut.dat", until=30))


# COMMAND LINE

def test_cli_prints_figures():
    assert printed(measure("rom", TABLE, WORDS)) == {"read_errors": 0, "read_ns": READ_NS}


def test_cli_fails_on_bad_input(tmp_path):
    garbled = tmp_path / "garbled.words"
    garbled.write_text("rom 0 10\nrom one 01\n")
    for table, words in [(tmp_path / "none.dat", WORDS), (TABLE, tmp_path / "none.words"), (TABLE, garbled)]:
        result = measure("rom", table, words)
        assert result.returncode != 0
        assert result.stdout == ""
        assert len(result.stderr.splitlines()) == 1
