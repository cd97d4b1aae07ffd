import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from etalon import netlist, tech
from etalon.blocks import doubler, rom, tile
from etalon.cell import Cell
from etalon.checks.gdsnets import PRECISION
from etalon.primitives import mirror
from etalon.measure import coexist
from etalon.measure.spectrum import read_table
from readback import check_port_labels, top_shapes

ROOT = Path(__file__).resolve().parent.parent
PACKAGE_L, PACKAGE_R = 1e-9, 0.5            # each pin of benches/coexist.sp


def params(section, **change):
    values = tile.load(ROOT / "design" / "tile.toml")
    values[section] = {**values[section], **change}
    return values


# PORTS AND VIEWS

def test_ports_are_the_stage_and_the_rom_on_one_supply(built):
    _, spice = built["tile"]
    cell = netlist.read(spice)["tile"]
    assert cell.ports == tile.PORTS
    assert set(cell.ports) == set(doubler.PORTS) | set(rom.PORTS)
    # the ROM's outputs and the stage's code inputs are ports of their own
    assert not {f"Q{bit}" for bit in range(8)} & {f"TUNE{bit}" for bit in range(4)}
    elements = {element.name: element for element in cell.elements}
    assert elements["XSTAGE"].nets == doubler.PORTS
    assert elements["XMEMORY"].nets == ["VDD_ROM" if port == "VDD" else port for port in rom.PORTS]


def test_rom_runs_on_its_own_rail_behind_an_rppd(built):
    _, spice = built["tile"]
    supply = params("rom_supply")["rom_supply"]
    resistors = [element for element in netlist.read(spice)["tile"].elements if element.model == tech.RPPD]
    assert len(resistors) == 1
    assert resistors[0].nets == ["VDD_ROM", "VDD", "VSS"]
    assert netlist.spice_number(resistors[0].params["w"]) * 1e6 == pytest.approx(supply["w"])
    assert netlist.spice_number(resistors[0].params["l"]) * 1e6 == pytest.approx(supply["l"])


@pytest.mark.parametrize("section, plus", [("decap", "VDD"), ("rom_decap", "VDD_ROM")])
def test_decaps_are_mims_from_their_rail_to_vss(built, section, plus):
    _, spice = built["tile"]
    decap = params(section)[section]
    count = decap["count"] if section == "decap" else decap["columns"] * decap["rows"]
    mims = [element for element in netlist.read(spice)["tile"].elements
            if element.model == tech.CMIM and element.nets[0] == plus]
    assert len(mims) == count
    for element in mims:
        assert element.nets == [plus, "VSS"]
        assert netlist.spice_number(element.params["w"]) * 1e6 == pytest.approx(decap["w"])
        assert netlist.spice_number(element.params["l"]) * 1e6 == pytest.approx(decap["l"])


def test_every_port_labelled_on_metal_in_the_top_cell_and_no_placed_cell_labelled(built):
    gds, _ = built["tile"]
    check_port_labels(gds, "tile", tile.PORTS)


def test_vss_port_holds_the_tile_s_whole_vss_current(built):
    """The metal under the VSS label, read back with gdstk: the trunk's Metal4 at the lower edge,
    as wide as the trunk, and enough for every current that leaves the tile there at 125 C."""
    gds, _ = built["tile"]
    _, top, labels = top_shapes(gds)
    label = labels["VSS"]
    assert (label.layer, label.texttype) == tech.METAL4_TEXT
    pins = [polygon for polygon in top.get_polygons(layer=tech.METAL4_PIN[0], datatype=tech.METAL4_PIN[1])
            if polygon.contain(label.origin)]
    assert len(pins) == 1
    (x0, y0), (x1, y1) = pins[0].bounding_box()
    ring = top.get_polygons(layer=tech.METAL1[0], datatype=tech.METAL1[1])
    assert y0 == pytest.approx(min(polygon.bounding_box()[0][1] for polygon in ring), abs=1e-3)

    metal = top.get_polygons(layer=tech.METAL4[0], datatype=tech.METAL4[1])
    under = gdstk.boolean(metal, pins, "and", precision=PRECISION)
    area = sum(polygon.area() for polygon in under)
    assert area == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-6)      # the pin is wholly on metal
    width = x1 - x0
    assert width == pytest.approx(params("layout")["layout"]["trunk_width"])
    tail = float(mirror.load(ROOT / "design" / "mirror.toml")["tail_current"])
    whole = tile.vss_current(tail)
    assert whole == pytest.approx(tail + 2 * tile.FEED_CURRENT + 0.0525)
    assert width * tech.J_METAL2_TO_4 * tech.HOT_DERATING >= whole


