import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from etalon import build, netlist, tech
from etalon.blocks import doubler
from etalon.measure import resonance, spectrum
from etalon.primitives import quad
from readback import check_port_labels, gate_sizes, top_shapes

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
KIT_DEVICES = {tech.NMOS_LV, tech.PMOS_LV, tech.RPPD, tech.CMIM}


def params(**change):
    values = doubler.load(ROOT / "design" / "doubler.toml")
    values.update(change)
    return values


# NETLIST

def test_ports_and_drain_pairs(built):
    _, spice = built["doubler"]
    stage = netlist.read(spice)["doubler"]
    assert stage.ports == doubler.PORTS
    elements = {e.name: e for e in stage.elements}
    nets = dict(zip(quad.PORTS, elements["XQUAD"].nets))
    assert [nets[f"D{p}"] for p in quad.PHASES] == ["OUTP", "OUTN", "OUTP", "OUTN"]
    for phase in quad.PHASES:
        assert nets[f"G{phase}"] == f"G{phase}"
        assert elements[f"XC{phase}"].nets == [f"G{phase}", f"IN{phase}"]
        assert elements[f"XR{phase}"].nets[:2] == [f"G{phase}", "GATE"]


def test_every_element_is_a_kit_device_in_one_of_our_cells(built):
    """The stage places only our own cells, and they hold only kit devices, never m=."""
    ours = set(build.GENERATORS)
    _, spice = built["doubler"]
    for element in netlist.read(spice)["doubler"].elements:
        assert "m" not in element.params
        assert element.model in ours, element.line()
    for name in ours - {"doubler"}:
        _, spice = built[name]
        for subckt in netlist.read(spice).values():
            for element in subckt.elements:
                assert "m" not in element.params
                assert element.model in KIT_DEVICES | ours | set(netlist.read(spice)), element.line()


@pytest.mark.parametrize("change, message", [
    ({"source_capacitors": 0}, "at least one capacitor from SRC"),
])
def test_stage_out_of_range_stops(change, message):
    with pytest.raises(ValueError, match=message):
        doubler.build(params(**change))


@pytest.mark.parametrize("change, message", [
    ({"top_l": 0.495}, r"rppd length 0.495 um is under 0.5 um \(rule Rppd.e\)"),
    ({"w": 0.495}, r"rppd width 0.495 um is under 0.5 um \(rule Rppd.a\)"),
    ({"top_l": 4.405}, "middle_l 4.4 um is under top_l 4.405 um"),
    ({"diode_fingers": 0}, "0 diode fingers"),
    ({"diode_fingers": 3}, "3 diode fingers"),
    ({"diode_l": 0.125}, "gate length 0.125 um is under the kit's minimum"),
    ({"ring_margin": 0.335}, "ring margin 0.335 um is under 0.34 um"),
])
def test_bias_out_of_range_stops(change, message):
    values = params()
    values["bias"] = {**values["bias"], **change}
    with pytest.raises(ValueError, match=message):
        doubler.build_bias(values)


def test_bias_devices_read_back_from_gds(built):
    """Diode fingers from Activ under GatPoly, read with gdstk, against the netlist."""
    gds, spice = built["bias"]
    diode = next(e for e in netlist.read(spice)["bias"].elements if e.model == tech.NMOS_LV)
    ng = int(diode.params["ng"])
    w = netlist.spice_number(diode.params["w"]) * 1e6 / ng
    l = netlist.spice_number(diode.params["l"]) * 1e6
    assert gate_sizes(gds) == {(round(w, 4), round(l, 4)): ng}


# BENCHES AT TT

HEADER = """* {title} at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option klu
.temp 27
.param vdd=1.2
.param iref=50u
{cells}
"""

OSDI = ["psp103.osdi", "r3_cmc.osdi"]


