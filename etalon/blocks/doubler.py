import tomllib
from pathlib import Path

from etalon import tech
from etalon.cell import Cell
from etalon.netlist import Subckt
from etalon.primitives import capbank, guard_ring, mim, mirror, mos, quad, resistor
from etalon.tech import snap

PORTS = ["IN0", "IN90", "IN180", "IN270", "OUTP", "OUTN", "TUNE0", "TUNE1", "TUNE2", "TUNE3",
         "IREF", "VDD", "VSS"]
BIAS_PORTS = ["VDD", "GATE", "CASCODE", "VSS"]
DRAIN_OF = {0: "OUTP", 90: "OUTN", 180: "OUTP", 270: "OUTN"}


def load(path="design/doubler.toml"):
    return tomllib.loads(Path(path).read_text())


def _ports(generated):
    """The cell's port list, as the stage wires it."""
    return Subckt(generated.name, list(generated.ports))


def build_bias(params=None, source="design/doubler.toml"):
    """Gate bias of the quad and cascode bias of the tail mirror, from one divider of VDD.

    The divider ends on a diode of the quad's own finger, so both taps move with the quad's
    threshold over the corners."""
    params = (params if params is not None else load(source))["bias"]
    w = float(params["w"])
    top_l, middle_l = float(params["top_l"]), float(params["middle_l"])
    for length in (top_l, middle_l):
        resistor.check_size(w, length, 1)
    if middle_l < top_l:
        raise ValueError(f"middle_l {middle_l} um is under top_l {top_l} um; the upper heads are drawn level")
    fingers = int(params["diode_fingers"])
    if fingers < 1 or fingers % 2:
        raise ValueError(f"{fingers} diode fingers: the diode takes pairs of fingers around shared drains")
    dw, dl = float(params["diode_w"]), float(params["diode_l"])
    mos.check_size(dw, dl)
    gap, margin, ring = float(params["space"]), float(params["ring_margin"]), float(params["ring_width"])
    if not (margin >= resistor.RING_MARGIN - 1e-9):
        raise ValueError(f"ring margin {margin} um is under {resistor.RING_MARGIN} um (rules EXTB.c and pSD.c1)")

    cell = Cell("bias", BIAS_PORTS, f"{source} [bias]")

    # RESISTORS
    # The middle resistor is drawn from CASCODE up to GATE, so both upper heads are GATE and
    # sit level once the shorter top resistor is lifted.
    middle_width, middle_height = resistor.size(w, middle_l, 1)
    top_width, top_height = resistor.size(w, top_l, 1)
    middle_x0 = snap(top_width + gap)
    top = resistor.draw(cell, 0.0, snap(middle_height - top_height), w, top_l, 1, "VDD", "GATE", name="TOP")
    middle = resistor.draw(cell, middle_x0, 0.0, w, middle_l, 1, "CASCODE", "GATE", name="MIDDLE")
    gate_bar = cell.box(tech.METAL1, top.minus[0], top.minus[1], middle.minus[2], middle.minus[3])

    # DIODE
    # Sources leave upward past the gate strap to the ring, drains join the strap's pads and
    # leave downward to the CASCODE bar under the row.
    bar_y0, bar_y1 = middle.plus[1], middle.plus[3]
    row_x0 = snap(middle.box[2] + gap)
    row_y0 = snap(bar_y1 + tech.M1_B + gap)
    gates = ["CASCODE"] * fingers
    diffusions = ["VSS" if index % 2 == 0 else "CASCODE" for index in range(fingers + 1)]
    row = mos.draw_row(cell, "nmos", dw, dl, gates, diffusions, row_x0, row_y0)
    drains = [strip for strip in row.sd if strip.net == "CASCODE"]
    sources = [strip for strip in row.sd if strip.net == "VSS"]
    for strip in drains:
        pad = min(row.pads, key=lambda pad: abs(pad.xc - strip.xc))
        cell.box(tech.METAL1, strip.x0, strip.y1, strip.x1, pad.y0)
        cell.box(tech.METAL1, strip.x0, bar_y0, strip.x1, strip.y0)
    cascode_bar = cell.box(tech.METAL1, middle.plus[0], bar_y0, drains[-1].x1, bar_y1)

    # GUARD RING
    x1 = max(row.x1, middle.box[2])
    y1 = max(row.y1, middle.box[3], max(pad.y1 for pad in row.pads))
    inner = (snap(-margin), snap(-margin), snap(x1 + margin), snap(y1 + margin))
    outer = guard_ring.draw(cell, inner, ring)
    for strip in sources:
        cell.box(tech.METAL1, strip.x0, strip.y1, strip.x1, inner[3])

    # LABELS
    cell.label("VDD", tech.METAL1, *top.plus)
    cell.label("GATE", tech.METAL1, *gate_bar)
    cell.label("CASCODE", tech.METAL1, *cascode_bar)
    cell.label("VSS", tech.METAL1, outer[0], outer[1], snap(outer[0] + ring), snap(outer[1] + ring))

    # NETLIST
    # The resistors wrote their own lines as they were drawn.
    cell.subckt.mos("DIODE", "CASCODE", "CASCODE", "VSS", "VSS", tech.NMOS_LV, snap(fingers * dw), dl, ng=fingers)
    return cell


def build(params=None, source="design/doubler.toml"):
    """The stage as a netlist of the tile's own cells; its layout comes with the stage layout."""
    params = params if params is not None else load(source)
    counts = {name: int(params[name]) for name in ("source_capacitors", "gate_decoupling")}
    if counts["source_capacitors"] < 1:
        raise ValueError("the stage needs at least one capacitor from SRC to VSS")

    cells = {
        "quad": quad.build(),
        "mirror": mirror.build(),
        "bias": build_bias(params),
        "rbias": resistor.build(),
        "capbank": capbank.build(),
    }
    for role in ("coupling", "tank"):
        name = params[role]
        size = "unit" if name == "mim" else name.removeprefix("mim_")
        cells[role] = mim.build(size)
    ports = {role: _ports(generated) for role, generated in cells.items()}

    cell = Cell("doubler", PORTS, source, drawn=False)
    sub = cell.subckt
    phases = quad.PHASES
    sub.instance("QUAD", ports["quad"], [DRAIN_OF[p] for p in phases] + [f"G{p}" for p in phases] + ["SRC", "VSS"])
    sub.instance("TAIL", ports["mirror"], ["IREF", "CASCODE", "SRC", "VSS"])
    sub.instance("BIAS", ports["bias"], ["VDD", "GATE", "CASCODE", "VSS"])
    for phase in phases:
        # the top plate takes the gate, so the bottom plate's larger stray lands on the driven input
        sub.instance(f"C{phase}", ports["coupling"], [f"G{phase}", f"IN{phase}"])
        sub.instance(f"R{phase}", ports["rbias"], [f"G{phase}", "GATE", "VSS"])
    for index in range(counts["source_capacitors"]):
        sub.instance(f"CSRC{index}", ports["coupling"], ["SRC", "VSS"])
    for index in range(counts["gate_decoupling"]):
        sub.instance(f"CGATE{index}", ports["coupling"], ["GATE", "VSS"])
    sub.instance("CTANK", ports["tank"], ["OUTP", "OUTN"])
    sub.instance("BANK", ports["capbank"], ["OUTP", "OUTN", "TUNE0", "TUNE1", "TUNE2", "TUNE3", "VSS"])
    return cell
