import tomllib
from pathlib import Path

import klayout.db as kdb

from etalon import tech
from etalon.cell import Cell
from etalon.netlist import Subckt
from etalon.primitives import capbank, guard_ring, mim, mirror, mos, quad, resistor, wiring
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
    _, middle_height = resistor.size(w, middle_l, 1)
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


class Part:
    """A cell placed in the stage, with its boxes in the stage's coordinates."""

    def __init__(self, stage, generated, rotation=0, mirror=False, x=0.0, y=0.0):
        self.generated = generated
        self.trans = kdb.DTrans(rotation // 90, mirror, x, y)
        child = stage.layout.cell(generated.name)
        if child is None:
            child = stage.adopt(generated, own_views=True)
            _unlabel(stage.layout, child)
        stage.top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(rotation // 90, mirror, tech.dbu(x), tech.dbu(y))))

    def box(self, x0, y0, x1, y1):
        moved = self.trans * kdb.DBox(x0, y0, x1, y1)
        return (snap(moved.left), snap(moved.bottom), snap(moved.right), snap(moved.top))

    @property
    def outline(self):
        return self.box(*_outline(self.generated))

    def port(self, net):
        return self.box(*self.generated.labels[net][1])


def _unlabel(layout, child):
    """Drop the port labels of a placed cell and its children, which only the stage's own ports
    may carry: the kit's flat LVS would name the stage's nets after them."""
    marks = [index for index in layout.layer_indexes() if layout.get_info(index).datatype in (2, 25)]
    for index in child.called_cells() + [child.cell_index()]:
        for mark in marks:
            layout.cell(index).shapes(mark).clear()


def _outline(generated):
    bbox = generated.top.dbbox()
    return (snap(bbox.left), snap(bbox.bottom), snap(bbox.right), snap(bbox.top))


def _at(generated, rotation=0, mirror=False, x0=0.0, y0=0.0):
    """The translation that puts the lower-left corner of the turned outline at (x0, y0)."""
    turned = kdb.DTrans(rotation // 90, mirror, 0.0, 0.0) * generated.top.dbbox()
    return snap(x0 - turned.left), snap(y0 - turned.bottom)


def _place(stage, generated, x0, y0, rotation=0, mirror=False):
    x, y = _at(generated, rotation, mirror, x0, y0)
    return Part(stage, generated, rotation, mirror, x, y)


def check_currents(params, tail, drain_track=None):
    """The stage's own tail path against the kit's average limits, derated for 125 C."""
    layout = params["layout"]
    drain_track = drain_track if drain_track is not None else float(quad.load()["drain_track_width"])
    _hold("quad drain track, Metal3", tail / len(quad.PHASES), drain_track, tech.J_METAL2_TO_4)
    _hold("SRC bus, Metal4", tail, float(layout["src_width"]), tech.J_METAL2_TO_4)
    _hold("VSS sheets of the mirror, Metal4", tail, float(layout["vss_width"]), tech.J_METAL2_TO_4)


def build(params=None, source="design/doubler.toml"):
    """The stage: the tile's own cells placed about one axis and routed."""
    params = params if params is not None else load(source)
    counts = {name: int(params[name]) for name in ("source_capacitors", "gate_decoupling")}
    if counts["source_capacitors"] < 1:
        raise ValueError("the stage needs at least one capacitor from SRC to VSS")
    layout = params["layout"]
    tail = float(mirror.load()["tail_current"])
    check_currents(params, tail)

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

    cell = Cell("doubler", PORTS, source)
    _netlist(cell, ports, counts)
    _draw(cell, cells, counts, layout, tail)
    return cell


def _netlist(cell, ports, counts):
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


def _draw(cell, cells, counts, layout, tail_ma):
    box = cell.box
    gap = float(layout["gap"])
    wire = float(layout["gate_wire"])
    drop = float(layout["drop"])
    half = snap(wire / 2)
    couple = cells["coupling"]
    cw = snap(couple.top.dbbox().width())
    ch = snap(couple.top.dbbox().height())

    # COUPLING CAPACITORS
    # Two mirrored pairs along the input edge, 0 and 180 degrees inside, 90 and 270 outside
    x_of = {0: snap(-gap / 2 - cw), 180: snap(gap / 2), 90: snap(-1.5 * gap - 2 * cw), 270: snap(1.5 * gap + cw)}
    coupling = {phase: _place(cell, couple, x_of[phase], 0.0) for phase in quad.PHASES}

    # Drops from each top plate to its Metal3 gate wire, beyond the bottom plate
    inner_x, outer_x, outer_stack_x = (float(layout[key]) for key in ("inner_gate_x", "outer_gate_x", "outer_stack_x"))
    wire_x = {0: -inner_x, 180: inner_x, 90: -outer_stack_x, 270: outer_stack_x}
    drop_y0 = snap(ch + tech.MN_F + 0.25)
    drop_y1 = snap(drop_y0 + drop)
    for phase, part in coupling.items():
        top = part.port("PLUS")
        xc = wire_x[phase]
        x0, x1 = snap(xc - drop / 2), snap(xc + drop / 2)
        if not (top[0] <= x0 and x1 <= top[2]):
            raise ValueError(f"the gate drop of {phase} degrees at x = {xc} um misses its top plate")
        box(tech.TOPMETAL1, x0, top[3] - 1.0, x1, drop_y1)
        wiring.stack(cell, x0, drop_y0, x1, drop_y1, 3, 6)

    # GATE BUS, Metal2 under the resistors
    bus_y0 = snap(drop_y1 + 0.6)
    bus_y1 = snap(bus_y0 + float(layout["gate_bus_width"]))
    band_y = snap(bus_y1 + 1.0)

    # GATE RESISTORS AND BIAS
    rbias = cells["rbias"]
    rw = snap(rbias.top.dbbox().width())
    resistor_x = {0: snap(-inner_x - 2.0 - rw), 180: snap(inner_x + 2.0),
                  90: snap(-outer_stack_x + 10.0), 270: snap(outer_stack_x - 10.0 - rw)}
    resistors = {}
    for phase in quad.PHASES:
        flip = phase in (180, 270)
        resistors[phase] = _place(cell, rbias, resistor_x[phase], band_y, rotation=180 if flip else 0, mirror=flip)
    bias_cell = cells["bias"]
    bias = _place(cell, bias_cell, snap(-bias_cell.top.dbbox().width() / 2), band_y)
    band_top = max(part.outline[3] for part in [*resistors.values(), bias])

    # QUAD, drains up toward the tank and gates down toward the band
    jog_y0 = snap(band_top + 1.0)
    jog_y1 = snap(jog_y0 + wire)
    quad_part = _place(cell, cells["quad"], snap(-cells["quad"].top.dbbox().width() / 2), snap(jog_y1 + 2.0),
                       mirror=True)
    qx0, qy0, qx1, qy1 = quad_part.outline

    # Gate wires: Metal3 from each drop up to its Metal2 track
    for phase in quad.PHASES:
        track = quad_part.port(f"G{phase}")
        xs = wire_x[phase]
        side = -1 if phase in (0, 90) else 1
        final = xs if phase in (0, 180) else side * outer_x
        if phase in (90, 270):
            box(tech.METAL3, snap(xs - half), drop_y0, snap(xs + half), jog_y1)
            box(tech.METAL3, min(xs, final) - half, jog_y0, max(xs, final) + half, jog_y1)
            box(tech.METAL3, snap(final - half), jog_y0, snap(final + half), track[3])
        else:
            box(tech.METAL3, snap(xs - half), drop_y0, snap(xs + half), track[3])
        wiring.vias(cell, tech.VIA2, snap(final - half), track[1], snap(final + half), track[3], enclosure=tech.VN_C)

        # resistor head on the gate wire
        plus = resistors[phase].port("PLUS")
        px, py = _centre(plus)
        lift(cell, px, py, 1, 3)
        box(tech.METAL3, min(px - PAD / 2, xs), snap(py - PAD / 2), max(px + PAD / 2, xs), snap(py + PAD / 2))

        # other head on the gate bus
        mx, my = _centre(resistors[phase].port("MINUS"))
        lift(cell, mx, my, 1, 2)
        box(tech.METAL2, snap(mx - PAD / 2), bus_y0, snap(mx + PAD / 2), snap(my + PAD / 2))

    # GATE BUS and the bias cell's tap
    gate = bias.port("GATE")
    gx, gy = _centre(gate)
    lift(cell, gx, gy, 1, 2)
    box(tech.METAL2, snap(gx - PAD / 2), bus_y0, snap(gx + PAD / 2), snap(gy + PAD / 2))
    bus_x1 = snap(max(_centre(part.port("MINUS"))[0] for part in resistors.values()) + PAD / 2)

    # DRAINS
    # OUTP takes the 0 and 180 degree tracks on the right of the axis and OUTN the 90 and 270
    # degree tracks on the left, each through one TopMetal1 strap and Via3 to TopVia1 on its tracks.
    out_x0, out_x1 = float(layout["out_x0"]), float(layout["out_x1"])
    device = tail_ma / len(quad.PHASES)
    strap = {}
    for net, side in (("OUTP", 1), ("OUTN", -1)):
        x0, x1 = sorted((snap(side * out_x0), snap(side * out_x1)))
        tracks = [quad_part.port(f"D{phase}") for phase in quad.PHASES if DRAIN_OF[phase] == net]
        for track in tracks:
            via3, via4 = wiring.stack(cell, x0, track[1], x1, track[3], 3, 5)
            top = _topvia1(cell, x0, track[1], x1, track[3])
            for name, count, per_cut in (("Via3", via3, tech.I_VIA), ("Via4", via4, tech.I_VIA), ("TopVia1", top, tech.I_TOPVIA1)):
                _hold(f"{name} onto a drain track of {net}", device, count, per_cut)
        strap[net] = [x0, snap(min(track[1] for track in tracks) - tech.TV1_D), x1,
                      snap(max(track[3] for track in tracks) + tech.TV1_D)]

    # FIXED TANK CAPACITOR on the axis above the quad; its bottom plate takes OUTN
    tank_cell = cells["tank"]
    tank = _place(cell, tank_cell, snap(-tank_cell.top.dbbox().width() / 2), snap(qy1 + 0.8))
    tx0, ty0, _, ty1 = tank.outline
    tab = (strap["OUTN"][0], ty0, tx0, snap(ty0 + 2.0))
    box(tech.METAL5, *tab)
    _topvia1(cell, strap["OUTN"][0], tab[1], strap["OUTN"][2], tab[3])
    strap["OUTN"][3] = snap(tab[3] + tech.TV1_D)
    for net in ("OUTP", "OUTN"):
        box(tech.TOPMETAL1, *strap[net])
    top_plate = tank.port("PLUS")

    # TUNING BANK, turned so that its TUNE lines face the far edge and its OUTP spine lies right
    bank_cell = cells["capbank"]
    bank = _place(cell, bank_cell, snap(-bank_cell.top.dbbox().width() / 2), snap(ty1 + 2.0), rotation=180)
    by0 = bank.outline[1]

    # TopMetal2 from the drains over the tank to the bank's spines and on to the far edge
    spine_x0, spine_x1 = float(layout["spine_x0"]), float(layout["spine_x1"])
    lines = {}
    for net, side in (("OUTP", 1), ("OUTN", -1)):
        x0, x1 = sorted((snap(side * spine_x0), snap(side * spine_x1)))
        lines[net] = (x0, x1)
        count = wiring.cuts(cell, 6, max(x0, strap[net][0]), strap[net][1], min(x1, strap[net][2]), strap[net][3])
        _hold(f"TopVia2 onto the drain strap of {net}", 2 * device, count, tech.I_TOPVIA2)
        spine_box = _under_label(bank_cell, bank, net)
        length = float(layout["spine_landing"])
        for y0, y1 in ((spine_box[1], snap(spine_box[1] + length)), (snap(spine_box[3] - length), spine_box[3])):
            wiring.cuts(cell, 6, max(x0, spine_box[0]), y0, min(x1, spine_box[2]), y1)

    # TopVia2 on the middle of the top plate, and a TopMetal2 spur from it to OUTP
    spur_y0 = snap((top_plate[1] + top_plate[3]) / 2 - tech.TM2_A / 2)
    via_x0 = snap((top_plate[0] + top_plate[2]) / 2 - tech.TV2_A / 2)
    spur_x0 = snap(via_x0 - tech.TV2_D)
    if spur_x0 - lines["OUTN"][1] < tech.TM2_B - 1e-9:
        raise ValueError(f"the tank's TopMetal2 spur comes {spur_x0 - lines['OUTN'][1]:.3f} um from OUTN (TM2.b)")
    box(tech.TOPMETAL2, spur_x0, spur_y0, lines["OUTP"][0], snap(spur_y0 + tech.TM2_A))
    wiring.cuts(cell, 6, spur_x0, spur_y0, snap(via_x0 + tech.TV2_A + tech.TV2_D), snap(spur_y0 + tech.TM2_A))

    # TAIL MIRROR right of the quad, turned so that its OUT sheets face the quad
    src = quad_part.port("SRC")
    src_c = snap((src[1] + src[3]) / 2)
    src_half = snap(float(layout["src_width"]) / 2)
    mirror_cell = cells["mirror"]
    mirror_x0 = snap(outer_stack_x + 2.0)
    mirror_y0 = snap(src_c - src_half - float(layout["mirror_below_src"]))
    tail = _place(cell, mirror_cell, mirror_x0, mirror_y0, rotation=180, mirror=True)
    out = _under_label(mirror_cell, tail, "OUT")
    if not (out[1] <= src_c - src_half and src_c + src_half <= out[3]):
        raise ValueError("the SRC bus misses the mirror's OUT sheet")
    row_x1 = snap(qx1 - 1.13)
    bus_x1 = snap(out[0] + 4.0)
    box(tech.METAL4, snap(row_x1 - 2.0), snap(src_c - src_half), bus_x1, snap(src_c + src_half))

    # The quad's source strap carries the whole tail at its end, so Metal5 over it shares the
    # current from Via4 patches along it out to the mirror.
    first_drain = min(quad_part.port(f"D{phase}")[1] for phase in quad.PHASES)
    sheet = (snap(qx0 + 1.13), snap(src[1] - float(layout["src_sheet_below"])), bus_x1, snap(first_drain - tech.MN_F))
    box(tech.METAL5, *sheet)
    along = snap(row_x1 - sheet[0])
    cuts = 0
    for index in range(int(layout["src_patches"])):
        x0 = snap(sheet[0] + index * (along - 2.0) / (int(layout["src_patches"]) - 1))
        cuts += wiring.vias(cell, tech.VIA4, x0, src[1], snap(x0 + 2.0), src[3])
    _hold("Via4 from the source strap to its Metal5", tail_ma, cuts, tech.I_VIA)
    landing = wiring.vias(cell, tech.VIA4, out[0], sheet[1], bus_x1, sheet[3])
    _hold("Via4 from the source Metal5 onto the mirror", tail_ma, landing, tech.I_VIA)
    strap_width = 2 * (src[3] - src[1]) + (sheet[3] - sheet[1])
    _hold("source strap, Metal3, Metal4 and Metal5", tail_ma, strap_width, tech.J_METAL2_TO_4)

    # SOURCE AND GATE CAPACITORS, a column left of the bank
    column_x0 = x_of[90]
    column_y = snap(qy0)
    column = []
    names = [f"CSRC{index}" for index in range(counts["source_capacitors"])] + \
        [f"CGATE{index}" for index in range(counts["gate_decoupling"])]
    for index, name in enumerate(names):
        column.append(_place(cell, couple, column_x0, snap(column_y + index * (ch + gap))))
    plates = [part.port("PLUS") for part in column]
    join_x0 = snap(plates[0][2] - 1.0)
    drop_x0 = snap(column_x0 + cw + tech.MN_F)
    drop_x1 = snap(drop_x0 + 3.0)
    sources = plates[:counts["source_capacitors"]]
    box(tech.TOPMETAL1, join_x0, sources[0][1], drop_x1, sources[-1][3])
    west_y0, west_y1 = snap(src_c - 1.5), snap(src_c + 1.5)
    wiring.stack(cell, drop_x0, west_y0, drop_x1, west_y1, 4, 6)
    box(tech.METAL4, drop_x0, west_y0, snap(qx0 + 3.13), west_y1)

    gate_plate = plates[-1]
    gate_drop = (drop_x0, snap(gate_plate[1] + 1.0), drop_x1, snap(gate_plate[1] + 4.0))
    box(tech.TOPMETAL1, join_x0, gate_drop[1], drop_x1, gate_drop[3])
    wiring.stack(cell, *gate_drop, 2, 6)
    box(tech.METAL2, drop_x0, bus_y0, snap(drop_x0 + 0.8), gate_drop[3])
    box(tech.METAL2, drop_x0, bus_y0, bus_x1, bus_y1)

    # CASCODE BIAS, Metal4 under the mirror to its cascode bus
    cx, cy = _centre(bias.port("CASCODE"))
    lift(cell, cx, cy, 1, 4)
    cascode_bus = _under_label(mirror_cell, tail, "CASCODE")
    lane = (snap(cx - PAD / 2), snap(cy - PAD / 2), cascode_bus[2], snap(cy + PAD / 2))
    box(tech.METAL4, *lane)
    stub = (cascode_bus[0], lane[1], cascode_bus[2], snap(cascode_bus[1] + 1.5))
    box(tech.METAL4, *stub)
    wiring.vias(cell, tech.VIA3, cascode_bus[0], cascode_bus[1], cascode_bus[2], stub[3], enclosure=tech.VN_C)

    # SUPPLY OF THE DIVIDER
    vx, vy = _centre(bias.port("VDD"))
    lift(cell, vx, vy, 1, 4)

    # OUTLINE AND GUARD RING
    margin, ring = float(layout["ring_margin"]), float(layout["ring_width"])
    content = cell.top.dbbox()
    inner = (snap(content.left - margin), snap(content.bottom - margin), snap(content.right + margin),
             snap(content.top + margin))
    edge = guard_ring.draw(cell, inner, ring, float(layout["ring_contact_pitch"]))

    # MIRROR VSS
    # Metal4 over both VSS buses of the mirror, clear of its own Metal4, with Via3 along them.
    # The inner bus reaches the outer one on Metal5; the outer sheets run on over the stage's
    # ring, where the VSS port is.
    keepout = kdb.Region(mirror_cell.top.begin_shapes_rec(mirror_cell.layer(tech.METAL4)))
    keepout.transform(tail.trans.to_itype(tech.DBU))
    keepout = keepout.sized(tech.dbu(tech.MN_F))
    patch = float(layout["vss_patch"])
    outer_bus, inner_bus = sorted((tail.box(*bus) for bus in mirror_cell.vss_buses), key=lambda bus: -bus[0])
    sheets = {}
    for name, bus, x1 in (("outer", outer_bus, edge[2]), ("inner", inner_bus, inner_bus[2])):
        bottom = snap(max(bus[1] + 1.6, stub[3] + tech.MN_F))
        span = (bus[0], bottom, x1, snap(bus[3] - 1.0))
        blocked = sorted((shape.bbox().bottom * tech.DBU, shape.bbox().top * tech.DBU)
                         for shape in (keepout & kdb.Region(_dbox(span))).each())
        sheets[name], low = [], span[1]
        for y0, y1 in [*blocked, (span[3], span[3])]:
            if y0 - low >= float(layout["vss_width"]) - 1e-9:
                sheets[name].append((span[0], snap(low), span[2], snap(y0)))
            low = max(low, y1)
        for sheet in sheets[name]:
            box(tech.METAL4, *sheet)
            for y0, y1 in _patches(sheet[1], sheet[3], patch):
                wiring.vias(cell, tech.VIA3, bus[0], y0, bus[2], y1)
    strap_height = float(layout["vss_strap"])
    for sheet in sheets["outer"]:
        y0 = snap((sheet[1] + sheet[3]) / 2 - strap_height / 2)
        y1 = snap(y0 + strap_height)
        box(tech.METAL5, inner_bus[0], y0, outer_bus[2], y1)
        wiring.vias(cell, tech.VIA4, inner_bus[0], y0, inner_bus[2], y1)
        wiring.vias(cell, tech.VIA4, outer_bus[0], y0, outer_bus[2], y1)
        for y0, y1 in _patches(sheet[1], sheet[3], patch):
            wiring.stack(cell, inner[2], y0, edge[2], y1, 1, 3)
            wiring.vias(cell, tech.VIA3, inner[2], y0, edge[2], y1)
    vss_label = sheets["outer"][0]
    cell.label("VSS", tech.METAL1, inner[2], vss_label[1], edge[2], snap(vss_label[1] + 2.0))

    # IREF, Metal2 from the mirror's bus under the cascode bus and out over the ring
    iref_bus = _under_label(mirror_cell, tail, "IREF")
    iref = (iref_bus[0], snap(iref_bus[1] + 0.1), edge[2], snap(iref_bus[1] + 0.9))
    box(tech.METAL2, *iref)
    wiring.vias(cell, tech.VIA2, iref_bus[0], iref[1], iref_bus[2], iref[3], enclosure=tech.VN_C)
    cell.label("IREF", tech.METAL2, inner[2], iref[1], edge[2], iref[3])

    # VDD, Metal4 out over the left side of the ring
    vdd = (edge[0], snap(vy - PAD / 2), snap(vx + PAD / 2), snap(vy + PAD / 2))
    box(tech.METAL4, *vdd)
    cell.label("VDD", tech.METAL4, edge[0], vdd[1], inner[0], vdd[3])

    # INPUTS, each bottom plate out over the lower side of the ring
    for phase, part in coupling.items():
        plate = part.port("MINUS")
        xc = snap((plate[0] + plate[2]) / 2)
        tab = (snap(xc - 3.0), edge[1], snap(xc + 3.0), plate[3])
        box(tech.METAL5, *tab)
        cell.label(f"IN{phase}", tech.METAL5, tab[0], edge[1], tab[2], inner[1])

    # OUTPUTS AND CODE, up over the far side of the ring
    line_y0 = min(strap[net][1] for net in lines)
    for net, (x0, x1) in lines.items():
        box(tech.TOPMETAL2, x0, line_y0, x1, edge[3])
        cell.label(net, tech.TOPMETAL2, x0, inner[3], x1, edge[3])
    for bit in range(4):
        line = bank.port(f"TUNE{bit}")
        box(tech.METAL2, line[0], line[1], line[2], edge[3])
        cell.label(f"TUNE{bit}", tech.METAL2, line[0], inner[3], line[2], edge[3])

    # VSS OF THE CAPACITOR COLUMN AND THE CELLS' RINGS
    for part in column:
        plate = part.port("MINUS")
        outline = part.outline
        tab = (edge[0], snap(outline[1] + 4.0), outline[0] + 1.0, snap(outline[1] + 10.0))
        box(tech.METAL5, *tab)
        wiring.stack(cell, edge[0], tab[1], inner[0], tab[3], 1, 5)
    rings = [part.outline for part in [*resistors.values(), bias]]
    box(tech.METAL1, edge[0], band_y, max(outline[2] for outline in rings), snap(band_y + 0.6))
    bias_outline = bias.outline
    box(tech.METAL1, -0.5, snap(bias_outline[3] - 0.6), 0.5, snap(qy0 + 0.6))
    mirror_outline = tail.outline
    # The bank's ring reaches the quad's on Metal2. On Metal1 the kit's flat LVS lost the bank's
    # devices of bits 0, 1 and 3 (note Doubler stage, Layout).
    for side in (-1, 1):
        x0, x1 = sorted((snap(side * (qx1 - 4.0)), snap(side * (qx1 - 3.0))))
        box(tech.METAL2, x0, snap(qy1 - 0.6), x1, snap(by0 + 0.6))
        wiring.vias(cell, tech.VIA1, x0, snap(qy1 - 0.6), x1, qy1)
        wiring.vias(cell, tech.VIA1, x0, by0, x1, snap(by0 + 0.6))
    box(tech.METAL1, snap(qx1 - 0.6), snap(qy0 + 1.0), snap(mirror_outline[0] + 0.6), snap(qy0 + 2.0))


def _patches(y0, y1, length, count=3):
    """count spans of the given length spread evenly over y0 to y1: via patches that carry a
    sheet's current without an extracted resistor for every cut of a full array."""
    step = (y1 - y0 - length) / (count - 1)
    return [(snap(y0 + index * step), snap(y0 + index * step + length)) for index in range(count)]


def _dbox(box):
    return kdb.Box(tech.dbu(box[0]), tech.dbu(box[1]), tech.dbu(box[2]), tech.dbu(box[3]))


def _under_label(generated, part, net):
    """The shape under a placed cell's port label, in the stage's coordinates."""
    metal, label = generated.labels[net]
    region = kdb.Region(generated.top.begin_shapes_rec(generated.layer(metal))).merged()
    probe = kdb.Region(kdb.Box(tech.dbu(label[0]), tech.dbu(label[1]), tech.dbu(label[2]), tech.dbu(label[3])))
    hits = list(region.interacting(probe).each())
    if len(hits) != 1:
        raise ValueError(f"the {generated.name} label {net} sits on {len(hits)} shapes, expected one")
    found = hits[0].bbox().to_dtype(tech.DBU)
    return part.box(found.left, found.bottom, found.right, found.top)


def _topvia1(cell, x0, y0, x1, y1):
    """TopVia1 over a Metal5 box whose TopMetal1 strap has the same x edges and runs on in y."""
    return wiring.cuts(cell, 5, x0, y0, x1, y1, margins=(tech.TV1_D, tech.TV1_C))


def _hold(name, current, amount, per_unit):
    """A conductor of amount cuts, or of amount um of width, at the 125 C derating."""
    limit = amount * per_unit * tech.HOT_DERATING
    if current > limit + 1e-9:
        raise ValueError(f"{name} carries {current:.3g} mA at 125 C, over its limit of {limit:.3g} mA")


PAD = 0.4                         # um, Metal2 and up over a single via, for Mn.d


def _centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def lift(cell, x, y, low, high):
    """One via a level from metal low to high, centred on (x, y), on a small head or pad."""
    size = tech.VN_A
    for level in range(low, high):
        cell.box(wiring.CUTS[level - 1], snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
    for level in range(max(low, 2), high + 1):
        cell.box(wiring.METALS[level - 1], snap(x - PAD / 2), snap(y - PAD / 2), snap(x + PAD / 2), snap(y + PAD / 2))
