import os
from pathlib import Path

import pytest

from etalon import netlist, tech
from etalon.analysis import deck
from etalon.cell import Cell
from etalon.primitives import resistor

ROOT = Path(__file__).resolve().parents[1]

# Kit figures for the hand estimate: sheet resistance per res corner, head resistance rzspec / w
# at each end, and the model's width offset (6 nm in weff and 6 nm more as xw of res_rppd).
SHEET = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
RZSPEC = 35e-6                   # ohm m
DELTA_W = 0.012                  # um


def params(**change):
    values = resistor.load(ROOT / "design" / "rbias.toml")
    values.update(change)
    return values


def hand(w, l, segments, sheet):
    return segments * (sheet * l / (w + DELTA_W) + 2 * RZSPEC / (w * 1e-6))


# RANGES

@pytest.mark.parametrize("change, message", [
    ({"w": 0.495}, r"rppd width 0.495 um is under 0.5 um \(rule Rppd.a\)"),
    ({"l": 0.495}, r"rppd length 0.495 um is under 0.5 um \(rule Rppd.e\)"),
    ({"w": 0.502}, "rppd width 0.502 um is off the 0.005 um grid"),
    ({"l": 4.652}, "rppd length 4.652 um is off the 0.005 um grid"),
    ({"segments": 0}, "0 segments: a resistor needs at least one"),
    ({"segments": -1}, "-1 segments"),
    ({"segments": 2.5}, "segment count 2.5 is not a whole number"),
    ({"segments": True}, "segment count True is not a whole number"),
    ({"ring_margin": 0.335}, r"ring margin 0.335 um is under 0.34 um"),
    ({"ring_margin": 0.502}, "ring margin 0.502 um is off the 0.005 um grid"),
])
def test_out_of_range_stops_the_resistor(change, message):
    with pytest.raises(ValueError, match=message):
        resistor.build(params(**change))


@pytest.mark.parametrize("change", [
    {"w": 0.5, "l": 0.5, "segments": 1},
    {"segments": 1},
    {"segments": 5},
    {"w": 2.0, "l": 0.5},
    {"ring_margin": 0.34},
])
def test_edge_values_build(change):
    cell = resistor.build(params(**change))
    cell.check_ports()
    assert len(cell.subckt.elements) == params(**change)["segments"]


def test_unnamed_resistor_stops():
    with pytest.raises(ValueError, match="needs a name"):
        resistor.draw(Cell("top", ["A", "B"], "tests"), 0.0, 0.0, 0.5, 1.0, 2, "A", "B", name="")


# DRAWN BOX AND TERMINALS

@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_box_holds_everything_and_terminals_sit_at_the_ends(segments):
    cell = Cell("top", ["A", "B"], "tests")
    drawn = resistor.draw(cell, 1.0, 2.0, 0.5, 3.0, segments, "A", "B")
    bbox = cell.top.bbox()
    assert drawn.box == pytest.approx((bbox.left * tech.DBU, bbox.bottom * tech.DBU,
                                       bbox.right * tech.DBU, bbox.top * tech.DBU))
    assert drawn.box[:2] == (1.0, 2.0)
    width, height = resistor.size(0.5, 3.0, segments)
    assert drawn.box[2] - drawn.box[0] == pytest.approx(width)
    assert drawn.box[3] - drawn.box[1] == pytest.approx(height)

    centre = (drawn.box[1] + drawn.box[3]) / 2
    assert drawn.plus[3] < centre
    # an odd count ends at the upper heads, an even one back at the lower heads
    assert (drawn.minus[1] > centre) == (segments % 2 == 1)
    assert drawn.minus[2] == pytest.approx(drawn.box[2] - resistor.SIDE)
    metal = cell.layer(tech.METAL1)
    boxes = [(s.box.left * tech.DBU, s.box.bottom * tech.DBU, s.box.right * tech.DBU, s.box.top * tech.DBU)
             for s in cell.top.shapes(metal).each()]
    assert drawn.plus in [pytest.approx(b) for b in boxes]


