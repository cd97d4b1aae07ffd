import tomllib
from dataclasses import dataclass
from pathlib import Path

from etalon import tech
from etalon.cell import Cell
from etalon.primitives import guard_ring, mim, mos, resistor
from etalon.primitives.wiring import stack, vias
from etalon.tech import snap, snap_up

BITS = 4
PORTS = ["OUTP", "OUTN"] + [f"TUNE{bit}" for bit in range(BITS)] + ["VSS"]

# GEOMETRY
RAIL = 0.6                       # p+ tie along the bottom of every slot
SIDE = 2.9                       # slot edge to MIM; wide enough for a DC path across a dummy slot
MIM_GAP = 1.8                    # between the two MIMs of a slot: TM1.b and the plates' overhang, with Metal5 apart
TUNE_WIDTH = 0.3                 # Metal2 TUNE lines at the column's edges, bits 0 and 1 left, 2 and 3 right
TUNE_SPACE = 0.25
TUNE_EDGE = 0.1                  # slot edge to the outer TUNE line
GATE_ROOM = 0.5                  # from the inner TUNE line to the switch's gate strap
SWITCH_STRIP = 0.21              # Metal1 over the switch's drains, Via1 with V1.c; narrower than usual to keep A from B
STRAP_GAP = 0.8                  # between the A and B straps over the switch
STRAP_MARGIN = 0.2               # from the switch diffusion's ends to its straps
LINK = 1.3                       # Metal4 between the units of a bit, at the slot's sides
# Two rows of Via4 on each bottom plate's reach: at 9 ohm a via, one row of 21 cost a quarter ohm
REACH = snap_up(tech.MIM_I + 2 * tech.VN_A + tech.VN_B + tech.VN_C1)
SWITCH_LIFT = snap(tech.PSD_C1 + tech.PSD_D)                     # rail's pSD to the switch's n+ diffusion
PATH_LIFT = 0.2                  # DC path above the dummy's tie stack
PATH_GAP = 0.4                   # DC path's node end to the unit column
LANDING = 0.2                    # Metal1 past a DC path's end, under its Via1 to Via3
ROUTE = 0.5                      # Metal4 from a DC path to its node


@dataclass(frozen=True)
class Frame:
    """Places inside one slot of the array, in um from its lower-left corner."""
    width: float
    height: float
    mim_p: float                 # x of the MIM on OUTP
    mim_n: float                 # x of the MIM on OUTN
    mim_y: float
    switch_x: float              # left end of the switch diffusion, whose fingers run along x
    switch_y: float              # bottom of the switch diffusion
    row: float                   # height of the switch diffusion
    overhang: float              # gate strap past each end of the diffusion
    floor: float                 # lowest Metal4 on B, clear of the plate below reaching up
    path_y: float                # bottom of a DC path in a dummy slot
    tune: list                   # x0 of each TUNE line, bit 0 first


class Turned:
    """Draws into a cell with x and y exchanged.

    The drawing's x runs up from y0 and its y runs along x from x0, towards smaller x when
    mirrored. box() returns the box as the drawing gave it, so that generators which reuse
    their own boxes keep working.
    """

    def __init__(self, cell, x0, y0, mirrored=False):
        self.cell = cell
        self.x0, self.y0 = x0, y0
        self.sign = -1 if mirrored else 1
        self.subckt = getattr(cell, "subckt", None)

    def place(self, x0, y0, x1, y1):
        xa, xb = snap(self.x0 + self.sign * y0), snap(self.x0 + self.sign * y1)
        return (min(xa, xb), snap(self.y0 + x0), max(xa, xb), snap(self.y0 + x1))

    def box(self, spec, x0, y0, x1, y1):
        self.cell.box(spec, *self.place(x0, y0, x1, y1))
        return (x0, y0, x1, y1)


class Outline:
    """Takes a drawing's boxes and keeps their extent."""

    def __init__(self):
        self.extent = None

    def box(self, spec, x0, y0, x1, y1):
        known = self.extent or (x0, y0, x1, y1)
        self.extent = (min(known[0], x0), min(known[1], y0), max(known[2], x1), max(known[3], y1))
        return (x0, y0, x1, y1)


