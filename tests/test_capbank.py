import os
import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from etalon import netlist, tech
from etalon.analysis import deck
from etalon.checks import rbody
from etalon.primitives import capbank, mim

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "capbank.toml").read_text())
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURES = ["step_min_lsb", "c_off_ff", "span_pct", "rp_min_kohm"]


def params(**change):
    values = capbank.load(ROOT / "design" / "capbank.toml")
    values.update(change)
    return values


# RANGES

@pytest.mark.parametrize("case", CASES["refused"], ids=lambda case: case["name"])
def test_refused_parameters(case):
    change = {key: value for key, value in case.items() if key not in ("name", "says")}
    with pytest.raises(ValueError, match=case["says"]):
        capbank.build(params(**change), unit_source=ROOT / "design" / "mim.toml")


@pytest.mark.parametrize("case", CASES["built"], ids=lambda case: case["name"])
def test_edge_values_build(case):
    change = {key: value for key, value in case.items() if key != "name"}
    cell = capbank.build(params(**change), unit_source=ROOT / "design" / "mim.toml")
    cell.check_ports()
    assert Counter(bit for bit, _ in cell.units) == {0: 1, 1: 2, 2: 4, 3: 8}


# GDS READ BACK

def rectangles(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=0):
        assert len(polygon.points) == 4
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return boxes


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def fingers_across(diffusion, poly):
    """Width and length of every gate that crosses the diffusion, whichever way it runs."""
    x0, y0, x1, y1 = diffusion
    found = []
    for b in poly:
        if b[0] < x0 and b[2] > x1 and b[1] >= y0 and b[3] <= y1:
            found.append((round(x1 - x0, 4), round(b[3] - b[1], 4)))
        elif b[1] < y0 and b[3] > y1 and b[0] >= x0 and b[2] <= x1:
            found.append((round(y1 - y0, 4), round(b[2] - b[0], 4)))
    return found


def test_fingers_are_read_either_way():
    along_x = (-0.18, 0.34, 14.88, 0.47)
    along_y = (0.34, -0.18, 0.47, 14.88)
    short = (0.0, 0.34, 14.0, 0.47)
    assert fingers_across((0.0, 0.0, 14.7, 4.38), [along_x, short]) == [(14.7, 0.13)]
    assert fingers_across((0.0, 0.0, 4.38, 14.7), [along_y, short]) == [(14.7, 0.13)]


def drawn_units(path):
    """Each unit's bit, found from the GDS: the Via1 of its gate onto a labelled TUNE line."""
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    lines = {}
    for label in top.labels:
        if (label.layer, label.texttype) == tech.METAL2_TEXT and label.text.startswith("TUNE"):
            lines[label.text] = next(box for box in rectangles(top, tech.METAL2) if inside(label.origin, box))
    assert sorted(lines) == [f"TUNE{bit}" for bit in range(capbank.BITS)]
    via1 = rectangles(top, tech.VIA1)
    bits = []
    for reference in top.references:
        if reference.cell.name != "capbank_unit":
            continue
        (x0, y0), (x1, y1) = reference.bounding_box()
        found = {name for via in via1 for name, line in lines.items()
                 if y0 < via[1] < y1 and inside(((via[0] + via[2]) / 2, (via[1] + via[3]) / 2), line)}
        assert len(found) == 1, found
        bits.append(int(found.pop()[4:]))
    return library, Counter(bits)


def test_devices_read_back_per_bit(built):
    gds, spice = built["capbank"]
    library, bits = drawn_units(gds)
    cells = {cell.name: cell for cell in library.cells}
    unit = cells["capbank_unit"]
    design = params()
    size = mim.load(ROOT / "design" / "mim.toml")["unit"]

    # sizes drawn in one unit
    mims = sorted((round(b[2] - b[0], 4), round(b[3] - b[1], 4)) for b in rectangles(unit, tech.MIM))
    switch = [b for b in rectangles(unit, tech.ACTIV) if b[3] - b[1] > 1.0]
    assert len(switch) == 1
    drawn_fingers = Counter(fingers_across(switch[0], rectangles(unit, tech.GATPOLY)))

    # sizes written in the netlist
    subckts = netlist.read(spice)
    written_mims, written_fingers = [], Counter()
    for element in subckts["capbank_unit"].elements:
        if element.model == tech.CMIM:
            written_mims.append(tuple(round(netlist.spice_number(element.params[key]) * 1e6, 4) for key in ("w", "l")))
        elif element.model == tech.NMOS_LV:
            ng = int(element.params["ng"])
            w = netlist.spice_number(element.params["w"]) * 1e6 / ng
            written_fingers[(round(w, 4), round(netlist.spice_number(element.params["l"]) * 1e6, 4))] += ng
    assert mims == sorted(written_mims) == [(size["w"], size["l"])] * 2
    assert drawn_fingers == written_fingers == {(design["switch_w"], design["switch_l"]): design["switch_fingers"]}

    # units per bit, and the dummy ring
    written = Counter(int(element.nets[2][4:]) for element in subckts["capbank"].elements
                      if element.model == "capbank_unit")
    assert bits == written == {0: 1, 1: 2, 2: 4, 3: 8}
    dummies = sum(1 for element in subckts["capbank"].elements if element.model == "capbank_dummy")
    drawn_dummies = sum(1 for reference in library.top_level()[0].references if reference.cell.name == "capbank_dummy")
    assert dummies == drawn_dummies == 3 * (len(design["order"]) + 2) - len(design["order"])


