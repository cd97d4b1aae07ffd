import struct
import subprocess
import sys

import klayout.db as kdb
import pytest

from etalon import build
from etalon.analysis import layout_plot

SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def quad(tmp_path_factory):
    root = tmp_path_factory.mktemp("quad")
    assert build.main(["quad", "--gds", str(root), "--netlists", str(root)]) == 0
    return root / "quad.gds"


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == SIGNATURE and head[12:16] == b"IHDR"
    return struct.unpack(">II", head[16:24])


# PLOTS OF THE QUAD

def test_quad_at_requested_size(tmp_path, quad, capsys):
    png = tmp_path / "quad.png"
    assert layout_plot.main([str(quad), str(png), "--width", "640", "--height", "480"]) == 0
    assert png_size(png) == (640, 480)
    assert b"tEXtDescription\0python -m etalon.analysis.layout_plot" in png.read_bytes()
    assert "etalon.analysis.layout_plot" in capsys.readouterr().out


def test_quad_at_default_size(tmp_path, quad):
    png = tmp_path / "quad.png"
    assert layout_plot.main([str(quad), str(png)]) == 0
    width, height = png_size(png)
    assert width == layout_plot.SIDE and height < width
    assert png.stat().st_size < 400_000


# FAILURES

def test_missing_gds_fails(tmp_path):
    png = tmp_path / "absent.png"
    run = subprocess.run([sys.executable, "-m", "etalon.analysis.layout_plot", str(tmp_path / "absent.gds"), str(png)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no such layout" in run.stderr
    assert not png.exists()


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    assert layout_plot.main([str(gds), str(tmp_path / "garbled.png")]) == 2
    assert "not a readable layout" in capsys.readouterr().err


@pytest.mark.parametrize("names", [[], ["left", "right"]], ids=["none", "two"])
def test_top_cells_other_than_one_fail(tmp_path, capsys, names):
    layout = kdb.Layout()
    for name in names:
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    gds = tmp_path / "tops.gds"
    layout.write(str(gds))
    assert layout_plot.main([str(gds), str(tmp_path / "tops.png")]) == 2
    assert f"{len(names)} top cells, expected one" in capsys.readouterr().err


def test_missing_layer_properties_fail(tmp_path, quad, capsys):
    png = tmp_path / "quad.png"
    assert layout_plot.main([str(quad), str(png), "--layers", str(tmp_path / "nokit.lyp")]) == 2
    assert "no such layer properties file" in capsys.readouterr().err
    assert not png.exists()


@pytest.mark.parametrize("root", ["nokit", None])
def test_wrong_kit_root_fails(tmp_path, quad, capsys, monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    assert layout_plot.main([str(quad), str(tmp_path / "quad.png")]) == 2
    assert "layer properties" in capsys.readouterr().err
