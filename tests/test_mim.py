import os
import tomllib
from pathlib import Path

import gdstk
import pytest

from etalon import netlist, tech
from etalon.analysis import deck
from etalon.cell import Cell
from etalon.primitives import mim

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "mim.toml").read_text())["drawn"]


def gds_mims(path):
    """Width and length of every MIM in the top cell, read by gdstk."""
    top = gdstk.read_gds(str(path)).top_level()
    assert len(top) == 1
    sizes = []
    for polygon in top[0].get_polygons(layer=tech.MIM[0], datatype=tech.MIM[1]):
        assert len(polygon.points) == 4
        (x0, y0), (x1, y1) = polygon.bounding_box()
        sizes.append((round(x1 - x0, 6), round(y1 - y0, 6)))
    return sorted(sizes)


def netlist_mims(path, name):
    sizes = []
    for element in netlist.read(path)[name].elements:
        assert element.model == tech.CMIM
        w = netlist.spice_number(element.params["w"]) * 1e6
        l = netlist.spice_number(element.params["l"]) * 1e6
        sizes.append((round(w, 6), round(l, 6)))
    return sorted(sizes)


# GDS READ BACK

@pytest.mark.parametrize("name", ["mim", "mim_couple", "mim_tank"])
def test_built_mim_reads_back(built, name):
    gds, spice = built[name]
    assert gds_mims(gds) == netlist_mims(spice, name)
    assert len(gds_mims(gds)) == 1


@pytest.mark.parametrize("case", CASES, ids=lambda case: case["name"])
def test_case_reads_back(tmp_path, case):
    cell = mim.build("case", {"w": case["w"], "l": case["l"]})
    cell.write_gds(tmp_path / "mim_case.gds")
    cell.write_spice(tmp_path / "mim_case.spice")
    assert gds_mims(tmp_path / "mim_case.gds") == [(case["w"], case["l"])]
    assert netlist_mims(tmp_path / "mim_case.spice", "mim_case") == [(case["w"], case["l"])]


def test_drawn_boxes():
    cell = Cell("c", ["PLUS", "MINUS"], "tests")
    drawn = mim.draw(cell, 10.0, 20.0, 6.0, 3.0, "PLUS", "MINUS", name="7")
    assert drawn.mim == (10.0, 20.0, 16.0, 23.0)
    assert drawn.bottom == (10.0 - tech.MIM_C, 20.0 - mim.BOTTOM_REACH, 16.0 + tech.MIM_C, 23.0 + tech.MIM_C)
    x0, y0, x1, y1 = drawn.box
    for part in (drawn.top, drawn.bottom, drawn.mim):
        assert x0 <= part[0] and y0 <= part[1] and part[2] <= x1 and part[3] <= y1
    assert [element.line() for element in cell.subckt.elements] == ["XC7 PLUS MINUS cap_cmim w=6u l=3u"]


# BENCH AGAINST THE HAND VALUE

def bench_deck(folder, cells):
    """benches/mim.sp with the kit's typical MIM models and the committed netlists of cells."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    title, *body = (ROOT / "benches" / "mim.sp").read_text().splitlines()
    head = [title, f".lib {models / 'cornerCAP.lib'} cap_typ"]
    head += [f".include {ROOT / 'netlist' / cell}.spice" for cell in cells]
    path = Path(folder) / "mim_bench.sp"
    path.write_text("\n".join(head + body) + "\n")
    return path


def test_bench_matches_hand_value(tmp_path):
    raw = deck.run(bench_deck(tmp_path, ["mim", "mim_couple", "mim_tank"]), tmp_path, "mim_tt")
    values = deck.read(raw, ["unit_ff", "couple_pf", "tank_ff"])
    sizes = mim.load()
    unit = mim.capacitance(sizes["unit"]["w"], sizes["unit"]["l"])
    couple = mim.capacitance(sizes["couple"]["w"], sizes["couple"]["l"]) / 1000
    tank = mim.capacitance(sizes["tank"]["w"], sizes["tank"]["l"])
    assert values["unit_ff"][0] == pytest.approx(unit, rel=1e-3)
    assert values["couple_pf"][0] == pytest.approx(couple, rel=1e-3)
    assert values["tank_ff"][0] == pytest.approx(tank, rel=1e-3)


def test_hand_value():
    # 1.5 fF/um2 over 23.04 um2 and 40 aF/um over 19.2 um
    assert mim.capacitance(4.8, 4.8) == pytest.approx(35.328)
    assert mim.capacitance(2.4, 4.8) == pytest.approx(17.856)


def test_bench_without_a_cell_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="no rawfile"):
        deck.run(bench_deck(tmp_path, ["mim"]), tmp_path, "mim_missing")


def test_reach_north_puts_the_strip_above():
    cell = Cell("c", ["PLUS", "MINUS"], "tests")
    south = mim.draw(cell, 0.0, 0.0, 6.0, 6.0, "PLUS", "MINUS", name="S")
    north = mim.draw(cell, 20.0, 0.0, 6.0, 6.0, "PLUS", "MINUS", name="N", reach="north", reach_length=1.5)
    assert south.bottom[1] == pytest.approx(-mim.BOTTOM_REACH) and south.bottom[3] == pytest.approx(6.0 + tech.MIM_C)
    assert north.bottom[1] == pytest.approx(-tech.MIM_C) and north.bottom[3] == pytest.approx(7.5)


@pytest.mark.parametrize("change, message", [
    ({"reach": "east"}, "reaches south or north, not 'east'"),
    ({"reach_length": 1.045}, "reach of 1.045 um is under 1.05 um"),
])
def test_reach_out_of_range_stops(change, message):
    with pytest.raises(ValueError, match=message):
        mim.draw(Cell("c", ["PLUS", "MINUS"], "tests"), 0.0, 0.0, 6.0, 6.0, "PLUS", "MINUS", **change)