def test_dc_path_bodies_read_back(built):
    gds, spice = built["capbank"]
    design = params()
    result = rbody.check(gds, spice)
    assert result.drawn == result.wanted == 2 * capbank.BITS * design["path_segments"]

    # every body lies across a dummy slot, one path of path_segments on each node of each bit
    width = capbank.frame(design, mim.load(ROOT / "design" / "mim.toml")["unit"]).width
    paths = Counter()
    for pair in result.pairs:
        x0, _, x1, _ = pair.body.box
        assert round(x1 - x0, 4) == pair.body.l == design["path_l"]
        assert x1 <= width or x0 >= 2 * width
        paths[pair.instance.name.split("_")[0]] += 1
    assert paths == {f"XRP{net}{bit}": design["path_segments"] for net in "AB" for bit in range(capbank.BITS)}


def test_turned_drawing_exchanges_x_and_y():
    class Sink:
        subckt = "netlist"

        def __init__(self):
            self.boxes = []

        def box(self, spec, *corners):
            self.boxes.append(corners)

    sink = Sink()
    assert capbank.Turned(sink, 10.0, 5.0).box(tech.METAL1, 1.0, 2.0, 3.0, 4.5) == (1.0, 2.0, 3.0, 4.5)
    assert capbank.Turned(sink, 10.0, 5.0, mirrored=True).box(tech.METAL1, 1.0, 2.0, 3.0, 4.5) == (1.0, 2.0, 3.0, 4.5)
    assert sink.boxes == [(12.0, 6.0, 14.5, 8.0), (5.5, 6.0, 8.0, 8.0)]
    assert capbank.Turned(sink, 0.0, 0.0).subckt == "netlist"


# BENCH

def bench(folder, cell_text, header):
    title, *body = (ROOT / "benches" / "capbank.sp").read_text().splitlines()
    path = Path(folder) / "capbank_bench.sp"
    path.write_text("\n".join([title, *header, cell_text, *body]) + "\n")
    return path


def kit_header():
    models = MODELS / "models"
    osdi = MODELS / "osdi"
    return [
        ".control",
        f"pre_osdi {osdi / 'psp103.osdi'}",
        f"pre_osdi {osdi / 'r3_cmc.osdi'}",
        ".endc",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".param vdd=1.2",
    ]


def test_lsb_matches_the_hand_value(tmp_path):
    # An on unit is two unit MIMs in series. Off, each MIM stays in series with the switch
    # node's own capacitance (junctions, gate overlap and drain coupling, about 0.69 fF per um
    # of switch in 8 fingers on this bench, 81 fF for 117.6 um), so the step is expected near
    # 83/(83 + 81) = 0.51 of the series value. A unit of half the area gives 0.17 and a
    # missing series MIM about 1.
    cell = (ROOT / "netlist" / "capbank.spice").read_text()
    raw = deck.run(bench(tmp_path, cell, kit_header()), tmp_path, "capbank_tt")
    values = deck.read(raw, ["c_code0_ff", "c_code1_ff"])
    size = mim.load(ROOT / "design" / "mim.toml")["unit"]
    series = mim.capacitance(size["w"], size["l"]) / 2
    ratio = (values["c_code1_ff"][0] - values["c_code0_ff"][0]) / series
    assert 0.45 < ratio < 0.60


def standin(folder, name, **values):
    settings = {"w0": 1, "w1": 2, "w2": 4, "w3": 8, "rhigh": 1e9, "rlow": 1e9, **values}
    line = ".param vdd=1.2 " + " ".join(f"{key}={value}" for key, value in settings.items())
    text = (ROOT / "tests" / "cases" / "capbank_standin.spice").read_text()
    raw = deck.run(bench(folder, text, [line]), folder, name)
    return {key: value[0] for key, value in deck.read(raw, FIGURES + ["c_code15_ff"]).items()}


def test_ideal_bank_reads_exactly(tmp_path):
    values = standin(tmp_path, "ideal")
    assert values["c_code15_ff"] == pytest.approx(150.0, rel=1e-6)
    assert values["c_off_ff"] == pytest.approx(0.0, abs=1e-6)
    assert values["step_min_lsb"] == pytest.approx(1.0, rel=1e-6)
    assert values["span_pct"] == pytest.approx(100 * 2 * 150e-15 / 1.76e-12, rel=1e-6)


@pytest.mark.parametrize("weights, least", [
    ((1, 2, 4, 7.5), 0.5 / (14.5 / 15)),          # short MSB: code 8
    ((0.4, 2, 4, 8), 0.4 / (14.4 / 15)),          # short LSB: code 1 comes first
])
def test_least_step_is_found_early_or_late(tmp_path, weights, least):
    values = standin(tmp_path, "step", **dict(zip(("w0", "w1", "w2", "w3"), weights)))
    assert values["step_min_lsb"] == pytest.approx(least, rel=1e-6)


@pytest.mark.parametrize("rhigh, rlow", [(20e3, 40e3), (40e3, 20e3)])
def test_worst_loss_is_found_at_either_end(tmp_path, rhigh, rlow):
    # 20 kohm across the outputs is 10 kohm on each side
    values = standin(tmp_path, "loss", rhigh=rhigh, rlow=rlow)
    assert values["rp_min_kohm"] == pytest.approx(10.0, rel=1e-6)


def test_bench_without_the_bank_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="no rawfile"):
        deck.run(bench(tmp_path, "", [".param vdd=1.2"]), tmp_path, "capbank_missing")


def test_garbled_bank_fails(tmp_path):
    # spicelib refuses the unclosed subcircuit before ngspice runs
    text = (ROOT / "tests" / "cases" / "capbank_standin.spice").read_text().replace(".ends capbank", "")
    with pytest.raises((deck.DeckError, SyntaxError)):
        deck.run(bench(tmp_path, text, [".param vdd=1.2 w0=1 w1=2 w2=4 w3=8 rhigh=1e9 rlow=1e9"]),
                 tmp_path, "capbank_garbled")
