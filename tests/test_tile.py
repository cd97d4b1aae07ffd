import re
import shutil
import subprocess
from pathlib import Path

import pytest

from etalon import netlist, tech
from etalon.blocks import doubler, rom, tile
from etalon.measure import coexist
from etalon.measure.spectrum import read_table
from readback import check_port_labels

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
    assert elements["XMEMORY"].nets == rom.PORTS


def test_decap_is_the_row_of_mims_from_vdd_to_vss(built):
    _, spice = built["tile"]
    decap = params("decap")["decap"]
    mims = [element for element in netlist.read(spice)["tile"].elements if element.model == tech.CMIM]
    assert len(mims) == decap["count"]
    for element in mims:
        assert element.nets == ["VDD", "VSS"]
        assert netlist.spice_number(element.params["w"]) * 1e6 == pytest.approx(decap["w"])
        assert netlist.spice_number(element.params["l"]) * 1e6 == pytest.approx(decap["l"])


def test_every_port_labelled_on_metal_in_the_top_cell_and_no_placed_cell_labelled(built):
    gds, _ = built["tile"]
    check_port_labels(gds, "tile", tile.PORTS)


def test_vss_label_sits_on_the_tile_ring():
    cell = tile.build()
    metal, box = cell.labels["VSS"]
    assert metal == tech.METAL1
    outline = cell.top.dbbox()
    assert box[1] == pytest.approx(outline.bottom, abs=0.05)


# RAILS

@pytest.mark.parametrize("key, width, message", [
    ("trunk_width", 11.25, "VSS trunk, Metal4 carries 11.3 mA"),
    ("feed_width", 0.95, "VDD feed, Metal4 carries 1 mA"),
])
def test_rail_just_under_its_width_stops(key, width, message):
    with pytest.raises(ValueError, match=message):
        tile.build(params("layout", **{key: width}))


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
    and VDD against VSS at the ports is the supply less 2 (R i + L di/dt)."""
    columns = read_table(coexist_tt / "coexist.dat", ["time", "vdd", "supply"])
    time, supply = columns["time"], columns["supply"]
    step = time[1] - time[0]
    drop = [2 * PACKAGE_R * supply[index] + 2 * PACKAGE_L * (supply[index + 1] - supply[index - 1]) / (2 * step)
            for index in range(1, len(time) - 1)]
    port = [1.08 - value for value in drop]
    hand = (max(port) - min(port)) * 1e3
    measured = coexist.window_figures(coexist_tt / "coexist.dat")["vdd_bounce_mv"]
    assert hand == pytest.approx(measured, rel=0.1)