@pytest.mark.parametrize("segments", [1, 4])
def test_polyres_covers_each_body_alone(segments):
    cell = Cell("top", ["A", "B"], "tests")
    resistor.draw(cell, 0.0, 0.0, 0.5, 3.0, segments, "A", "B")

    def boxes(spec):
        return sorted((s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.top.shapes(cell.layer(spec)).each())

    polyres = boxes(tech.POLYRES)
    salblock = boxes(tech.SALBLOCK)[0]
    poly = boxes(tech.GATPOLY)
    assert len(polyres) == segments
    for marker, strip in zip(polyres, poly):
        assert (marker[0], marker[2]) == (strip[0], strip[2])
        assert (marker[1], marker[3]) == (salblock[1], salblock[3])
        assert (marker[3] - marker[1]) * tech.DBU == pytest.approx(3.0)
        assert strip[1] < marker[1] and strip[3] > marker[3]


def test_netlist_lines():
    cell = Cell("top", ["A", "B", "SUB"], "tests")
    resistor.draw(cell, 0.0, 0.0, 0.5, 4.65, 3, "A", "B", body="SUB", name="bias")
    assert cell.subckt.text().splitlines()[1:-1] == [
        "XRbias0 A bias_1 SUB rppd w=0.5u l=4.65u b=0",
        "XRbias1 bias_1 bias_2 SUB rppd w=0.5u l=4.65u b=0",
        "XRbias2 bias_2 B SUB rppd w=0.5u l=4.65u b=0",
    ]


def test_committed_netlist_has_no_multiplier():
    elements = netlist.read(ROOT / "netlist" / "rbias.spice")["rbias"].elements
    assert len(elements) == params()["segments"]
    assert all("m" not in element.params for element in elements)


# VALUE AGAINST THE HAND ESTIMATE

DECK = """* rbias against the hand estimate
.lib {models}/cornerRES.lib {corner}
.include {netlist}
Vplus plus 0 0.1
Vminus minus 0 0
Xdut plus minus 0 rbias
.control
pre_osdi {osdi}/r3_cmc.osdi
set num_threads=1
op
let r = (v(plus) - v(minus)) / i(vminus)
write
quit
.endc
.end
"""


def measured(folder, corner, spice=ROOT / "netlist" / "rbias.spice"):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    path = Path(folder) / f"{corner}.sp"
    path.write_text(DECK.format(models=kit / "models", osdi=kit / "osdi", corner=corner, netlist=spice))
    raw = deck.run(path, folder, corner)
    return float(deck.read(raw, ["r"])["r"][0])


def estimate(corner):
    design = params()
    return hand(design["w"], design["l"], design["segments"], SHEET[corner])


@pytest.mark.parametrize("corner", ["res_typ", "res_bcs", "res_wcs"])
def test_value_matches_hand_estimate(tmp_path, corner):
    assert measured(tmp_path, corner) == pytest.approx(estimate(corner), rel=0.001)


@pytest.mark.parametrize("fault", ["lost segment", "w and l exchanged"])
def test_faulty_netlist_misses_hand_estimate(tmp_path, fault):
    text = (ROOT / "netlist" / "rbias.spice").read_text()
    lines = text.splitlines()
    if fault == "lost segment":
        last = max(index for index, line in enumerate(lines) if line.startswith("XR"))
        previous = lines[last - 1].split()[2]
        lines[last - 1] = lines[last - 1].replace(f" {previous} ", " MINUS ")
        del lines[last]
    else:
        lines = [line.replace("w=", "W=").replace("l=", "w=").replace("W=", "l=") for line in lines]
    spice = tmp_path / "faulty.spice"
    spice.write_text("\n".join(lines) + "\n")
    assert measured(tmp_path, "res_typ", spice) != pytest.approx(estimate("res_typ"), rel=0.001)
