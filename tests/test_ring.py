import shutil
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from etalon import tech
from etalon.primitives import guard_ring, quad
from etalon.checks import ring

RING_WIDTH = {"quad": quad.load()["ring_width"], "guard_ring": guard_ring.load()["width"]}
CASES = tomllib.loads((Path(__file__).parent / "cases" / "ring.toml").read_text())["case"]


def edit(source, target, case):
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    activ = kdb.Region(top.shapes(layout.layer(*tech.ACTIV)))
    psd = kdb.Region(top.shapes(layout.layer(*tech.PSD)))
    pplus = (activ & psd).merged()
    box = pplus.bbox()

    if "cut" in case:
        cut = case["cut"]
        width = int(cut["width"] / tech.DBU)
        x = box.left + int(cut["at"] * box.width()) - width // 2
        band = kdb.Box(x, box.bottom - 1000, x + width, box.bottom + int(RING_WIDTH[case["cell"]] / tech.DBU))
        for name in cut["layers"]:
            index = layout.layer(*getattr(tech, name))
            shapes = kdb.Region(top.shapes(index)) - kdb.Region(band)
            top.shapes(index).clear()
            top.shapes(index).insert(shapes)
    if case.get("island"):
        x, y = box.right + 2000, box.bottom
        top.shapes(layout.layer(*tech.ACTIV)).insert(kdb.Box(x, y, x + 1000, y + 1000))
        top.shapes(layout.layer(*tech.GATPOLY)).insert(kdb.Box(x + 400, y - 200, x + 530, y + 1200))
    for name in case.get("strip", []):
        top.shapes(layout.layer(*getattr(tech, name))).clear()
    layout.write(str(target))


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_ring_cases(tmp_path, built, case):
    source, _ = built[case["cell"]]
    target = tmp_path / "edited.gds"
    if any(key in case for key in ("cut", "island", "strip")):
        edit(source, target, case)
    else:
        shutil.copy(source, target)
    result = ring.check(target)
    assert result.passed == (case["expect"] == "pass"), result.faults
    if "says" in case:
        assert any(case["says"] in fault for fault in result.faults), result.faults


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ring.RingError, match="no such layout"):
        ring.check(tmp_path / "none.gds")
    assert ring.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("this is not a stream file\n")
    with pytest.raises(ring.RingError):
        ring.check(path)
    assert ring.main([str(path)]) == 2


def test_cli_verdicts(tmp_path, built, capsys):
    assert ring.main([str(built["quad"][0])]) == 0
    target = tmp_path / "gap.gds"
    edit(built["quad"][0], target, CASES[2])
    assert ring.main([str(target)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_contact_pitch_of_a_sparse_ring():
    from etalon.cell import Cell

    def contacts(pitch):
        cell = Cell("ring", ["VSS"], "test")
        guard_ring.draw(cell, (0.0, 0.0, 40.0, 20.0), 2.0, pitch)
        return sorted((round(box.left * tech.DBU, 3), round(box.bottom * tech.DBU, 3))
                      for box in (shape.box for shape in cell.top.shapes(cell.layer(tech.CONT)).each()))

    dense, sparse = contacts(guard_ring.CONT_PITCH), contacts(2.0)
    assert len(sparse) < len(dense) / 5
    bottom = [x for x, y in sparse if y < 0]
    assert all(b - a == pytest.approx(2.0) for a, b in zip(bottom, bottom[1:]))
    with pytest.raises(ValueError, match="contact pitch 0.3 um is under 0.34 um"):
        contacts(0.3)