def deck(folder, bench, cells=None, title=None, control=None):
    """A bench as signoff runs it at tt: the kit's models, the corner's values and our cells."""
    if not shutil.which("ngspice"):
        raise AssertionError("no ngspice on PATH")
    cells = cells or {path.stem: path for path in sorted((ROOT / "netlist").glob("*.spice"))}
    text = (BENCHES / f"{bench}.sp").read_text()
    body = text.split("\n", 1)[1]
    if control is not None:
        body = re.sub(r"\.control.*\.endc", control, body, flags=re.S)
    loads = "\n".join(f"pre_osdi {KIT / 'osdi' / name}" for name in OSDI)
    body = body.replace(".control\n", f".control\n{loads}\n", 1)
    includes = "\n".join(f".include {path}" for path in cells.values())
    path = Path(folder) / f"{bench}.sp"
    path.write_text(HEADER.format(title=title or bench, models=KIT / "models", cells=includes) + body)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def printed(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, flags=re.M)
    assert match, f"no {name} in the output"
    return float(match.group(1))


@pytest.fixture(scope="module")
def drive_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drive")
    output = deck(folder, "drive")
    return output, spectrum.measure("drive", folder / "drive.dat")


def test_first_window_rejects_the_fundamental(drive_tt):
    """DR-2: with every phase made by a delay, the first window already holds the
    fundamental 60 dB under the second harmonic."""
    _, figures = drive_tt
    assert figures["fund_rej_db"] > 60


SENSED = """.control
op
let tail = i(LP) + i(LN)
let bias = v.xdut.xbias.vsense#branch
let pin = v(iref)
print tail bias pin
.endc"""


def test_supply_current_is_the_tail_and_bias_branches(tmp_path, drive_tt):
    """idd_ma under drive against the branches of an operating point: the tail through the
    two inductors, the bias divider through a sense source, and IREF."""
    output, _ = drive_tt
    idd_ma = printed(output, "idd_ma")

    cells = {path.stem: path for path in sorted((ROOT / "netlist").glob("*.spice"))}
    bias = tmp_path / "bias.spice"
    text = cells["bias"].read_text()
    sensed = re.sub(r"^(XRTOP\S*) VDD GATE", r"VSENSE VDD VDD_SENSE 0\n\1 VDD_SENSE GATE", text, flags=re.M)
    assert sensed != text
    bias.write_text(sensed)
    cells["bias"] = bias
    op = deck(tmp_path, "drive", cells, "operating point", control=SENSED)
    branches_ma = 1000 * (printed(op, "tail") + printed(op, "bias") + 50e-6)
    assert idd_ma == pytest.approx(branches_ma, rel=0.02)

    # the IREF pin is a gate voltage of the mirror, so the drive barely moves it
    assert printed(output, "iref_headroom_v") == pytest.approx(1.2 - printed(op, "pin"), abs=0.01)


def bench_code(bench):
    """The code that a transient bench holds on TUNE3 to TUNE0."""
    text = (BENCHES / f"{bench}.sp").read_text()
    code = 0
    for bit in range(4):
        value = re.search(rf"^VT{bit} tune{bit} 0 (\S+)", text, flags=re.M).group(1)
        if value not in ("0", "{vdd}"):
            raise AssertionError(f"{bench}: TUNE{bit} at {value}, not a CMOS level")
        code += (value == "{vdd}") << bit
    return code


def extracted_stage(folder):
    """The stage as signoff extracts it from build/gds, which make build writes before the tests.

    Logs and netlist go under folder, away from build/signoff/tile, which signoff run empties
    while the tests run beside it."""
    if not shutil.which("signoff"):
        raise AssertionError("no signoff on PATH")
    out, to = Path(folder) / "extract", Path(folder) / "extracted"
    result = subprocess.run(["signoff", "extract", "signoff/tile.toml", "doubler", "--out", str(out), "--to", str(to)],
                            cwd=ROOT, capture_output=True, text=True)
    path = to / "doubler.spice"
    if result.returncode != 0 or not path.is_file():
        raise AssertionError(f"signoff extract failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return path


def test_drive_code_centres_the_tank_at_tt(tmp_path):
    """The tank is centred on the extracted stage (DR-13), so the code is chosen there."""
    cells = {path.stem: path for path in sorted((ROOT / "netlist").glob("*.spice"))}
    cells["doubler"] = extracted_stage(tmp_path / "stage")
    deck(tmp_path, "tune", cells)
    figures = resonance.figures(resonance.read(tmp_path / "tune.dat"))
    assert bench_code("drive") == bench_code("ripple") == figures["centre_code"]


# LAYOUT

def test_every_port_labelled_on_metal_in_the_top_cell_and_nowhere_else(built):
    gds, _ = built["doubler"]
    check_port_labels(gds, "doubler", doubler.PORTS)


def test_outputs_on_mirrored_lines_of_equal_length(built):
    gds, _ = built["doubler"]
    _, top, labels = top_shapes(gds)
    lines = sorted((polygon.bounding_box() for polygon in top.polygons
                    if (polygon.layer, polygon.datatype) == tech.TOPMETAL2
                    and polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1] > 100),
                   key=lambda box: box[0][0])
    assert len(lines) == 2
    (left, right) = lines
    assert left[0][0] == pytest.approx(-right[1][0]) and left[1][0] == pytest.approx(-right[0][0])
    assert left[0][1] == pytest.approx(right[0][1]) and left[1][1] == pytest.approx(right[1][1])
    # OUTP on the right, where the turned bank has its OUTP spine
    assert labels["OUTP"].origin[0] > 0 > labels["OUTN"].origin[0]