def test_rom_supply_metal_is_nowhere_under_its_width(built):
    """Right of the VSS trunk, every Metal4 shape that holds more than one Via3 is a rail of the
    ROM's supply (the feed from the band to the rppd, and the VDD strap from the rppd over the
    ROM's track); none has a neck under the feed width that its check claims."""
    gds, _ = built["tile"]
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal = kdb.Region(top.shapes(layout.layer(*tech.METAL4))).merged()
    vias = kdb.Region(top.shapes(layout.layer(*tech.VIA3)))
    trunk = max((shape.bbox() for shape in top.shapes(layout.layer(*tech.METAL4_PIN)).each()), key=lambda box: box.width())
    rails = [kdb.Region(polygon) for polygon in metal.each()
             if polygon.bbox().left > trunk.right and vias.interacting(kdb.Region(polygon)).count() > 1]
    assert len(rails) == 2
    least = round(params("layout")["layout"]["feed_width"] / tech.DBU)
    for rail in rails:
        assert rail.width_check(least).is_empty()

    # the same test sees a neck: a notch that leaves 0.99 um across the strap
    strap = max(rails, key=lambda rail: vias.interacting(rail).count())
    box = strap.bbox()
    height = round(params("layout")["layout"]["rom_strap"] / tech.DBU)
    notch = kdb.Region(kdb.Box(box.center().x, box.bottom - 1000, box.center().x + 1000, box.bottom + height - 990))
    assert not (strap - notch).merged().width_check(least).is_empty()


# RAILS

@pytest.mark.parametrize("section, key, width, message", [
    ("layout", "trunk_width", 13.35, "VSS trunk, Metal4 carries 13.4 mA"),
    ("layout", "feed_width", 0.95, "VDD feed, Metal4 carries 1 mA"),
    ("layout", "rom_strap", 0.99, "ROM's VDD and VSS straps, Metal4 carries 1 mA"),
    ("rom_supply", "w", 1.66, "ROM's supply rppd carries 1 mA"),
])
def test_rail_just_under_its_width_stops(section, key, width, message):
    with pytest.raises(ValueError, match=message):
        tile.build(params(section, **{key: width}))


def test_rppd_just_wide_enough_builds():
    tile.build(params("rom_supply", w=1.67))


def test_too_few_via3_on_the_rom_s_tracks_stops():
    # a Via3 every 40 um leaves four on the ROM's VSS track, 0.8 mA at 125 C for its 1 mA
    with pytest.raises(ValueError, match="Via3 onto the ROM's VSS track carries 1 mA"):
        tile.build(params("rom_supply", via_pitch=40.0))


def test_rom_decap_larger_than_its_room_stops():
    with pytest.raises(ValueError, match="the ROM's decap of 2 by 3 MIMs"):
        tile.build(params("rom_decap", rows=3))


@pytest.mark.parametrize("width, stops", [(13.35, True), (13.36, False)])
def test_vss_port_check_reads_the_drawn_metal(width, stops):
    """The port's check measures the Metal4 under the port box, here a sheet with a notch that
    leaves width, against the tile's whole VSS current of 13.35 mA."""
    cell = Cell("port", ["VSS"], "test")
    cell.box(tech.METAL4, 0.0, 0.0, 20.0, 10.0)
    cell.box(tech.METAL4, 0.0, -5.0, width, 0.0)
    cell.box(tech.METAL4, width + 1.0, -5.0, 20.0, 0.0)
    port = (0.0, -2.0, 20.0, 0.0)
    crossing = tile._crossing(cell, tech.METAL4, port)
    assert crossing == pytest.approx(20.0 - 1.0)
    narrow = (0.0, -2.0, width, 0.0)
    assert tile._crossing(cell, tech.METAL4, narrow) == pytest.approx(width)
    def check():
        tile.check_port(cell, "VSS port, Metal4", tech.METAL4, narrow, tile.vss_current(11.3), tech.J_METAL2_TO_4)

    if stops:
        with pytest.raises(ValueError, match="VSS port, Metal4 carries 13.4 mA"):
            check()
    else:
        check()


