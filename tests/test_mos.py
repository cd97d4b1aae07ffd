import klayout.db as kdb
import pytest

from etalon import tech
from etalon.primitives import mos
from etalon.cell import Cell
from etalon.checks.gdsnets import Nets, read_top


def test_each_finger_takes_its_own_gate_net(tmp_path):
    gates = ["A", "A", "VSS", "A", "VSS", "VSS", "B"]
    cell = Cell("row", [], "tests")
    row = mos.draw_row(cell, "nmos", 1.0, 0.13, gates, ["S"] * (len(gates) + 1))
    for pad in row.pads:
        text = kdb.Text(pad.net, tech.dbu(pad.xc), tech.dbu(pad.y0 + 0.1))
        cell.top.shapes(cell.layer(tech.METAL1_TEXT)).insert(text)
    path = tmp_path / "row.gds"
    cell.write_gds(path)
    fingers = sorted(Nets(read_top(path)).fingers(), key=lambda finger: finger.x)
    assert [finger.net for finger in fingers] == gates


def test_row_counts_must_agree():
    with pytest.raises(ValueError, match="3 fingers need 4 diffusions, not 3"):
        mos.draw_row(Cell("row", [], "tests"), "nmos", 1.0, 0.13, ["A"] * 3, ["S"] * 3)
    with pytest.raises(ValueError, match="unknown device kind"):
        mos.draw_row(Cell("row", [], "tests"), "nfet", 1.0, 0.13, ["A"], ["S", "D"])
