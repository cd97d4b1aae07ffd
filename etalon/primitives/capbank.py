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
SIDE = 0.9                       # slot edge to MIM, half of TM1.b between neighbouring top plates with their overhang
MIM_GAP = 1.8                    # between the two MIMs of a slot: TM1.b and the plates' overhang, with Metal5 apart
TUNE_WIDTH = 0.3                 # Metal2 TUNE lines at the column's edges, bits 0 and 1 left, 2 and 3 right
TUNE_SPACE = 0.25
TUNE_EDGE = 0.1                  # slot edge to the outer TUNE line
SWITCH_STRIP = 0.21              # Metal1 over the switch's drains, Via1 with V1.c; narrower than usual to keep A from B
STRAP_GAP = 0.8                  # between the A and B straps over the switch
STRAP_MARGIN = 0.2               # from the switch diffusion's edges to its straps
LINK = 1.3                       # Metal4 between the units of a bit, beside the switch row
# Two rows of Via4 on each bottom plate's reach: at 9 ohm a via, one row of 21 cost a quarter ohm
REACH = snap_up(tech.MIM_I + 2 * tech.VN_A + tech.VN_B + tech.VN_C1)
ROUTE = (1.2, 1.7)               # y of the Metal4 run from a bit's A node to its DC path, above the tie stacks
TIE_TO_DIFFUSION = snap(tech.PSD_C1 + tech.PSD_J + tech.GAT_C)
RESISTOR_LIFT = snap(tech.PSD_C1 + tech.EXTB_C)                  # EXTBlock of a DC path to the rail's pSD


@dataclass(frozen=True)
class Frame:
    """Places inside one slot of the array, in um from its lower-left corner."""
    width: float
    height: float
    mim_p: float                 # x of the MIM on OUTP
    mim_n: float                 # x of the MIM on OUTN
    mim_y: float
    switch_y: float              # bottom of the switch diffusion
    tune: list                   # x0 of each TUNE line, bit 0 first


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
        raise ValueError(f"{segments} path segments: the count must be even so that both ends sit at the bottom")
    mim.check_size(float(unit["w"]), float(unit["l"]))
    margin = float(params["ring_margin"])
    if not (margin >= resistor.RING_MARGIN - 1e-9) or not tech.on_grid(margin):
        raise ValueError(f"ring margin {margin} um must be on the grid and at least {resistor.RING_MARGIN} um")


