import tomllib
from dataclasses import dataclass
from pathlib import Path

from etalon import tech
from etalon.cell import Cell
from etalon.primitives import guard_ring, mim, mos, resistor
from etalon.tech import snap, snap_up

BITS = 4
PORTS = ["OUTP", "OUTN"] + [f"TUNE{bit}" for bit in range(BITS)] + ["VSS"]

# GEOMETRY
TRACK = 0.5                      # TUNE tracks and risers
NODE_TRACK = 1.5                 # switch node tracks, wide because every ohm in series with a MIM costs Q
DROP = 3.0                       # Metal4 from a bottom plate down to its switch node
TRACK_SPACE = 0.4
GAP = 0.6                        # between the switch and the DC-path resistors
EDGE = 0.4                       # from the side of the left dummy column to the first TUNE riser
BUS = 2.0                        # TopMetal1 bus beside each column
BUS_CLEAR = 1.7                  # bus to MIM, so that a dummy's top plate keeps TM1.b from a passing bus
HALF_SPACE = 1.0                 # from a unit's side to its bus, half the space between two buses
BUS_MARGIN = snap(HALF_SPACE + BUS + BUS_CLEAR)
MIM_GAP = 2.2                    # between the two MIMs of a unit, over TM1.b with the top plates' overhang
VIA_PITCH = snap(tech.VN_A + tech.VN_B)
MIN_SWITCH_W = snap(2 * tech.CNT_C + 2 * tech.CNT_A + tech.CNT_B)     # two contacts, so the strip takes a Via1


@dataclass(frozen=True)
class Unit:
    cell: Cell
    width: float
    height: float
    gate: tuple                  # Metal1 bar over the gate contacts
    tracks: list                 # y0 of each TUNE track, bit 0 first
    mim_y: float                 # lower edge of both MIMs


# PARAMETERS

def load(path="design/capbank.toml"):
    return tomllib.loads(Path(path).read_text())


