import tomllib
from pathlib import Path

import gdstk
import pytest

from etalon import tech
from etalon.primitives import mos, quad
from etalon.checks import centroid
from etalon.checks.gdsnets import GdsError

CASES = tomllib.loads((Path(__file__).parent / "cases" / "centroid.toml").read_text())


def draw_row(path, case):
    """A row of fingers, each poly tied by a contact to a labelled Metal1 pad."""
    row = list(CASES["row"])
    if "swap" in case:
        a, b = case["swap"]
        row[a], row[b] = row[b], row[a]
    shift = {index: nm / 1000 for index, nm in case.get("shift", [])}
    pitch, w, l = CASES["pitch"], CASES["w"], CASES["l"]
    cell = gdstk.Cell("row")
    cell.add(gdstk.rectangle((-0.4, 0), (len(row) * pitch, w), layer=1, datatype=0))
    for index, letter in enumerate(row):
        x = index * pitch + shift.get(index, 0.0)
        net = "VSS" if letter == "-" else letter
        cell.add(gdstk.rectangle((x, -0.18), (x + l, w + 0.5), *tech.GATPOLY))
        cell.add(gdstk.rectangle((x + 0.015, w + 0.3), (x + 0.115, w + 0.4), *tech.CONT))
        cell.add(gdstk.rectangle((x, w + 0.25), (x + l, w + 0.45), *tech.METAL1))
        cell.add(gdstk.Label(net, (x + l / 2, w + 0.35), layer=tech.METAL1_TEXT[0], texttype=tech.METAL1_TEXT[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))


@pytest.mark.parametrize("case", CASES["case"], ids=[case["name"] for case in CASES["case"]])
def test_synthetic_rows(tmp_path, case):
    path = tmp_path / "row.gds"
    draw_row(path, case)
    result = centroid.check(path, CASES["nets"])
    assert result.passed == (case["expect"] == "pass")
    assert result.worst.offset * 1000 == pytest.approx(case["worst_nm"], abs=0.01)
    if "worst" in case:
        assert result.worst.net == case["worst"]


def test_built_quad_is_centred(built):
    gds, _ = built["quad"]
    result = centroid.check(gds, ["G0", "G90", "G180", "G270"])
    assert result.passed
    assert result.worst.offset < 1e-6


def test_quad_with_swapped_units_fails(tmp_path):
    pattern = quad.centroid_pattern(5)
    assert pattern[0] != pattern[1]
    swapped = [pattern[1], pattern[0], *pattern[2:]]
    cell = quad.draw(quad.load(), swapped, "tests")
    path = tmp_path / "swapped.gds"
    cell.write_gds(path)
    result = centroid.check(path, ["G0", "G90", "G180", "G270"])
    assert not result.passed
    # two fingers of ten move by one unit pitch of two fingers
    unit = 2 * (quad.load()["l"] + mos.SD_INNER)
    assert result.worst.offset == pytest.approx(2 * unit / 10, abs=1e-4)
    assert {result.worst.net} <= {"G0", "G90"}


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GdsError, match="no such layout"):
        centroid.check(tmp_path / "none.gds", ["A"])
    assert centroid.main([str(tmp_path / "none.gds"), "--nets", "A"]) == 2


def test_garbled_gds_fails(tmp_path, built):
    gds, _ = built["quad"]
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[: len(gds.read_bytes()) // 2])
    text = tmp_path / "text.gds"
    text.write_text("this is not a stream file\n")
    for path in (cut, text):
        with pytest.raises(GdsError):
            centroid.check(path, ["G0"])
        assert centroid.main([str(path), "--nets", "G0"]) == 2


def test_absent_device_net_fails(tmp_path):
    path = tmp_path / "row.gds"
    draw_row(path, {})
    with pytest.raises(GdsError, match="no gate of C"):
        centroid.check(path, ["A", "C"])


def test_cli_verdicts(tmp_path, capsys):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    draw_row(good, {})
    draw_row(bad, {"shift": [[1, 55]]})
    assert centroid.main([str(good), "--nets", "A", "B"]) == 0
    assert centroid.main([str(bad), "--nets", "A", "B"]) == 1
    assert "FAIL worst A 5.50 nm" in capsys.readouterr().out