# PARAMETERS

def load(path="design/capbank.toml"):
    return tomllib.loads(Path(path).read_text())


def check(params, unit):
    order = params["order"]
    if not isinstance(order, str) or any(digit not in "0123" for digit in order):
        raise ValueError(f"bank order {order!r} must be a string of bits from 0 to 3")
    for bit in range(BITS):
        if order.count(str(bit)) != 2 ** bit:
            raise ValueError(f"bit {bit} has {order.count(str(bit))} units in the order, not {2 ** bit}")
    groups = [digit for index, digit in enumerate(order) if index == 0 or order[index - 1] != digit]
    if len(groups) != BITS:
        raise ValueError(f"bank order {order}: the units of a bit must sit next to each other")

    fingers = params["switch_fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"switch finger count {fingers!r} must be even and at least 2")
    mos.check_size(float(params["switch_w"]), float(params["switch_l"]))
    segments = params["path_segments"]
    resistor.check_size(float(params["path_w"]), float(params["path_l"]), segments)
    if segments % 2:
        raise ValueError(f"{segments} path segments: the count must be even so that both ends sit at one end")
    mim.check_size(float(unit["w"]), float(unit["l"]))
    margin = float(params["ring_margin"])
    if not (margin >= resistor.RING_MARGIN - 1e-9) or not tech.on_grid(margin):
        raise ValueError(f"ring margin {margin} um must be on the grid and at least {resistor.RING_MARGIN} um")


def switch_row(cell, fingers, fw, fl):
    """The switch drawn along x in its own frame: diffusions alternate between A and B."""
    diffusions = ["A" if index % 2 == 0 else "B" for index in range(fingers + 1)]
    return mos.draw_row(cell, "nmos", fw, fl, ["G"] * fingers, diffusions, strip=SWITCH_STRIP)


def frame(params, unit):
    cw, cl = float(unit["w"]), float(unit["l"])
    fingers, fw, fl = params["switch_fingers"], float(params["switch_w"]), float(params["switch_l"])
    width = snap(2 * SIDE + 2 * cw + MIM_GAP)
    # the slot holds a bottom plate with its reach, and Metal5 space to the next one
    height = snap_up(cl + tech.MIM_C + REACH + tech.MN_E)
    mim_y = snap(RAIL + REACH + 0.05)
    pitch = snap(TUNE_WIDTH + TUNE_SPACE)
    tune = [TUNE_EDGE, snap(TUNE_EDGE + pitch), snap(width - TUNE_EDGE - pitch - TUNE_WIDTH),
            snap(width - TUNE_EDGE - TUNE_WIDTH)]

    outline = Outline()
    row = switch_row(outline, fingers, fw, fl)
    length = snap(row.x1 - row.x0)
    overhang = snap(outline.extent[3] - fw)
    switch_y = snap(RAIL + SWITCH_LIFT)
    if switch_y + length > height - SWITCH_LIFT + 1e-9:
        raise ValueError(f"a switch of {fingers} fingers ({length} um) does not fit in a slot {height} um high")
    switch_x = snap(width / 2 - fw / 2)
    if switch_x - overhang < tune[1] + TUNE_WIDTH + GATE_ROOM - 1e-9:
        raise ValueError(f"a switch finger of {fw} um does not fit between the TUNE lines of a {width} um slot")
    strap = snap((fw - 2 * STRAP_MARGIN - STRAP_GAP) / 2)
    if strap < tech.VN_A + 2 * tech.VN_C1 - 1e-9:
        raise ValueError(f"a switch finger of {fw} um leaves straps of {strap} um, under the "
                         f"{snap(tech.VN_A + 2 * tech.VN_C1)} um that a via with its endcaps needs")
    floor = snap(mim_y + cl + REACH - height + tech.MN_E)

    # a DC path lies across a dummy slot, above the dummy's tie stack
    pw, pl, segments = float(params["path_w"]), float(params["path_l"]), params["path_segments"]
    across, along = resistor.size(pw, pl, segments)
    path_y = snap(mim_y - tech.MIM_I + PATH_LIFT)
    if along + PATH_GAP > width + 1e-9:
        raise ValueError(f"a DC path of {along} um does not fit across a slot of {width} um")
    if path_y + across > height - tech.PSD_C1 - tech.EXTB_C + 1e-9:
        raise ValueError(f"a DC path of {segments} segments ({across} um) does not fit in a slot {height} um high")
    return Frame(width, height, SIDE, snap(SIDE + cw + MIM_GAP), mim_y, switch_x, switch_y, length,
                 overhang, floor, path_y, tune)


# WIRING HELPERS

def rail(cell, width):
    """p+ tie along the bottom of a slot; neighbouring slots' rails abut into one."""
    cell.box(tech.ACTIV, 0.0, 0.0, width, RAIL)
    cell.box(tech.METAL1, 0.0, 0.0, width, RAIL)
    cell.box(tech.PSD, 0.0, -tech.PSD_C1, width, snap(RAIL + tech.PSD_C1))
    clear = snap(tech.CNT_B / 2)
    guard_ring._contacts_along(cell.box, clear, 0.0, snap(width - clear), RAIL, True)


def reach_bar(cap, reach):
    """Metal4 under the Via4 rows on a bottom plate's reach, clear of the MIM by MIM.i."""
    height = snap(REACH - tech.MIM_I)
    if reach == "south":
        return (cap.bottom[0], cap.bottom[1], cap.bottom[2], snap(cap.bottom[1] + height))
    return (cap.bottom[0], snap(cap.bottom[3] - height), cap.bottom[2], cap.bottom[3])


# SLOTS

def draw_unit(params, unit, source):
    """Unit capacitor of the bank: OUTP - MIM - switch - MIM - OUTN, switch nodes A and B as ports."""
    cw, cl = float(unit["w"]), float(unit["l"])
    fingers, fw, fl = params["switch_fingers"], float(params["switch_w"]), float(params["switch_l"])
    place = frame(params, unit)
    cell = Cell("capbank_unit", ["P", "N", "G", "A", "B", "VSS"], source)
    rail(cell, place.width)

    # SWITCH, fingers along x under both MIMs, drawn in its own frame and turned
    turned = Turned(cell, place.switch_x, place.switch_y)
    row = switch_row(turned, fingers, fw, fl)
    cell.subckt.mos("1", "A", "G", "B", "VSS", tech.NMOS_LV, snap(fingers * fw), fl, ng=fingers)

    # Gate straps at both ends, so that the TUNE lines on either side can take the gate, and a
    # finger's gate resistance is a quarter of what one strap would leave.
    strap_top = row.y1
    strap_bottom = snap(strap_top - mos.HEAD)
    turned.box(tech.GATPOLY, row.fingers[0], snap(fw - strap_top), snap(row.fingers[-1] + fl), snap(fw - strap_bottom))
    if fw - strap_bottom < -tech.GAT_C:
        for x in row.fingers:
            turned.box(tech.GATPOLY, x, snap(fw - strap_bottom), snap(x + fl), -tech.GAT_C)
    for pad in row.pads:
        cy = snap(pad.y0 + tech.M1_C1)
        cx = snap(pad.xc - tech.CNT_A / 2)
        turned.box(tech.CONT, cx, snap(fw - cy - tech.CNT_A), snap(cx + tech.CNT_A), snap(fw - cy))
    pads = row.pads
    gates = {
        "right": turned.place(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1),
        "left": turned.place(pads[0].x0, snap(fw - pads[0].y1), pads[-1].x1, snap(fw - pads[0].y0)),
    }
    for gate in gates.values():
        cell.box(tech.METAL1, *gate)

    # Metal2 and Metal3 straps across the row, A over the left half of the fingers and B over
    # the right, held apart by STRAP_GAP because every fF between them adds to the bank's off
    # capacitance. Each sits under its own MIM.
    middle = snap(fw / 2)
    half = snap(STRAP_GAP / 2)
    spans = {"A": (STRAP_MARGIN, snap(middle - half)), "B": (snap(middle + half), snap(fw - STRAP_MARGIN))}
    straps = {}
    for net, (y0, y1) in spans.items():
        turned.box(tech.METAL2, row.x0, y0, row.x1, y1)
        turned.box(tech.METAL3, row.x0, y0, row.x1, y1)
        vias(turned, tech.VIA2, row.x0, y0, row.x1, y1)
        for strip in row.sd:
            if strip.net == net:
                half_via = snap(tech.VN_A / 2 + tech.VN_C)
                vias(turned, tech.VIA1, snap(strip.xc - half_via), y0, snap(strip.xc + half_via), y1,
                     enclosure=tech.VN_C)
        straps[net] = turned.place(row.x0, y0, row.x1, y1)

    # CAPACITORS, top plates on the ports, bottom plates on the switch nodes. The plate on A
    # reaches down and its Metal4 sheet rises to the top of the A strap; the plate on B
    # reaches up and its sheet comes down over the B strap alone.
    cap_p = mim.draw(cell, place.mim_p, place.mim_y, cw, cl, "P", "A", name="P", reach="south", reach_length=REACH)
    cap_n = mim.draw(cell, place.mim_n, place.mim_y, cw, cl, "N", "B", name="N", reach="north", reach_length=REACH)
    a_strap, b_strap = straps["A"], straps["B"]
    bar = reach_bar(cap_p, "south")
    vias(cell, tech.VIA4, *bar)
    a_sheet = (min(cap_p.bottom[0], a_strap[0]), bar[1], a_strap[2], a_strap[3])
    cell.box(tech.METAL4, *a_sheet)
    vias(cell, tech.VIA3, *a_strap)
    bar = reach_bar(cap_n, "north")
    vias(cell, tech.VIA4, *bar)
    b_sheet = (b_strap[0], place.floor, max(cap_n.bottom[2], b_strap[2]), bar[3])
    cell.box(tech.METAL4, *b_sheet)
    vias(cell, tech.VIA3, b_strap[0], max(place.floor, b_strap[1]), b_strap[2], b_strap[3])
    return cell, place, gates, {"A": a_sheet, "B": b_sheet}, (cap_p.top, cap_n.top)


def draw_dummy(params, unit, source):
    """A slot's two MIMs on VSS, drawn as the unit's, on one Metal5 plate tied down to the rail.

    The top plates are tied by the bank, which joins them on TopMetal1 and ties them to the
    bottom plates in the lowest row, where a TopVia1 pad below a MIM meets no plate.
    """
    cw, cl = float(unit["w"]), float(unit["l"])
    place = frame(params, unit)
    cell = Cell("capbank_dummy", ["VSS"], source)
    rail(cell, place.width)
    cap_p = mim.draw(cell, place.mim_p, place.mim_y, cw, cl, "VSS", "VSS", name="P", reach="south", reach_length=REACH)
    cap_n = mim.draw(cell, place.mim_n, place.mim_y, cw, cl, "VSS", "VSS", name="N", reach="north", reach_length=REACH)
    cell.box(tech.METAL5, cap_p.bottom[0], cap_n.bottom[1], cap_n.bottom[2], cap_p.bottom[3])
    cell.box(tech.TOPMETAL1, cap_p.top[0], cap_p.top[1], cap_n.top[2], cap_p.top[3])
    # the tie sits below the DC paths, at the inner end of the plate
    bar = reach_bar(cap_p, "south")
    x1 = snap(cap_p.bottom[2] - 0.2)
    x0 = snap(x1 - 1.0)
    cell.box(tech.METAL4, x0, 0.0, x1, bar[3])
    vias(cell, tech.VIA4, x0, bar[1], x1, bar[3])
    stack(cell, x0, 0.0, x1, RAIL, 1, 4)
    top = (cap_p.top[0], cap_p.top[1], cap_n.top[2], cap_p.top[3])
    return cell, place, top, cap_p.bottom


# BANK

def build(params=None, source="design/capbank.toml", unit_source="design/mim.toml"):
    params = params if params is not None else load(source)
    unit_size = mim.load(unit_source)["unit"]
    check(params, unit_size)
    unit, place, gates, sheets, tops = draw_unit(params, unit_size, f"{source} with [unit] of {unit_source}")
    dummy, _, dummy_top, dummy_bottom = draw_dummy(params, unit_size, source)
    order = params["order"]
    rows = len(order) + 2
    width, height = place.width, place.height

    cell = Cell("capbank", PORTS, f"{source} and {unit_source} [unit]")
    unit_cell = cell.adopt(unit)
    dummy_cell = cell.adopt(dummy)

    # ARRAY: one column of units, bottom to top in the given order, in a ring of dummy slots
    dummies = 0
    for row in range(rows):
        for column in range(3):
            x, y = snap(column * width), snap(row * height)
            if column == 1 and 0 < row < rows - 1:
                continue
            cell.place(dummy_cell, x, y)
            dummies += 1
    count = {bit: 0 for bit in range(BITS)}
    units = []
    for index, digit in enumerate(order):
        bit, row = int(digit), index + 1
        x, y = width, snap(row * height)
        cell.place(unit_cell, x, y)
        nets = ["OUTP", "OUTN", f"TUNE{bit}", f"A{bit}", f"B{bit}", "VSS"]
        cell.subckt.instance(f"B{bit}_{count[bit]}", unit.subckt, nets)
        count[bit] += 1
        units.append((bit, row))

        # gate out to its TUNE line on Metal1 from the strap on that side, up to it through Via1
        line = snap(x + place.tune[bit])
        if bit < 2:
            gate = gates["left"]
            gx0, gx1 = line, snap(x + gate[0])
        else:
            gate = gates["right"]
            gx0, gx1 = snap(x + gate[2]), snap(line + TUNE_WIDTH)
        cell.box(tech.METAL1, gx0, snap(y + gate[1]), gx1, snap(y + gate[3]))
        vias(cell, tech.VIA1, line, snap(y + gate[1]), snap(line + TUNE_WIDTH), snap(y + gate[3]),
             enclosure=tech.VN_C)
    for index in range(dummies):
        cell.subckt.instance(f"D{index}", dummy.subckt, ["VSS"])
    cell.units = units

    # NODES OF A BIT, joined on Metal4 at the slot's sides from one unit's sheet to the next one's
    cw = float(unit_size["w"])
    a_x = (snap(place.mim_p - tech.MIM_C), snap(place.mim_p - tech.MIM_C + LINK))
    b_x = (snap(place.mim_n + cw + tech.MIM_C - LINK), snap(place.mim_n + cw + tech.MIM_C))
    b_bar = snap(place.mim_y + float(unit_size["l"]) + tech.MIM_I)
    reach = {"A": (a_x, sheets["A"][3], snap(height + sheets["A"][1])),
             "B": (b_x, b_bar, snap(height + place.floor))}
    for (bit, row), (next_bit, next_row) in zip(units, units[1:]):
        if bit != next_bit:
            continue
        for net, ((x0, x1), low, high) in reach.items():
            y = snap(row * height)
            cell.box(tech.METAL4, snap(width + x0), snap(y + low), snap(width + x1), snap(y + high))

    # DC PATHS, one rppd chain per node of each bit, across the dummy slot beside the bit's first
    # unit: A in the left column, B in the right, each with both ends next to the unit column
    pw, pl, segments = float(params["path_w"]), float(params["path_l"]), params["path_segments"]
    firsts = {}
    for bit, row in units:
        firsts.setdefault(bit, row)
    for bit, row in firsts.items():
        y = snap(row * height)
        for net in ("A", "B"):
            if net == "A":
                turned = Turned(cell, snap(width - PATH_GAP), snap(y + place.path_y), mirrored=True)
            else:
                turned = Turned(cell, snap(2 * width + PATH_GAP), snap(y + place.path_y))
            drawn = resistor.draw(turned, 0.0, 0.0, pw, pl, segments, "VSS", f"{net}{bit}", name=f"P{net}{bit}_")
            ground = turned.place(*drawn.plus)
            node = turned.place(*drawn.minus)
            cell.box(tech.METAL1, ground[0], y, ground[2], ground[3])
            sheet = sheets[net]
            if net == "A":
                landing = (node[0], node[1], snap(node[2] + LANDING), node[3])
                jog = (snap(width + sheet[0]), snap(width + sheet[0] + ROUTE))
                run = (landing[0], jog[1])
            else:
                landing = (snap(node[0] - LANDING), node[1], node[2], node[3])
                jog = (snap(width + sheet[2] - ROUTE), snap(width + sheet[2]))
                run = (jog[0], landing[2])
            stack(cell, *landing, 1, 4)
            cell.box(tech.METAL4, run[0], landing[1], run[1], landing[3])
            low, high = snap(y + sheet[1]), snap(y + sheet[3])
            if landing[1] < low or landing[3] > high:
                cell.box(tech.METAL4, jog[0], min(landing[1], low), jog[1], max(landing[3], snap(low + ROUTE)))

    # TUNE LINES at the edges of the middle column, labelled in the bottom dummy slot
    top = snap((rows - 1) * height)
    for bit in range(BITS):
        x0 = snap(width + place.tune[bit])
        cell.box(tech.METAL2, x0, RAIL, snap(x0 + TUNE_WIDTH), top)
        cell.label(f"TUNE{bit}", tech.METAL2, x0, RAIL, snap(x0 + TUNE_WIDTH), snap(RAIL + 1.0))

    # SPINES: the top plates of each side joined on TopMetal1, labelled at mid-height
    first, last = height, snap((rows - 1) * height)
    mid = snap(len(order) // 2 * height + height)
    for port, plate in zip(("OUTP", "OUTN"), tops):
        x0, x1 = snap(width + plate[0]), snap(width + plate[2])
        y0, y1 = snap(first + plate[1]), snap(last - height + plate[3])
        cell.box(tech.TOPMETAL1, x0, y0, x1, y1)
        cell.label(port, tech.TOPMETAL1, x0, mid, x1, snap(mid + 2.0))

    # DUMMY TOP PLATES, joined on TopMetal1 down the outer columns and across the end rows, and
    # tied to the bottom plates in the lowest row
    top_row = snap((rows - 1) * height)
    for column in (0, 2):
        x = snap(column * width)
        cell.box(tech.TOPMETAL1, snap(x + dummy_top[0]), dummy_top[1], snap(x + dummy_top[2]),
                 snap(top_row + dummy_top[3]))
    for y in (0.0, top_row):
        cell.box(tech.TOPMETAL1, dummy_top[0], snap(y + dummy_top[1]), snap(2 * width + dummy_top[2]),
                 snap(y + dummy_top[3]))
    half = snap(tech.TM1_A / 2)
    via_y = snap(dummy_bottom[1] + tech.TV1_C)
    for column in range(3):
        centre = snap(column * width + place.mim_p + cw / 2)
        cell.box(tech.TOPVIA1, snap(centre - tech.TV1_A / 2), via_y, snap(centre + tech.TV1_A / 2),
                 snap(via_y + tech.TV1_A))
        cell.box(tech.TOPMETAL1, snap(centre - half), snap(via_y - tech.TV1_D), snap(centre + half), dummy_top[3])

    # GUARD RING, with every rail run into its sides
    margin, ring = float(params["ring_margin"]), float(params["ring_width"])
    array_width, array_height = snap(3 * width), snap(rows * height)
    outer = guard_ring.draw(cell, (-margin, -margin, snap(array_width + margin), snap(array_height + margin)), ring)
    for row in range(rows):
        y = snap(row * height)
        for x0, x1 in ((-margin, 0.0), (array_width, snap(array_width + margin))):
            cell.box(tech.ACTIV, x0, y, x1, snap(y + RAIL))
            cell.box(tech.METAL1, x0, y, x1, snap(y + RAIL))
            cell.box(tech.PSD, x0, snap(y - tech.PSD_C1), x1, snap(y + RAIL + tech.PSD_C1))
    cell.label("VSS", tech.METAL1, outer[0], outer[1], snap(outer[0] + ring), snap(outer[1] + ring))
    return cell
