import os
from collections import Counter
from pathlib import Path

import pytest

from etalon import netlist, tech
from etalon.analysis import deck
from etalon.primitives import mirror
from readback import gate_sizes

ROOT = Path(__file__).resolve().parent.parent


def params(**change):
    values = mirror.load(ROOT / "design" / "mirror.toml")
    values.update(change)
    return values


# PLAN

def test_reference_sits_in_the_middle_rows_at_the_centre_slot():
    layout = mirror.plan(params())
    assert layout.units % 2 == 1
    assert layout.reference == [(2, 33), (3, 33)]
    assert layout.rows * layout.units == 2 * 201


@pytest.mark.parametrize("change, message", [
    ({"reference_fingers": 3}, "3 reference fingers"),
    ({"reference_fingers": 0}, "0 reference fingers"),
    ({"rows": 5}, "cannot sit in the middle rows of 5"),
    ({"rows": 4}, "402 units of the mirror level do not fill 4 equal rows"),
    ({"rows": 2, "ratio": 199}, "200 units per row leave no centre slot"),
    ({"ratio": 0}, "ratio 0 is under 1"),
])
def test_plan_out_of_range_stops(change, message):
    with pytest.raises(ValueError, match=message):
        mirror.plan(params(**change))


@pytest.mark.parametrize("change, message", [
    ({"tail_current": 12.1}, "bus, both sides carries 12.1 mA, over its limit of 12 mA"),
    ({"tie_width": 0.85}, "tie strip, to both ends carries 0.875 mA, over its limit of 0.85 mA"),
])
def test_current_just_past_a_limit_stops(change, message):
    with pytest.raises(ValueError, match=message):
        mirror.check_currents(params(**change))


def test_current_at_the_limit_builds():
    mirror.check_currents(params(tail_current=12.0))


@pytest.mark.parametrize("change, message", [
    ({"l": 0.125}, "gate length 0.125 um is under the kit's minimum"),
    ({"cascode_w": 0.145}, "under the kit's minimum of 0.15 um"),
])
def test_device_out_of_range_stops(change, message):
    with pytest.raises(ValueError, match=message):
        mirror.build(params(**change))


# VIEWS

def test_devices_read_back_from_gds(built):
    gds, spice = built["mirror"]
    wanted = Counter()
    for element in netlist.read(spice)["mirror"].elements:
        if element.model != tech.NMOS_LV:
            continue
        ng = int(element.params["ng"])
        w = netlist.spice_number(element.params["w"]) * 1e6 / ng
        l = netlist.spice_number(element.params["l"]) * 1e6
        wanted[(round(w, 4), round(l, 4))] += ng
    assert gate_sizes(gds) == wanted
    design = params()
    assert wanted[(design["w"], design["l"])] == (design["ratio"] + 1) * design["reference_fingers"] + 2 * design["rows"]


def test_cascode_gates_are_the_cascode_port_and_the_reference_is_a_diode(built):
    _, spice = built["mirror"]
    elements = {e.name: e for e in netlist.read(spice)["mirror"].elements}
    assert not [e for e in elements.values() if e.model != tech.NMOS_LV]
    for name in ("XMCREF", "XMCOUT"):
        assert elements[name].nets[1] == mirror.CASCODE
    assert elements["XMREF"].nets[1] == "IREF" and elements["XMCREF"].nets[0] == "IREF"


# RATIO AGAINST THE DRAWN WIDTHS

DECK = """* mirror ratio at tt against the drawn widths
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.include {netlist}
.include {bias}
XDUT iref cascode out 0 mirror
XBIAS vdd gate cascode 0 bias
VVDD vdd 0 1.2
IREF vdd sense 50u
VSENSE sense iref 0
VOUT out 0 0.3
.control
pre_osdi {osdi}/psp103.osdi
pre_osdi {osdi}/r3_cmc.osdi
set num_threads=1
dc vout 0.3 1.0 0.7
let ratio = -i(vout) / i(vsense)
write
quit
.endc
.end
"""


def ratios(folder, spice):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    path = Path(folder) / "ratio.sp"
    path.write_text(DECK.format(models=kit / "models", osdi=kit / "osdi", netlist=spice,
                                bias=ROOT / "netlist" / "bias.spice"))
    return deck.read(deck.run(path, folder, "ratio"), ["ratio"])["ratio"]


def drawn_ratio(spice):
    elements = {e.name: e for e in netlist.read(spice)["mirror"].elements}
    width = {name: netlist.spice_number(elements[name].params["w"]) for name in ("XMOUT", "XMREF")}
    return width["XMOUT"] / width["XMREF"]


def test_ratio_at_tt_follows_the_drawn_widths(tmp_path):
    spice = ROOT / "netlist" / "mirror.spice"
    drawn = drawn_ratio(spice)
    assert drawn == pytest.approx(200)
    simulated = ratios(tmp_path, spice)
    assert len(simulated) == 2
    assert simulated == pytest.approx([drawn, drawn], rel=0.03)


def test_ratio_check_sees_a_halved_output(tmp_path):
    text = (ROOT / "netlist" / "mirror.spice").read_text()
    line = next(l for l in text.splitlines() if l.startswith("XMOUT "))
    halved = line.replace("w=1920u", "w=960u").replace("ng=800", "ng=400")
    assert halved != line
    spice = tmp_path / "halved.spice"
    spice.write_text(text.replace(line, halved))
    simulated = ratios(tmp_path, spice)
    assert simulated != pytest.approx([200, 200], rel=0.03)
    assert drawn_ratio(spice) == pytest.approx(100)
