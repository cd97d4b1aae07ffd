import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from etalon import netlist, tech
from etalon.blocks import rom
from etalon.checks.gdsnets import PRECISION, read_top
from readback import gate_sizes

ROOT = Path(__file__).resolve().parent.parent
DESIGN = tomllib.loads((ROOT / "design" / "rom.toml").read_text())


def expected_words(cell):
    """The words of design/rom.toml and of the pattern cells, written out bit by bit."""
    if cell == "rom":
        return [code | ((15 - code) << 4) for code in DESIGN["codes"]]
    return {"rom_zeros": [0, 0, 0, 0], "rom_ones": [255] * 4,
            "rom_checker": [0b01010101, 0b10101010] * 2,
            "rom_checker_inverse": [0b10101010, 0b01010101] * 2}[cell]


def read_words(gds):
    """The words of a built ROM, read with gdstk from its bit cells and the Via1 on their drains.

    A bit cell is a gate of the bit cell's w and l; its word is the rank of its row from the
    bottom and its bit the rank of its column from the left. Its drain is the Activ right of
    the gate."""
    top = read_top(gds)
    activ = [p for p in top.polygons if (p.layer, p.datatype) == tech.ACTIV]
    poly = [p for p in top.polygons if (p.layer, p.datatype) == tech.GATPOLY]
    vias = [p for p in top.polygons if (p.layer, p.datatype) == tech.VIA1]
    w, l = DESIGN["bit"]["w"], DESIGN["bit"]["l"]
    gates = []
    for gate in gdstk.boolean(activ, poly, "and", precision=PRECISION):
        (x0, y0), (x1, y1) = gate.bounding_box()
        if abs(y1 - y0 - w) < 1e-4 and abs(x1 - x0 - l) < 1e-4:
            gates.append((x0, y0, x1, y1))
    rows = sorted({round(g[1], 3) for g in gates})
    columns = sorted({round(g[0], 3) for g in gates})
    assert (len(rows), len(columns), len(gates)) == (rom.WORDS, rom.BITS, rom.WORDS * rom.BITS)

    words = [0] * rom.WORDS
    for x0, y0, x1, y1 in gates:
        word, bit = rows.index(round(y0, 3)), columns.index(round(x0, 3))
        drain = (x1, y0, x1 + 2 * l + 0.5, y1)
        held = any(drain[0] < (v.bounding_box()[0][0] + v.bounding_box()[1][0]) / 2 < drain[2]
                   and drain[1] < (v.bounding_box()[0][1] + v.bounding_box()[1][1]) / 2 < drain[3]
                   for v in vias)
        if not held:
            words[word] |= 1 << bit
    return words


# WORDS

@pytest.mark.parametrize("cell", rom.CELLS)
def test_words_read_back_from_the_layout(built, cell):
    gds, _ = built[cell]
    assert read_words(gds) == expected_words(cell)


def test_each_word_holds_its_code_and_complement():
    for word in rom.words("rom", DESIGN):
        assert (word >> 4) ^ (word & 0xF) == 0xF


def test_every_bitline_reads_both_values():
    for cell in rom.CELLS[3:]:
        words = rom.words(cell, DESIGN)
        assert all({(word >> bit) & 1 for word in words} == {0, 1} for bit in range(rom.BITS)), cell
    words = rom.words("rom", DESIGN)
    assert all({(word >> bit) & 1 for word in words} == {0, 1} for bit in range(rom.BITS))


def test_words_file_matches_the_design():
    lines = [line.split() for line in (ROOT / "netlist" / "rom.words").read_text().splitlines()
             if not line.startswith("#")]
    found = {(cell, int(word)): int(bits, 2) for cell, word, bits in lines}
    assert found == {(cell, index): word for cell in rom.CELLS
                     for index, word in enumerate(expected_words(cell))}


@pytest.mark.parametrize("codes", [[6, 5, 7], [6, 5, 7, 16], [6, 5, 7, -1]])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError, match="tuning codes"):
        rom.words("rom", dict(DESIGN, codes=codes))


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="no ROM cell"):
        rom.words("rom_nokit", DESIGN)


# DEVICES

def test_views_hold_the_same_devices(built):
    gds, spice = built["rom"]
    written = Counter()
    for element in netlist.read(spice)["rom"].elements:
        w = netlist.spice_number(element.params["w"]) * 1e6
        l = netlist.spice_number(element.params["l"]) * 1e6
        written[(round(w, 4), round(l, 4))] += 1
    assert gate_sizes(gds) == written
    assert sum(written.values()) == 146


def test_bit_cells_sit_on_word_lines_and_vss():
    cells = [e for e in netlist.read(ROOT / "netlist" / "rom.spice")["rom"].elements if e.name.startswith("XMBIT")]
    assert len(cells) == rom.WORDS * rom.BITS
    for element in cells:
        word, bit = map(int, element.name[5:].split("_"))
        drain, gate, source, bulk = element.nets
        assert (gate, source, bulk) == (f"WL{word}", "VSS", "VSS")
        zero = not (expected_words("rom")[word] >> bit) & 1
        assert drain == (f"BL{bit}" if zero else f"D{word}_{bit}")


def test_narrow_bit_cell_fails():
    params = dict(DESIGN, bit={"w": 0.3, "l": 0.13})
    with pytest.raises(ValueError, match="holds no Via1"):
        rom.build("rom", params)
