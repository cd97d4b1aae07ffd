import tomllib
from pathlib import Path

import gdstk
import pytest

from etalon import tech
from etalon.checks import rbody
from etalon.checks.gdsnets import GdsError
from etalon.netlist import Subckt, write

CASES = tomllib.loads((Path(__file__).parent / "cases" / "rbody.toml").read_text())
PITCH = 1.0


def draw_row(path, case, turned=False):
    """Straight segments side by side, each poly running 0.5 um past its own SalBlock at both ends.

    A turned row has x and y exchanged, so that its segments run along x.
    """
    w, l, count = CASES["w"], CASES["l"], CASES["segments"]
    longer = {index: nm / 1000 for index, nm in case.get("longer", [])}
    wider = {index: nm / 1000 for index, nm in case.get("wider", [])}
    indices = [index for index in range(count + case.get("extra", 0)) if index != case.get("drop")]
    cell = gdstk.Cell("row")

    def add(layer, x0, y0, x1, y1):
        corners = ((y0, x0), (y1, x1)) if turned else ((x0, y0), (x1, y1))
        cell.add(gdstk.rectangle(*corners, *layer))

    for index in indices:
        x = index * PITCH
        width = w + wider.get(index, 0.0)
        add(tech.GATPOLY, x, -0.5, x + width, l + 0.6)
        add(tech.SALBLOCK, x - 0.2, 0, x + width + 0.2, l + longer.get(index, 0.0))
    last = max(indices) + 1
    add(tech.PSD, -0.4, -0.7, last * PITCH, l + 0.8)
    add(tech.EXTBLOCK, -0.4, -0.7, last * PITCH, l + 0.8)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))


def write_netlist(path, name="row", count=None, params=None):
    subckt = Subckt(name, ["A", "B", "VSS"])
    count = CASES["segments"] if count is None else count
    nodes = ["A", *[f"n{index}" for index in range(1, count)], "B"]
    for index in range(count):
        subckt.resistor(f"S{index}", nodes[index], nodes[index + 1], "VSS", tech.RPPD, CASES["w"], CASES["l"])
        if params:
            subckt.elements[-1].params.update(params)
    write(path, [subckt], "tests")


@pytest.fixture
def spice(tmp_path):
    path = tmp_path / "row.spice"
    write_netlist(path)
    return path


@pytest.mark.parametrize("turned", [False, True], ids=["upright", "turned"])
@pytest.mark.parametrize("case", CASES["case"], ids=[case["name"] for case in CASES["case"]])
def test_synthetic_rows(tmp_path, spice, case, turned):
    gds = tmp_path / "row.gds"
    draw_row(gds, case, turned)
    if case["expect"] == "pass":
        result = rbody.check(gds, spice)
    else:
        with pytest.raises(rbody.Mismatch) as caught:
            rbody.check(gds, spice)
        result = caught.value.result
    assert result.passed == (case["expect"] == "pass")
    assert result.worst.error * 1000 == pytest.approx(case["worst_nm"], abs=0.01)
    if "worst" in case:
        assert round(result.worst.body.box[1 if turned else 0] / PITCH) == case["worst"]


def test_built_rbias_matches_its_netlist(built):
    gds, spice = built["rbias"]
    result = rbody.check(gds, spice)
    assert result.drawn == result.wanted == 4
    assert result.worst.error < 1e-6


def test_cli_verdicts(tmp_path, spice, capsys):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    draw_row(good, {})
    draw_row(bad, {"longer": [[0, 10]]})
    assert rbody.main([str(good), str(spice)]) == 0
    assert rbody.main([str(bad), str(spice)]) == 1
    assert "FAIL worst XRS" in capsys.readouterr().out
    short = tmp_path / "short.gds"
    draw_row(short, {"drop": 2})
    assert rbody.main([str(short), str(spice)]) == 1
    assert "2 rppd bodies drawn for 3 in the netlist" in capsys.readouterr().out


def test_missing_gds_fails(tmp_path, spice):
    with pytest.raises(GdsError, match="no such layout"):
        rbody.check(tmp_path / "none.gds", spice)
    assert rbody.main([str(tmp_path / "none.gds"), str(spice)]) == 2


def test_garbled_gds_fails(tmp_path, spice):
    good = tmp_path / "good.gds"
    draw_row(good, {})
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[: len(good.read_bytes()) // 2])
    text = tmp_path / "text.gds"
    text.write_text("this is not a stream file\n")
    for path in (cut, text):
        with pytest.raises(GdsError):
            rbody.check(path, spice, cell="row")
        assert rbody.main([str(path), str(spice), "--cell", "row"]) == 2


def test_missing_or_garbled_netlist_fails(tmp_path):
    gds = tmp_path / "row.gds"
    draw_row(gds, {})
    with pytest.raises(rbody.NetlistError, match="no such netlist"):
        rbody.check(gds, tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt row A B VSS\nthis is not an element\n.ends row\n")
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt row A B VSS\nXRS0 A B VSS rppd w=0.5u l=4u b=0\n")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(256)))
    for path in (garbled, cut, binary):
        with pytest.raises(rbody.NetlistError):
            rbody.check(gds, path)
        assert rbody.main([str(gds), str(path)]) == 2


@pytest.mark.parametrize("params, message", [
    ({"m": "2"}, "carries m=2"),
    ({"b": "1"}, "is bent"),
    ({"l": "4q"}, "not a SPICE number"),
])
def test_unusable_instances_fail(tmp_path, params, message):
    gds, spice = tmp_path / "row.gds", tmp_path / "row.spice"
    draw_row(gds, {})
    write_netlist(spice, params=params)
    with pytest.raises(rbody.NetlistError, match=message):
        rbody.check(gds, spice)


def test_netlist_without_rppd_fails(tmp_path):
    gds, spice = tmp_path / "row.gds", tmp_path / "row.spice"
    draw_row(gds, {})
    write_netlist(spice, count=0)
    with pytest.raises(rbody.NetlistError, match="holds no rppd"):
        rbody.check(gds, spice)
    write_netlist(spice, name="other")
    with pytest.raises(rbody.NetlistError, match="no subcircuit row"):
        rbody.check(gds, spice)


def test_bent_or_open_body_fails(tmp_path, spice):
    bent = gdstk.Cell("row")
    bent.add(gdstk.rectangle((0, -0.5), (0.5, 4.5), *tech.GATPOLY))
    bent.add(gdstk.rectangle((0, 3.5), (2.0, 4.0), *tech.GATPOLY))
    bent.add(gdstk.rectangle((-0.2, 0), (2.2, 4.0), *tech.SALBLOCK))
    bent.add(gdstk.rectangle((-0.4, -0.7), (2.4, 4.7), *tech.PSD))
    open_end = gdstk.Cell("row")
    open_end.add(gdstk.rectangle((0, -0.5), (0.5, 3.0), *tech.GATPOLY))
    open_end.add(gdstk.rectangle((-0.2, 0), (0.7, 4.0), *tech.SALBLOCK))
    open_end.add(gdstk.rectangle((-0.4, -0.7), (0.9, 4.7), *tech.PSD))
    for cell, message in ((bent, "not a rectangle"), (open_end, "not at two opposite ends")):
        path = tmp_path / "odd.gds"
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(str(path))
        with pytest.raises(GdsError, match=message):
            rbody.check(path, spice)