def test_inputs_enter_as_two_mirrored_pairs(built):
    gds, _ = built["doubler"]
    _, _, labels = top_shapes(gds)
    x = {phase: labels[f"IN{phase}"].origin[0] for phase in quad.PHASES}
    assert x[0] == pytest.approx(-x[180]) and x[90] == pytest.approx(-x[270])
    assert abs(x[90]) > abs(x[0])
    assert len({labels[f"IN{phase}"].origin[1] for phase in quad.PHASES}) == 1


def test_quad_sits_on_the_axis(built):
    from readback import gate_sizes
    import gdstk
    gds, _ = built["doubler"]
    library = gdstk.read_gds(str(gds))
    top, = library.top_level()
    placed = [reference for reference in top.references if reference.cell.name == "quad"]
    assert len(placed) == 1
    (x0, _), (x1, _) = placed[0].bounding_box()
    assert x0 == pytest.approx(-x1)


@pytest.mark.parametrize("key, width, message", [
    ("src_width", 10.45, "SRC bus, Metal4 carries 10.5 mA at 125 C, over its limit of 10.4 mA"),
    ("vss_width", 10.45, "VSS sheets of the mirror, Metal4 carries 10.5 mA at 125 C, over its limit of 10.4 mA"),
])
def test_tail_path_just_under_its_width_stops(key, width, message):
    values = params()
    values["layout"] = {**values["layout"], key: width}
    with pytest.raises(ValueError, match=re.escape(message)):
        doubler.check_currents(values, 10.5)
    values["layout"][key] = 10.5
    doubler.check_currents(values, 10.5)


def test_drain_track_just_under_a_quarter_of_the_tail_stops():
    """11.3 mA of tail puts 2.825 mA on each drain track: 2.8 um holds 2.8 mA at 125 C."""
    with pytest.raises(ValueError, match=re.escape("quad drain track, Metal3 carries 2.83 mA at 125 C, over its limit of 2.8 mA")):
        doubler.check_currents(params(), 11.3, drain_track=2.8)
    doubler.check_currents(params(), 11.3, drain_track=2.85)


def test_cuts_just_short_of_the_tail_stop():
    """Half of 0.4 mA a Via3 cut at 125 C: 13 cuts hold 2.6 mA, short of a device's 2.625 mA."""
    with pytest.raises(ValueError, match=r"Via3 carries 2.62 mA at 125 C, over its limit of 2.6 mA"):
        doubler._hold("Via3", 2.625, 13, tech.I_VIA)
    doubler._hold("Via3", 2.625, 14, tech.I_VIA)


def test_quad_is_checked_at_a_quarter_of_the_mirrors_tail():
    """design/quad.toml carries its own device_current, so that the quad cell is checked alone;
    it must stay a quarter of the tail that the stage's tail path is drawn for (DR-25)."""
    from etalon.primitives import mirror
    tail = float(mirror.load(ROOT / "design" / "mirror.toml")["tail_current"])
    device = float(quad.load(ROOT / "design" / "quad.toml")["device_current"])
    assert device == pytest.approx(tail / len(quad.PHASES), abs=1e-9)
