import os
from collections import Counter
from pathlib import Path

import pytest

from etalon import netlist, tech
from etalon.analysis import deck
from etalon.primitives import mirror
from etalon.checks.gdsnets import Nets, read_top
from readback import gate_sizes

ROOT = Path(__file__).resolve().parent.parent


def params(**change):
    values = mirror.load(ROOT / "design" / "mirror.toml")
    values.update(change)
    return values


# PLAN

def test_reference_sits_at_the_centre_of_the_middle_row():
    layout = mirror.plan(params())
    assert (layout.rows, layout.units, layout.middle) == (5, 20, 2)
    gates, diffusions = layout.row(layout.middle)
    reference = diffusions.index(mirror.XREF)
    assert diffusions.count(mirror.XREF) == 1
    assert gates[reference - 1:reference + 1] == ["IREF", "VSS"]
    assert reference - 1 == len(gates) - 1 - reference
    for index in range(layout.rows):
        gates, diffusions = layout.row(index)
        assert diffusions[:2] == ["VSS", "VSS"] and diffusions[-2:] == ["VSS", "VSS"]
        assert len(diffusions) == len(gates) + 1


def test_output_fingers_are_the_ratio_over_the_rows():
    layout = mirror.plan(params())
    outputs = sum(row[1].count(mirror.XOUT) for row in map(layout.row, range(layout.rows)))
    assert 2 * outputs == 200


@pytest.mark.parametrize("change, message", [
    ({"rows": 4}, "4 rows leave no middle row"),
    ({"rows": 3}, "200 output fingers do not fill 3 rows"),
    ({"ratio": 190}, "19 units per row cannot sit evenly"),
    ({"ratio": 1}, "ratio 1 is under 2"),
])
def test_plan_out_of_range_stops(change, message):
    with pytest.raises(ValueError, match=message):
        mirror.plan(params(**change))


@pytest.mark.parametrize("change, message", [
    ({"tail_current": 11.41}, "XOUT bus carries 11.4 mA, over its limit of 11.4 mA"),
    ({"tail_current": 12.01, "xout_width": 7.0}, "VSS buses, both sides carries 12 mA, over its limit of 12 mA"),
    ({"strap_width": 0.94}, "XOUT strap carries 1.88 mA, over its limit of 1.88 mA"),
    ({"cascode_fingers": 36}, "cascode column carries 0.628 mA, over its limit of 0.6 mA"),
    ({"tie_width": 0.37}, "tie strip, to both ends carries 1.13 mA, over its limit of 1.11 mA"),
])
def test_current_just_past_a_limit_stops(change, message):
    with pytest.raises(ValueError, match=message):
        mirror.check_currents(params(**change))


def test_current_at_the_limits_builds():
    mirror.check_currents(params(tail_current=11.4))
    mirror.check_currents(params(strap_width=0.945))
    mirror.check_currents(params(cascode_fingers=38))


@pytest.mark.parametrize("change, message", [
    ({"l": 0.125}, "gate length 0.125 um is under the kit's minimum"),
    ({"cascode_w": 0.145}, "under the kit's minimum of 0.15 um"),
    ({"cascode_fingers": 41}, "41 cascode fingers"),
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
    assert sum(wanted.values()) <= 260


def drains(gds):
    """The gates of the mirror level on IREF, grouped by the net of their drain, traced with gdstk."""
    nets = Nets(read_top(gds))
    diffusions = [(index, shape.bounding_box()) for index, shape in enumerate(nets.shapes["diff"])]
    groups, sizes, off = {}, Counter(), []
    for finger in nets.fingers():
        x0, y0, x1, y1 = finger.box
        sides = [index for index, ((a, b), (c, d)) in diffusions
                 if b < y1 and d > y0 and (abs(c - x0) < 1e-4 or abs(a - x1) < 1e-4)]
        assert len(sides) == 2, finger
        named = [nets.net("diff", index) for index in sides]
        if finger.net == "VSS":
            off.append((finger, named))
        if finger.net != "IREF":
            continue
        drain = [index for index, name in zip(sides, named) if name != "VSS"]
        key = nets.root("diff", drain[0]) if drain else "dummy"
        groups.setdefault(key, []).append(finger)
        sizes[(finger.w, finger.l)] += 1
    return groups, sizes, off


def test_matched_fingers_read_back_at_one_width_and_a_count_of_200(built):
    gds, _ = built["mirror"]
    design = params()
    groups, sizes, off = drains(gds)
    counts = sorted(len(fingers) for key, fingers in groups.items() if key != "dummy")
    assert counts == [1, design["ratio"]]
    assert counts[1] / counts[0] == 200
    assert sizes == {(design["w"], design["l"]): design["ratio"] + 1 + 2 * design["rows"]}

    # the finger beside the reference is held off, its gate on VSS
    assert len(off) == 1
    finger, named = off[0]
    assert finger.net == "VSS" and (finger.w, finger.l) == (design["w"], design["l"])
    assert named.count("VSS") == 1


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
    halved = line.replace("w=3200u", "w=1600u").replace("ng=200", "ng=100")
    assert halved != line
    spice = tmp_path / "halved.spice"
    spice.write_text(text.replace(line, halved))
    simulated = ratios(tmp_path, spice)
    assert simulated != pytest.approx([200, 200], rel=0.03)
    assert drawn_ratio(spice) == pytest.approx(100)
