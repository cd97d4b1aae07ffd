from collections import Counter

import gdstk
import pytest

from etalon import netlist, tech
from etalon.checks.gdsnets import Nets, read_top

TEXT_LAYERS = set(tech.TEXT_OF.values())


def labels(path):
    top = gdstk.read_gds(str(path)).top_level()
    assert len(top) == 1
    return sorted(label.text for label in top[0].labels if (label.layer, label.texttype) in TEXT_LAYERS)


@pytest.mark.parametrize("name", ["quad", "guard_ring", "rbias", "mim", "mim_couple", "mim_tank", "mirror", "capbank", "bias"])
def test_ports_equal_labels(built, name):
    gds, spice = built[name]
    subckt = netlist.read(spice)[name]
    assert sorted(subckt.ports) == labels(gds)


def test_quad_devices_read_back_from_gds(built):
    gds, spice = built["quad"]
    drawn = Counter()
    sizes = {}
    nets = Nets(read_top(gds))
    assert not nets.shorts
    for finger in nets.fingers():
        drawn[finger.net] += 1
        sizes.setdefault(finger.net, set()).add((finger.w, finger.l))

    wanted = Counter()
    for element in netlist.read(spice)["quad"].elements:
        assert element.model == tech.NMOS_LV
        gate = element.nets[1]
        ng = int(element.params["ng"])
        w = netlist.spice_number(element.params["w"]) * 1e6
        l = netlist.spice_number(element.params["l"]) * 1e6
        wanted[gate] += ng
        assert sizes[gate] == {(round(w / ng, 6), round(l, 6))}, gate
    assert drawn == wanted
    assert {net for net in wanted if net.startswith("G")} == {"G0", "G90", "G180", "G270"}
    assert all(drawn[f"G{phase}"] == 20 for phase in (0, 90, 180, 270))


def test_guard_ring_has_no_gate(built):
    gds, _ = built["guard_ring"]
    assert Nets(read_top(gds)).fingers() == []


def test_guard_ring_marks_one_substrate_tie(built):
    gds, spice = built["guard_ring"]
    assert netlist.read(spice)["guard_ring"].elements == []
    cdl = [line for line in spice.with_suffix(".cdl").read_text().splitlines() if line and line[0] not in "*."]
    assert len(cdl) == 1 and cdl[0].split()[:4] == ["RTIE", "VSS", "sub!", tech.PTAP]

    top = gdstk.read_gds(str(gds)).top_level()[0]
    def region(spec):
        return gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == spec], [], "or")
    substrate, activ = region(tech.SUBSTRATE), region(tech.ACTIV)
    assert not gdstk.boolean(substrate, activ, "xor")
    area = sum(p.area() for p in activ)
    params = dict(word.split("=") for word in cdl[0].split()[4:])
    assert netlist.spice_number(params["A"]) * 1e12 == pytest.approx(area)
    texts = [label for label in top.labels if (label.layer, label.texttype) == tech.TEXT]
    assert [label.text for label in texts] == ["sub!"]
    assert any(p.contain(texts[0].origin) for p in substrate)


@pytest.mark.parametrize("name", ["quad", "rbias", "mim", "mirror", "capbank", "bias"])
def test_no_other_cell_marks_a_tie(built, name):
    top = gdstk.read_gds(str(built[name][0])).top_level()[0]
    assert not [p for p in top.get_polygons() if (p.layer, p.datatype) == tech.SUBSTRATE]
