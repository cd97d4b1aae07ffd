import re
import tomllib
from pathlib import Path

import pytest

from etalon.primitives import guard_ring, mim, mos, quad
from etalon.cell import Cell


def params(**change):
    values = quad.load()
    values.update(change)
    return values


def row(w, l):
    return mos.draw_row(Cell("row", [], "tests"), "nmos", w, l, ["G", "G"], ["S", "D", "S"])


@pytest.mark.parametrize("w, l, message", [
    (0.145, 0.13, "under the kit's minimum of 0.15 um"),
    (0.295, 0.13, "under 0.3 um, the least that holds a source/drain contact"),
    (1.0, 0.125, "gate length 0.125 um is under the kit's minimum of 0.13 um"),
    (1.002, 0.13, "off the 0.005 um grid"),
])
def test_out_of_range_stops_the_row(w, l, message):
    with pytest.raises(ValueError, match=message):
        row(w, l)


def test_row_edge_values_build():
    row(0.30, 0.13)


@pytest.mark.parametrize("change, message", [
    ({"w": 0.145}, "under the kit's minimum of 0.15 um"),
    ({"l": 0.125}, "gate length 0.125 um is under the kit's minimum of 0.13 um"),
    ({"w": 1.55}, "leaves a source strap of 0.55 um, under the 0.555 um that a source pad needs"),
    ({"fingers": 9}, "9 fingers per device cannot be centred"),
    ({"fingers": 2}, "2 fingers per device cannot be centred"),
    ({"fingers": 0}, "0 fingers per device cannot be centred"),
])
def test_out_of_range_stops_the_quad(change, message):
    with pytest.raises(ValueError, match=message):
        quad.build(params(**change))


@pytest.mark.parametrize("change", [
    {"w": 1.555, "device_current": 0.5},
    {"l": 0.13},
    {"fingers": 4, "device_current": 1.0},
    {"fingers": 6, "device_current": 1.5},
    {"fingers": 14},
])
def test_edge_values_build(change):
    cell = quad.build(params(**change))
    units = int(params(**change)["fingers"]) // 2
    quad.check_pattern(list(cell.pattern), units)


def test_pattern_check_refuses_an_off_centre_pattern():
    pattern = quad.centroid_pattern(5)
    swapped = [pattern[1], pattern[0], *pattern[2:]]
    with pytest.raises(ValueError, match="off centre"):
        quad.check_pattern(swapped, 5)


def test_guard_ring_width_limit():
    values = guard_ring.load()
    with pytest.raises(ValueError, match="guard ring width 0.295 um is under 0.3 um"):
        guard_ring.build({**values, "width": 0.295})
    guard_ring.build({**values, "width": 0.30})


@pytest.mark.parametrize("change, message", [
    ({"drain_track_width": 1.4}, "drain track carries 2.83 mA, over its limit of 2.8 mA"),
    ({"drain_strip_width": 0.28, "fingers": 10}, "drain strip under the row carries 0.565 mA, over its limit of 0.56 mA"),
    ({"strap_margin": 1.1}, "source strap, Metal3 and Metal4 carries 11.3 mA, over its limit of 7.2 mA"),
    ({"device_current": 5.85}, "drain track carries 5.85 mA, over its limit of 5.8 mA"),
])
def test_current_past_the_limit_stops_the_quad(change, message):
    with pytest.raises(ValueError, match=message):
        quad.build(params(**change))


def test_currents_at_the_design_point():
    # 2.825 mA per device; a 2.9 um Metal3 track takes 5.8 mA, 3 um of Metal3 and Metal4 strap 12 mA
    quad.check_currents(quad.load(), 5)


def test_stacked_drain_strip_limit():
    # 0.26 um of Metal1 and Metal2 take 0.78 mA; 3.9 mA over five units is 0.78 mA, 3.95 mA is past it
    quad.check_currents({**params(), "device_current": 3.9, "drain_track_width": 2.0, "strap_margin": 0.0}, 5)
    with pytest.raises(ValueError, match="drain strip over the row, Metal1 and Metal2 carries 0.79 mA"):
        quad.check_currents({**params(), "device_current": 3.95, "drain_track_width": 2.0, "strap_margin": 0.0}, 5)


# MIM

MIM_CASES = tomllib.loads((Path(__file__).parent / "cases" / "mim.toml").read_text())


def mim_size(case):
    return {key: case[key] for key in ("w", "l") if key in case}


@pytest.mark.parametrize("case", MIM_CASES["refused"], ids=lambda case: case["name"])
def test_out_of_range_stops_the_mim(case):
    with pytest.raises(ValueError, match=re.escape(case["says"])):
        mim.build("unit", mim_size(case))


@pytest.mark.parametrize("case", MIM_CASES["drawn"], ids=lambda case: case["name"])
def test_mim_edge_values_build(case):
    mim.build("unit", mim_size(case))


def test_mim_draw_refuses_a_garbled_size():
    with pytest.raises(ValueError, match="MIM width '4.8' is not a length in um"):
        mim.draw(Cell("c", ["PLUS", "MINUS"], "tests"), 0.0, 0.0, "4.8", 4.8, "PLUS", "MINUS")


def test_mim_unknown_size_stops():
    with pytest.raises(ValueError, match=r"design/mim.toml has no table \[spare\]"):
        mim.build("spare")


@pytest.mark.parametrize("strip, message", [
    (0.155, "strip of 0.155 um does not cover its 0.16 um contacts"),
    (0.212, "strip of 0.212 um does not cover"),
])
def test_strip_out_of_range_stops_the_row(strip, message):
    with pytest.raises(ValueError, match=message):
        mos.draw_row(Cell("row", [], "tests"), "nmos", 1.0, 0.13, ["G", "G"], ["S", "D", "S"], strip=strip)


def test_narrow_strip_builds():
    mos.draw_row(Cell("row", [], "tests"), "nmos", 1.0, 0.13, ["G", "G"], ["S", "D", "S"], strip=0.16)