def test_vss_port_check_on_no_metal_stops():
    cell = Cell("port", ["VSS"], "test")
    cell.box(tech.METAL4, 0.0, 0.0, 20.0, 10.0)
    with pytest.raises(ValueError, match="no metal under the port"):
        tile._crossing(cell, tech.METAL4, (30.0, -2.0, 40.0, 0.0))


def test_decap_row_longer_than_the_band_stops():
    with pytest.raises(ValueError, match="decap MIMs"):
        tile.build(params("decap", count=7))


# COEXIST BENCH ON THE SCHEMATIC

@pytest.fixture(scope="module")
def coexist_tt(tmp_path_factory):
    """The coexist deck at tt and 1.08 V on the tile's schematic, at its 10 ps step, to its end."""
    if not shutil.which("signoff"):
        raise AssertionError("no signoff on PATH")
    out = tmp_path_factory.mktemp("coexist")
    command = ["signoff", "sim", "signoff/tile.toml", "coexist", "--corner", "tt", "--at", "vdd=1.08",
               "--samples", "0", "--schematic", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / "coexist" / "tt_vdd_1.08"
    if result.returncode != 0 or not (folder / "post.log").is_file():
        raise AssertionError(f"signoff sim failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return folder


def test_deck_runs_to_its_end_at_10_ps(coexist_tt):
    table = read_table(coexist_tt / "coexist.dat", ["time"])
    assert table["time"][0] == pytest.approx(50e-9, abs=1e-15)
    assert table["time"][-1] == pytest.approx(210e-9, abs=1e-15)
    assert "Timestep too small" not in (coexist_tt / "run.log").read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", (coexist_tt / "post.log").read_text(), flags=re.M))
    assert int(figures["read_errors"]) == 0


def test_port_level_is_the_supply_less_both_pins_drop(coexist_tt):
    """The mean of VDD against VSS at the tile's ports is the supply less 1 ohm of package times
    the mean supply current that the run prints."""
    log = (coexist_tt / "run.log").read_text()
    idd = float(re.search(r"^idd_ma\s*=\s*(\S+)", log, flags=re.M).group(1)) * 1e-3
    port = float(re.search(r"^vdd_port_v\s*=\s*(\S+)", log, flags=re.M).group(1))
    assert 5e-3 < idd < 20e-3
    assert port == pytest.approx(1.08 - 2 * PACKAGE_R * idd, abs=0.1e-3)


def test_bounce_is_the_package_drop_of_the_supply_current(coexist_tt):
    """The tile reaches ground only through its two pins, so the current in each is the supply's,
    and VDD against VSS at the ports is the supply less 2 (R i + L di/dt).

    Every tile obeys that law, so this holds the measure's port bounce and the deck's wiring of
    the package, and nothing of the tile: a decap taken out or a rail drawn too thin still pass
    it. The tile's own figures are judged by the coexist runs on the extracted tile."""
    columns = read_table(coexist_tt / "coexist.dat", ["time", "vdd", "supply"])
    time, supply = columns["time"], columns["supply"]
    step = time[1] - time[0]
    drop = [2 * PACKAGE_R * supply[index] + 2 * PACKAGE_L * (supply[index + 1] - supply[index - 1]) / (2 * step)
            for index in range(1, len(time) - 1)]
    port = [1.08 - value for value in drop]
    hand = (max(port) - min(port)) * 1e3
    measured = coexist.window_figures(coexist_tt / "coexist.dat")["vdd_bounce_mv"]
    assert hand == pytest.approx(measured, rel=0.1)