def frame(params, unit):
    cw, cl = float(unit["w"]), float(unit["l"])
    fingers, fw, fl = params["switch_fingers"], float(params["switch_w"]), float(params["switch_l"])
    width = snap(2 * SIDE + 2 * cw + MIM_GAP)
    row = snap(2 * mos.SD_END + fingers * fl + (fingers - 1) * mos.SD_INNER)

    mim_y = snap(RAIL + REACH + 0.05)
    switch_y = snap(RAIL + TIE_TO_DIFFUSION)
    # the slot holds a bottom plate with its reach, and Metal5 space to the next one
    height = snap_up(cl + tech.MIM_C + REACH + tech.MN_E)
    pitch = snap(TUNE_WIDTH + TUNE_SPACE)
    tune = [TUNE_EDGE, snap(TUNE_EDGE + pitch), snap(width - TUNE_EDGE - pitch - TUNE_WIDTH),
            snap(width - TUNE_EDGE - TUNE_WIDTH)]
    left = snap(width / 2 - row / 2)
    if left < tune[1] + TUNE_WIDTH + 0.5 or left < SIDE - tech.MIM_C + LINK + 0.3:
        raise ValueError(f"a switch of {fingers} fingers ({row} um) leaves no room for the TUNE lines and the node links")
    strap = snap((fw - 2 * STRAP_MARGIN - STRAP_GAP) / 2)
    if strap < tech.VN_A + 2 * tech.VN_C1 - 1e-9:
        raise ValueError(f"a switch finger of {fw} um leaves straps of {strap} um, under the "
                         f"{snap(tech.VN_A + 2 * tech.VN_C1)} um that a via with its endcaps needs")
    top_of_switch = switch_y + fw + 1.0
    if top_of_switch > height:
        raise ValueError(f"a switch finger of {fw} um does not fit under the slot's MIM")
    return Frame(width, height, SIDE, snap(SIDE + cw + MIM_GAP), mim_y, switch_y, tune)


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

    # SWITCH; its drains alternate between the two nodes
    diffusions = ["A" if index % 2 == 0 else "B" for index in range(fingers + 1)]
    row_width = snap(2 * mos.SD_END + fingers * fl + (fingers - 1) * mos.SD_INNER)
    row = mos.draw_row(cell, "nmos", fw, fl, ["G"] * fingers, diffusions,
                       x0=snap(place.width / 2 - row_width / 2), y0=place.switch_y, strip=SWITCH_STRIP)
    cell.subckt.mos("1", "A", "G", "B", "VSS", tech.NMOS_LV, snap(fingers * fw), fl, ng=fingers)

    # Metal2 and Metal3 straps over the row, A on the lower half and B on the upper, held apart
    # by STRAP_GAP because every fF between them adds to the bank's off capacitance
    middle = snap(place.switch_y + fw / 2)
    half = snap(STRAP_GAP / 2)
    straps = {"A": (snap(place.switch_y + STRAP_MARGIN), snap(middle - half)),
              "B": (snap(middle + half), snap(place.switch_y + fw - STRAP_MARGIN))}
    for net, (y0, y1) in straps.items():
        cell.box(tech.METAL2, row.x0, y0, row.x1, y1)
        cell.box(tech.METAL3, row.x0, y0, row.x1, y1)
        vias(cell, tech.VIA2, row.x0, y0, row.x1, y1)
        for strip in row.sd:
            if strip.net == net:
                half_via = snap(tech.VN_A / 2 + tech.VN_C)
                vias(cell, tech.VIA1, snap(strip.xc - half_via), y0, snap(strip.xc + half_via), y1,
                     enclosure=tech.VN_C)
    gate = (row.pads[0].x0, row.pads[0].y0, row.pads[-1].x1, row.pads[0].y1)
    cell.box(tech.METAL1, *gate)

    # CAPACITORS, top plates on the ports, bottom plates on the switch nodes. The plate on A
    # reaches down past the A strap and the plate on B up past the B strap, so that each
    # node's Metal4 sheet lies over its own strap alone.
    cap_p = mim.draw(cell, place.mim_p, place.mim_y, cw, cl, "P", "A", name="P", reach="south", reach_length=REACH)
    cap_n = mim.draw(cell, place.mim_n, place.mim_y, cw, cl, "N", "B", name="N", reach="north", reach_length=REACH)
    for net, cap, reach in (("A", cap_p, "south"), ("B", cap_n, "north")):
        y0, y1 = straps[net]
        bar = reach_bar(cap, reach)
        vias(cell, tech.VIA4, *bar)
        if reach == "south":
            cell.box(tech.METAL4, cap.bottom[0], bar[1], cap.bottom[2], y1)
        else:
            cell.box(tech.METAL4, cap.bottom[0], y0, cap.bottom[2], bar[3])
        x0, x1 = max(row.x0, cap.bottom[0]), min(row.x1, cap.bottom[2])
        vias(cell, tech.VIA3, x0, y0, x1, y1)
    return cell, place, gate, straps, (cap_p.top, cap_n.top)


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
    # the tie sits at the inner end of the plate, clear of the DC paths' Metal4 runs near the slot's sides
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
    unit, place, gate, straps, tops = draw_unit(params, unit_size, f"{source} with [unit] of {unit_source}")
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

        # gate out to its TUNE line on Metal1, up to it through Via1
        line = snap(x + place.tune[bit])
        gx0, gx1 = (line, snap(x + gate[0])) if bit < 2 else (snap(x + gate[2]), snap(line + TUNE_WIDTH))
        cell.box(tech.METAL1, gx0, snap(y + gate[1]), gx1, snap(y + gate[3]))
        vias(cell, tech.VIA1, line, snap(y + gate[1]), snap(line + TUNE_WIDTH), snap(y + gate[3]),
             enclosure=tech.VN_C)
    for index in range(dummies):
        cell.subckt.instance(f"D{index}", dummy.subckt, ["VSS"])
    cell.units = units

    # NODES OF A BIT, joined on Metal4 beside the switch row from one unit's sheet to the next one's
    a_x = (snap(place.mim_p - tech.MIM_C), snap(place.mim_p - tech.MIM_C + LINK))
    b_x = (snap(place.mim_n + float(unit_size["w"]) + tech.MIM_C - LINK), snap(place.mim_n + float(unit_size["w"]) + tech.MIM_C))
    reach = {"A": (a_x, straps["A"][1], snap(height + place.mim_y - REACH)),
             "B": (b_x, snap(place.mim_y + float(unit_size["l"]) + REACH), snap(height + straps["B"][0]))}
    for (bit, row), (next_bit, next_row) in zip(units, units[1:]):
        if bit != next_bit:
            continue
        for net, ((x0, x1), low, high) in reach.items():
            y = snap(row * height)
            cell.box(tech.METAL4, snap(width + x0), snap(y + low), snap(width + x1), snap(y + high))

    # DC PATHS, one rppd chain per node of each bit, under the dummy beside the bit's first unit
    pw, pl, segments = float(params["path_w"]), float(params["path_l"]), params["path_segments"]
    chain_width, _ = resistor.size(pw, pl, segments)
    firsts = {}
    for bit, row in units:
        firsts.setdefault(bit, row)
    a_edge = snap(width + place.mim_p - tech.MIM_C)
    b_edge = snap(width + place.mim_n + float(unit_size["w"]) + tech.MIM_C)
    b_route = (snap(straps["B"][0] + 0.3), snap(straps["B"][0] + 0.8))
    for bit, row in firsts.items():
        y = snap(row * height)
        lift = snap(y + RAIL + RESISTOR_LIFT)
        # left column: the chain runs from the rail on its left end to node A on its right end
        x_left = snap(width - 2.0 - chain_width)
        drawn = resistor.draw(cell, x_left, lift, pw, pl, segments, "VSS", f"A{bit}", name=f"PA{bit}_")
        node = _path_ends(cell, drawn.plus, drawn.minus, y)
        cell.box(tech.METAL4, node[0], node[1], a_edge, node[3])
        # right column: from node B on its left end to the rail on its right end
        x_right = snap(2 * width + 2.0)
        drawn = resistor.draw(cell, x_right, lift, pw, pl, segments, f"B{bit}", "VSS", name=f"PB{bit}_")
        node = _path_ends(cell, drawn.minus, drawn.plus, y)
        cell.box(tech.METAL4, node[0], node[1], node[2], snap(y + b_route[1]))
        cell.box(tech.METAL4, b_edge, snap(y + b_route[0]), node[2], snap(y + b_route[1]))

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
        centre = snap(column * width + place.mim_p + float(unit_size["w"]) / 2)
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


def _path_ends(cell, ground, node, y):
    """The rail end of a DC path drops to the rail; the node end rises to Metal4, whose box is returned."""
    cell.box(tech.METAL1, ground[0], y, ground[2], ground[3])
    low, high = snap(y + ROUTE[0]), snap(y + ROUTE[1])
    cell.box(tech.METAL1, node[0], node[1], node[2], high)
    stack(cell, node[0], low, node[2], high, 1, 4)
    return (node[0], low, node[2], high)