def check(params, unit):
    pattern = params["pattern"]
    if not isinstance(pattern, list) or not pattern or any(not isinstance(row, str) for row in pattern):
        raise ValueError("the bank pattern must be a list of rows of bit digits")
    if len({len(row) for row in pattern}) != 1:
        raise ValueError("the rows of the bank pattern differ in length")
    digits = "".join(pattern)
    if any(digit not in "0123" for digit in digits):
        raise ValueError(f"the bank pattern holds {digits!r}; every slot must be a bit from 0 to 3")
    for bit in range(BITS):
        if digits.count(str(bit)) != 2 ** bit:
            raise ValueError(f"bit {bit} has {digits.count(str(bit))} units in the pattern, not {2 ** bit}")

    fingers = params["switch_fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"switch finger count {fingers!r} is not a whole number of at least 1")
    mos.check_size(float(params["switch_w"]), float(params["switch_l"]))
    if float(params["switch_w"]) < MIN_SWITCH_W - 1e-9:
        raise ValueError(f"switch finger {params['switch_w']} um is under {MIN_SWITCH_W} um, "
                         "the least whose source and drain strips take a Via1")
    segments = params["path_segments"]
    resistor.check_size(float(params["path_w"]), float(params["path_l"]), segments)
    if segments % 2:
        raise ValueError(f"{segments} path segments: the count must be even so that both ends sit at the bottom")
    mim.check_size(float(unit["w"]), float(unit["l"]))
    margin = float(params["ring_margin"])
    if not (margin >= resistor.RING_MARGIN - 1e-9) or not tech.on_grid(margin):
        raise ValueError(f"ring margin {margin} um must be on the grid and at least {resistor.RING_MARGIN} um")


# WIRING HELPERS

def vias(cell, spec, x0, y0, x1, y1, pitch=VIA_PITCH, size=tech.VN_A, enclosure=tech.VN_C1):
    """As many vias as fit in the box with the given enclosure, centred in it."""
    columns = int((x1 - x0 - 2 * enclosure - size + 1e-9) // pitch) + 1
    rows = int((y1 - y0 - 2 * enclosure - size + 1e-9) // pitch) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a via in ({x0}, {y0}) to ({x1}, {y1})")
    first_x = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
    first_y = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = snap(first_x + column * pitch), snap(first_y + row * pitch)
            cell.box(spec, x, y, snap(x + size), snap(y + size))


def stack(cell, x0, y0, x1, y1, low, high):
    """Vias and pads from metal low up to metal high (1 to 5) over one box."""
    metals = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5]
    cuts = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4]
    for level in range(low, high + 1):
        cell.box(metals[level - 1], x0, y0, x1, y1)
    for level in range(low, high):
        vias(cell, cuts[level - 1], x0, y0, x1, y1)


def via_column(cell, spec, strip, enclosure):
    """One column of vias along a Metal1 strip, with endcaps at its ends."""
    half = snap(tech.VN_A / 2 + tech.VN_C1)
    vias(cell, spec, snap(strip.xc - half), snap(strip.y0 + enclosure - tech.VN_C1), snap(strip.xc + half),
         snap(strip.y1 - enclosure + tech.VN_C1), enclosure=tech.VN_C1)


def tie_band(cell, x0, y0, x1, y1):
    """p+ substrate tie with contacts on Metal1."""
    cell.box(tech.ACTIV, x0, y0, x1, y1)
    cell.box(tech.METAL1, x0, y0, x1, y1)
    grow = tech.PSD_C1
    cell.box(tech.PSD, snap(x0 - grow), snap(y0 - grow), snap(x1 + grow), snap(y1 + grow))
    # contacts stay clear of the ends, where the band abuts the next unit's
    clear = snap(tech.CNT_B / 2)
    guard_ring._contacts_along(cell.box, snap(x0 + clear), y0, snap(x1 - clear), y1, True)


# UNITS

def frame(params, unit):
    """Width of a unit and the place of its parts, shared by the unit and the dummy."""
    cw, cl = float(unit["w"]), float(unit["l"])
    fingers, fw, fl = params["switch_fingers"], float(params["switch_w"]), float(params["switch_l"])
    pw, pl, segments = float(params["path_w"]), float(params["path_l"]), params["path_segments"]
    rail = float(params["ring_width"])

    switch_width = snap(2 * mos.SD_END + fingers * fl + (fingers - 1) * mos.SD_INNER)
    res_width, res_height = resistor.size(pw, pl, segments)
    # The resistors keep out from under the output buses, which would couple straight into them
    inset = snap(HALF_SPACE + BUS + 1.0)
    lower = snap(2 * inset + 2 * res_width + 2 * GAP + switch_width)
    upper = snap(2 * BUS_MARGIN + 2 * cw + MIM_GAP)
    width = snap_up(max(lower, upper))

    place = {"rail": rail, "track": snap(rail + TRACK_SPACE)}
    place["devices"] = snap(place["track"] + NODE_TRACK + 0.5)
    place["res_a"] = inset
    place["switch"] = snap(inset + res_width + GAP + (width - lower) / 2)
    place["res_b"] = snap(width - inset - res_width)
    place["mim_p"] = BUS_MARGIN
    place["mim_n"] = snap(width - BUS_MARGIN - cw)
    return width, switch_width, res_height, place


def draw_unit(params, unit, source):
    cw, cl = float(unit["w"]), float(unit["l"])
    fingers, fw, fl = params["switch_fingers"], float(params["switch_w"]), float(params["switch_l"])
    pw, pl, segments = float(params["path_w"]), float(params["path_l"]), params["path_segments"]
    width, switch_width, res_height, place = frame(params, unit)
    cell = Cell("capbank_unit", ["P", "N", "G", "VSS"], source)

    # RAIL AND TRACKS
    tie_band(cell, 0.0, 0.0, width, place["rail"])
    track0, track1 = place["track"], snap(place["track"] + NODE_TRACK)

    # SWITCH
    diffusions = ["A" if index % 2 == 0 else "B" for index in range(fingers + 1)]
    row = mos.draw_row(cell, "nmos", fw, fl, ["G"] * fingers, diffusions,
                       x0=place["switch"], y0=snap(place["devices"] + tech.GAT_C))
    cell.subckt.mos("1", "A", "G", "B", "VSS", tech.NMOS_LV, snap(fingers * fw), fl, ng=fingers)
    for strip in row.sd:
        via_column(cell, tech.VIA1, strip, tech.V1_C1)
        if strip.net == "A":
            cell.box(tech.METAL2, strip.x0, track0, strip.x1, strip.y1)
        else:
            cell.box(tech.METAL2, strip.x0, strip.y0, strip.x1, strip.y1)
            via_column(cell, tech.VIA2, strip, tech.VN_C1)
            cell.box(tech.METAL3, strip.x0, track0, strip.x1, strip.y1)
    pads = row.pads
    gate = cell.box(tech.METAL1, pads[0].x0, pads[0].y0, pads[-1].x1, snap(pads[0].y1 + 0.3))
    a_strips = [strip for strip in row.sd if strip.net == "A"]
    b_strips = [strip for strip in row.sd if strip.net == "B"]

    # DC PATHS
    # Both chains run from their switch node up and back down to the rail, so both ends sit low.
    drawn_a = resistor.draw(cell, place["res_a"], place["devices"], pw, pl, segments, "A", "VSS", name="A")
    drawn_b = resistor.draw(cell, place["res_b"], place["devices"], pw, pl, segments, "B", "VSS", name="B")
    for drawn in (drawn_a, drawn_b):
        end = drawn.minus
        cell.box(tech.METAL1, end[0], 0.0, end[2], end[3])
    head = drawn_a.plus
    cell.box(tech.METAL1, head[0], track0, head[2], head[3])
    stack(cell, head[0], track0, head[2], track1, 1, 2)
    head = drawn_b.plus
    cell.box(tech.METAL1, head[0], track0, head[2], head[3])
    stack(cell, head[0], track0, head[2], track1, 1, 3)

    # TUNE TRACKS, drawn by the bank across each row
    tracks_y0 = snap(gate[3] + TRACK_SPACE)
    tracks = [snap(tracks_y0 + bit * (TRACK + TRACK_SPACE)) for bit in range(BITS)]
    top_of_lower = max(tracks[-1] + TRACK, drawn_a.box[3], row.y1)

    # CAPACITORS
    mim_y = snap(top_of_lower + 0.5 + mim.BOTTOM_REACH)
    cap_p = mim.draw(cell, place["mim_p"], mim_y, cw, cl, "P", "A", name="P")
    cap_n = mim.draw(cell, place["mim_n"], mim_y, cw, cl, "N", "B", name="N")
    cell.box(tech.TOPMETAL1, HALF_SPACE, cap_p.top[1], cap_p.top[2], cap_p.top[3])
    cell.box(tech.TOPMETAL1, cap_n.top[0], cap_n.top[1], snap(width - HALF_SPACE), cap_n.top[3])

    # BOTTOM PLATES TO THE SWITCH NODES
    # Each plate drops on Metal4 from a Via4 row on its south strip to the node's track.
    def drop(cap, low_x0, low_x1):
        x0 = snap((max(cap.bottom[0], low_x0) + min(cap.bottom[2], low_x1)) / 2 - DROP / 2)
        x1 = snap(x0 + DROP)
        y_via = snap(cap.bottom[1] + tech.VN_C1 + tech.VN_A + tech.VN_C1)
        cell.box(tech.METAL4, x0, track0, x1, y_via)
        cell.box(tech.METAL4, cap.bottom[0], cap.bottom[1], cap.bottom[2], y_via)
        vias(cell, tech.VIA4, cap.bottom[0], cap.bottom[1], cap.bottom[2], y_via)
        return x0, x1

    x0, x1 = drop(cap_p, drawn_a.box[0], drawn_a.box[2])
    stack(cell, x0, track0, x1, track1, 2, 4)
    cell.box(tech.METAL2, min(x0, drawn_a.plus[0]), track0, a_strips[-1].x1, track1)
    x0, x1 = drop(cap_n, drawn_b.box[0], drawn_b.box[2])
    stack(cell, x0, track0, x1, track1, 3, 4)
    cell.box(tech.METAL3, b_strips[0].x0, track0, max(x1, drawn_b.plus[2]), track1)

    height = snap_up(cap_p.bottom[3] + 0.3)
    return Unit(cell, width, height, gate, tracks, mim_y)


def draw_dummy(params, unit, source, width, mim_y):
    """A unit's two MIMs with both plates on VSS, tied down to the rail."""
    cw, cl = float(unit["w"]), float(unit["l"])
    _, _, _, place = frame(params, unit)
    cell = Cell("capbank_dummy", ["VSS"], source)
    tie_band(cell, 0.0, 0.0, width, place["rail"])
    rail = place["rail"]
    for name, x in (("P", place["mim_p"]), ("N", place["mim_n"])):
        cap = mim.draw(cell, x, mim_y, cw, cl, "VSS", "VSS", name=name)

        # top plate onto its own bottom plate through one TopVia1 on the south strip
        centre = snap((cap.mim[0] + cap.mim[2]) / 2)
        via_y = snap(cap.bottom[1] + tech.TV1_C)
        half = snap(tech.TM1_A / 2)
        cell.box(tech.TOPVIA1, snap(centre - tech.TV1_A / 2), via_y, snap(centre + tech.TV1_A / 2), snap(via_y + tech.TV1_A))
        cell.box(tech.TOPMETAL1, snap(centre - half), snap(via_y - tech.TV1_D), snap(centre + half), cap.top[3])

        # bottom plate down to the rail, beside the TopVia1
        x0 = snap(cap.bottom[0] + 1.0)
        x1 = snap(x0 + 2 * TRACK)
        y_via = snap(cap.bottom[1] + tech.VN_C1 + tech.VN_A + tech.VN_C1)
        cell.box(tech.METAL4, x0, 0.0, x1, y_via)
        vias(cell, tech.VIA4, x0, cap.bottom[1], x1, y_via)
        stack(cell, x0, 0.0, x1, rail, 1, 4)
    return cell


# BANK

def build(params=None, source="design/capbank.toml", unit_source="design/mim.toml"):
    params = params if params is not None else load(source)
    unit_size = mim.load(unit_source)["unit"]
    check(params, unit_size)
    unit = draw_unit(params, unit_size, f"{source} with [unit] of {unit_source}")
    dummy = draw_dummy(params, unit_size, source, unit.width, unit.mim_y)

    pattern = params["pattern"]
    rows, columns = len(pattern) + 2, len(pattern[0]) + 2
    width, height = unit.width, unit.height
    cell = Cell("capbank", PORTS, f"{source} and {unit_source} [unit]")
    unit_cell = cell.adopt(unit.cell)
    dummy_cell = cell.adopt(dummy)

    # ARRAY; pattern row 0 is the top active row
    slots, dummies = [], 0
    for row in range(rows):
        for column in range(columns):
            x, y = snap(column * width), snap(row * height)
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            if not inner:
                cell.place(dummy_cell, x, y)
                dummies += 1
                continue
            bit = int(pattern[rows - 2 - row][column - 1])
            slots.append((bit, row, column))
    slots.sort()
    count = {bit: 0 for bit in range(BITS)}
    for bit, row, column in slots:
        x, y = snap(column * width), snap(row * height)
        cell.place(unit_cell, x, y)
        cell.subckt.instance(f"B{bit}_{count[bit]}", unit.cell.subckt, ["OUTP", "OUTN", f"TUNE{bit}", "VSS"])
        count[bit] += 1

        # gate up to its TUNE track
        gx0 = snap(x + (unit.gate[0] + unit.gate[2]) / 2 - TRACK / 2)
        gx1 = snap(gx0 + TRACK)
        track = snap(y + unit.tracks[bit])
        jumper = snap(y + unit.gate[1] + 0.1)
        cell.box(tech.METAL2, gx0, jumper, gx1, snap(track + TRACK))
        vias(cell, tech.VIA1, gx0, jumper, gx1, snap(y + unit.gate[3]))
        vias(cell, tech.VIA2, gx0, track, gx1, snap(track + TRACK))
    for index in range(dummies):
        cell.subckt.instance(f"D{index}", dummy.subckt, ["VSS"])
    cell.units = slots

    # TUNE TRACKS AND THEIR RISERS in the left dummy column
    array_width, array_height = snap(columns * width), snap(rows * height)
    risers = [snap(EDGE + bit * (TRACK + TRACK_SPACE)) for bit in range(BITS)]
    for bit in range(BITS):
        low = snap(height + unit.tracks[bit])
        high = snap((rows - 2) * height + unit.tracks[bit] + TRACK)
        for row in range(1, rows - 1):
            y = snap(row * height + unit.tracks[bit])
            cell.box(tech.METAL3, risers[bit], y, snap((columns - 1) * width), snap(y + TRACK))
            vias(cell, tech.VIA3, risers[bit], y, snap(risers[bit] + TRACK), snap(y + TRACK))
        cell.box(tech.METAL4, risers[bit], low, snap(risers[bit] + TRACK), high)
        cell.label(f"TUNE{bit}", tech.METAL4, risers[bit], low, snap(risers[bit] + TRACK), snap(low + TRACK))

    # GUARD RING, with every rail run into its sides
    margin, ring = float(params["ring_margin"]), float(params["ring_width"])
    outer = guard_ring.draw(cell, (-margin, -margin, snap(array_width + margin), snap(array_height + margin)), ring)
    for row in range(rows):
        y = snap(row * height)
        for x0, x1 in ((-margin, 0.0), (array_width, snap(array_width + margin))):
            cell.box(tech.ACTIV, x0, y, x1, snap(y + ring))
            cell.box(tech.METAL1, x0, y, x1, snap(y + ring))
            cell.box(tech.PSD, x0, snap(y - tech.PSD_C1), x1, snap(y + ring + tech.PSD_C1))
    cell.label("VSS", tech.METAL1, outer[0], outer[1], snap(outer[0] + ring), snap(outer[1] + ring))

    # OUTPUT BUSES, OUTP to a bar above the ring and OUTN to one below
    top_bar = snap(outer[3] + 1.0)
    bottom_bar = snap(outer[1] - 1.0 - BUS)
    first, last = width, snap((columns - 1) * width)
    for column in range(1, columns - 1):
        x = snap(column * width)
        cell.box(tech.TOPMETAL1, snap(x + HALF_SPACE), height, snap(x + HALF_SPACE + BUS), top_bar)
        cell.box(tech.TOPMETAL1, snap(x + width - HALF_SPACE - BUS), bottom_bar,
                 snap(x + width - HALF_SPACE), snap((rows - 1) * height))
    cell.box(tech.TOPMETAL1, snap(first + HALF_SPACE), top_bar, snap(last - HALF_SPACE), snap(top_bar + BUS))
    cell.box(tech.TOPMETAL1, snap(first + HALF_SPACE), bottom_bar, snap(last - HALF_SPACE), snap(bottom_bar + BUS))
    cell.label("OUTP", tech.TOPMETAL1, snap(first + HALF_SPACE), top_bar, snap(first + HALF_SPACE + BUS), snap(top_bar + BUS))
    cell.label("OUTN", tech.TOPMETAL1, snap(first + HALF_SPACE), bottom_bar, snap(first + HALF_SPACE + BUS), snap(bottom_bar + BUS))
    return cell
