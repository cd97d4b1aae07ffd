import tomllib
from dataclasses import dataclass
from pathlib import Path

from etalon import tech
from etalon.cell import Cell
from etalon.primitives import guard_ring, mos, wiring
from etalon.tech import snap

PORTS = ["IREF", "CASCODE", "OUT", "VSS"]
CASCODE = "CASCODE"      # gates of the cascode level, biased from outside the mirror
XREF = "XREF"            # between the reference and its cascode
XOUT = "XOUT"            # between the output and its cascode

VIA_PITCH = snap(tech.VN_A + tech.VN_B)
TRACK_MARGIN = 0.2        # um, from the diffusion edge to a Metal2 track over it
COLUMN = 0.3              # um, Metal2 over each source and drain strip of the cascode level

# Clearances of a device row beside a substrate tie: pSD of the tie to the gate ends
# (pSD.j) and Metal1 of a wide tie to the drain strips (M1.e).
TIE_TO_DIFFUSION = snap(tech.PSD_C1 + tech.PSD_J + tech.GAT_C)
ROW_TO_TIE = snap(max(tech.PSD_J + tech.PSD_C1, tech.M1_E))


@dataclass
class Plan:
    """Fingers of the mirror level, row by row from the bottom: the reference finger and the
    switched-off finger beside it sit at the centre of the middle row."""
    rows: int
    units: int                     # two-finger output units per row
    middle: int                    # index of the middle row

    def row(self, index):
        """Gate and diffusion nets of one row, with a dummy finger at each end."""
        diffusions = ["VSS", "VSS"]
        gates = ["IREF"]
        half = self.units // 2
        for slot in range(self.units):
            if index == self.middle and slot == half:
                # the reference drains into XREF, and the finger after it is held off
                diffusions += [XREF, "VSS"]
                gates += ["IREF", "VSS"]
            diffusions += [XOUT, "VSS"]
            gates += ["IREF", "IREF"]
        diffusions.append("VSS")
        gates.append("IREF")
        return gates, diffusions


def plan(params):
    ratio = int(params["ratio"])
    rows = int(params["rows"])
    if ratio < 2:
        raise ValueError(f"ratio {ratio} is under 2")
    if rows < 1 or rows % 2 == 0:
        raise ValueError(f"{rows} rows leave no middle row for the reference")
    if ratio % (2 * rows):
        raise ValueError(f"{ratio} output fingers do not fill {rows} rows of two-finger units")
    units = ratio // (2 * rows)
    if units % 2:
        raise ValueError(f"{units} units per row cannot sit evenly on both sides of the reference")
    return Plan(rows, units, rows // 2)


def check_currents(params):
    """Each conductor of the tail path against the kit's average current limits."""
    tail = float(params["tail_current"])
    rows = int(params["rows"])
    fingers = int(params["cascode_fingers"])
    straps = int(params["strap_count"])
    limits = [
        ("XOUT bus", tail, float(params["xout_width"]) * tech.J_METAL2_TO_4),
        ("VSS buses, both sides", tail, 2 * float(params["bus_width"]) * tech.J_METAL2_TO_4),
        ("XOUT strap", tail / straps, float(params["strap_width"]) * tech.J_METAL2_TO_4),
        ("cascode column", 2 * tail / fingers, COLUMN * tech.J_METAL2_TO_4),
        ("tie strip, to both ends", tail / rows / 2,
         float(params["tie_width"]) * (tech.J_METAL1 + tech.J_METAL2_TO_4)),
    ]
    for name, current, limit in limits:
        if current > limit + 1e-9:
            raise ValueError(f"{name} carries {current:.3g} mA, over its limit of {limit:.3g} mA")


def load(path="design/mirror.toml"):
    return tomllib.loads(Path(path).read_text())


def build(params=None, source="design/mirror.toml"):
    params = params if params is not None else load(source)
    mos.check_size(float(params["w"]), float(params["l"]))
    mos.check_size(float(params["cascode_w"]), float(params["cascode_l"]))
    mos.check_size(float(params["reference_cascode_w"]), float(params["cascode_l"]))
    if int(params["cascode_fingers"]) < 2 or int(params["cascode_fingers"]) % 2:
        raise ValueError(f"{params['cascode_fingers']} cascode fingers: the output cascode takes pairs around shared drains")
    layout = plan(params)
    check_currents(params)
    return draw(params, layout, source)


# DRAWING

def _column_vias(cell, strip, y0, y1):
    """One Via1 column on a vertical Metal1 strip, within the strip and the span given."""
    low = snap(max(strip.y0 + tech.V1_C1, y0 + tech.VN_C1))
    high = snap(min(strip.y1 - tech.V1_C1, y1 - tech.VN_C1))
    count = int((high - low + tech.VN_B + 1e-9) // VIA_PITCH)
    if count < 1:
        raise ValueError(f"no room for a via on the strip at x = {strip.xc} um")
    span = snap(count * VIA_PITCH - tech.VN_B)
    first = snap((low + high) / 2 - span / 2)
    x = snap(strip.xc - tech.VN_A / 2)
    for index in range(count):
        y = snap(first + index * VIA_PITCH)
        cell.box(tech.VIA1, x, y, snap(x + tech.VN_A), snap(y + tech.VN_A))


def _tie(cell, x0, y0, x1, y1):
    """A p+ substrate strip with contacts along its length, Activ and Metal1 alike.

    The contacts stop a contact space short of both ends, so that ties can abut end to side."""
    cell.box(tech.ACTIV, x0, y0, x1, y1)
    cell.box(tech.METAL1, x0, y0, x1, y1)
    grow = tech.PSD_C1
    cell.box(tech.PSD, snap(x0 - grow), snap(y0 - grow), snap(x1 + grow), snap(y1 + grow))
    clear = tech.CNT_B
    if x1 - x0 >= y1 - y0:
        guard_ring._contacts_along(cell.box, snap(x0 + clear), y0, snap(x1 - clear), y1, True)
    else:
        guard_ring._contacts_along(cell.box, x0, snap(y0 + clear), x1, snap(y1 - clear), False)
    return (x0, y0, x1, y1)


def _bars(row):
    """Metal1 bars over the gate contacts, one for each run of pads on one net."""
    bars, run = [], [row.pads[0]]
    for pad in row.pads[1:]:
        if pad.net == run[-1].net:
            run.append(pad)
        else:
            bars.append(run)
            run = [pad]
    bars.append(run)
    return [(run[0].net, (run[0].x0, run[0].y0, run[-1].x1, run[0].y1)) for run in bars]


def _landing(cell, x0, x1, bar):
    """A Metal1 landing on a gate bar, grown upward to hold a Via1 with its endcaps."""
    height = snap(tech.VN_A + 2 * tech.VN_C1)
    box = (x0, bar[1], x1, snap(bar[1] + height))
    cell.box(tech.METAL1, *box)
    return box


def draw(params, layout, source):
    w, l = float(params["w"]), float(params["l"])
    cw, cl = float(params["cascode_w"]), float(params["cascode_l"])
    rw = float(params["reference_cascode_w"])
    bus, thin, xout_width = float(params["bus_width"]), float(params["signal_width"]), float(params["xout_width"])
    space, margin, ring = float(params["space"]), float(params["ring_margin"]), float(params["ring_width"])
    tie_width = float(params["tie_width"])
    straps, strap = int(params["strap_count"]), float(params["strap_width"])
    bridge = strap
    cascode_fingers = int(params["cascode_fingers"])
    cell = Cell("mirror", PORTS, source)

    # MIRROR LEVEL, every row centred on the middle one, which holds two fingers more
    rows = [layout.row(index) for index in range(layout.rows)]
    pitch = snap(l + mos.SD_INNER)
    widest = max(len(gates) for gates, _ in rows)
    array_width = snap(2 * mos.SD_END + widest * l + (widest - 1) * mos.SD_INNER)

    # Columns left of the array, outward: VSS, IREF, CASCODE, then the reference cascode.
    # Right of it: VSS, XOUT, then the cascode level.
    left_vss = (snap(-space - bus), snap(-space))
    iref_bus = (snap(left_vss[0] - space - thin), snap(left_vss[0] - space))
    cascode_bus = (snap(iref_bus[0] - space - thin), snap(iref_bus[0] - space))
    right_vss = (snap(array_width + space), snap(array_width + space + bus))
    xout_bus = (snap(right_vss[1] + space), snap(right_vss[1] + space + xout_width))
    cascode_tie = (snap(xout_bus[1] + space), snap(xout_bus[1] + space + tie_width))
    cascode_x0 = snap(cascode_tie[1] + TIE_TO_DIFFUSION)
    cascode_x1 = snap(cascode_x0 + 2 * mos.SD_END + cascode_fingers * cl + (cascode_fingers - 1) * mos.SD_INNER)
    ring_right = snap(cascode_x1 + TIE_TO_DIFFUSION + tie_width)
    ref_x0 = snap(cascode_bus[0] - space - tech.M1_E - 2 * mos.SD_END - cl)
    inner_x0, inner_x1 = snap(ref_x0 - margin), snap(ring_right + margin)

    # The lowest tie runs into the guard ring on both sides and the top one on the left, so
    # the ring is on VSS; the others stop at the VSS bus, clear of the reference cascode.
    base = snap(margin)
    placed = []
    for index, (gates, diffusions) in enumerate(rows):
        span = (inner_x0, inner_x1) if index == 0 else (left_vss[0], cascode_tie[0])
        tie = _tie(cell, span[0], base, span[1], snap(base + tie_width))
        y0 = snap(tie[3] + TIE_TO_DIFFUSION)
        x0 = snap((widest - len(gates)) / 2 * pitch)
        row = mos.draw_row(cell, "nmos", w, l, gates, diffusions, x0, y0)
        for strip in row.sd:
            if strip.net == "VSS":
                cell.box(tech.METAL1, strip.x0, tie[3], strip.x1, strip.y0)
        top = max(row.y1, max(pad.y1 for pad in row.pads))
        placed.append((tie, row, top))
        base = snap(top + ROW_TO_TIE)
    top_tie = _tie(cell, inner_x0, base, cascode_tie[0], snap(base + tie_width))
    ties = [tie for tie, _, _ in placed] + [top_tie]
    mirror_top = top_tie[3]

    # CASCODE LEVEL: one row of wide fingers right of the XOUT bus, XOUT sources and OUT drains
    cascode_y0 = snap(placed[0][1].y0)
    diffusions = [XOUT if index % 2 == 0 else "OUT" for index in range(cascode_fingers + 1)]
    level = mos.draw_row(cell, "nmos", cw, cl, [CASCODE] * cascode_fingers, diffusions, cascode_x0, cascode_y0)
    level_top = max(level.y1, max(pad.y1 for pad in level.pads))
    bottom = placed[0][0][3]
    _tie(cell, cascode_tie[0], bottom, cascode_tie[1], level_top)
    _tie(cell, snap(level.x1 + TIE_TO_DIFFUSION), bottom, ring_right, level_top)
    y_top = snap(max(mirror_top, level_top) + space)

    # Each source and drain strip of the cascode level gets a Metal2 column, and Metal3 straps
    # cross the level, XOUT and OUT in turn: XOUT straps run on into the XOUT bus, OUT straps
    # meet the Metal4 sheet over the level, where OUT is labelled.
    half = snap(COLUMN / 2)
    for strip in level.sd:
        cell.box(tech.METAL2, snap(strip.xc - half), strip.y0, snap(strip.xc + half), strip.y1)
        _column_vias(cell, strip, strip.y0, strip.y1)
    middle_x = snap((level.x0 + level.x1) / 2)
    gap = snap(tech.MN_F / 2)
    span = snap(level.y0 + TRACK_MARGIN), snap(level.y0 + cw - TRACK_MARGIN)
    step = (span[1] - span[0] - strap) / (2 * straps - 1)
    out_straps = []
    for index in range(2 * straps):
        net = XOUT if index % 2 == 0 else "OUT"
        y0 = snap(span[0] + index * step)
        y1 = snap(y0 + strap)
        x0 = xout_bus[0] if net == XOUT else level.x0
        cell.box(tech.METAL3, x0, y0, level.x1, y1)
        for strip in level.sd:
            if strip.net == net:
                wiring.vias(cell, tech.VIA2, snap(strip.xc - half), y0, snap(strip.xc + half), y1,
                            enclosure=tech.VN_C1)
        if net == "OUT":
            out_straps.append((y0, y1))
            for x0, x1 in ((level.x0, snap(middle_x - gap)), (snap(middle_x + gap), level.x1)):
                wiring.vias(cell, tech.VIA3, x0, y0, x1, y1)
    # two Metal4 sheets, each under the 30 um that would need slits (Slt.c)
    sheets = [(level.x0, out_straps[0][0], snap(middle_x - gap), out_straps[-1][1]),
              (snap(middle_x + gap), out_straps[0][0], level.x1, out_straps[-1][1])]
    for sheet in sheets:
        cell.box(tech.METAL4, *sheet)

    # Cascode gates: bar over the pads, up to Metal4, and along the top to the CASCODE bus
    gate_bar = (level.pads[0].x0, level.pads[0].y0, level.pads[-1].x1, level.pads[0].y1)
    cell.box(tech.METAL1, *gate_bar)
    lift = snap(tech.VN_A + 2 * tech.VN_C1)
    line = (snap(level_top + space), snap(level_top + space + thin + 0.1))
    line = (line[0], max(line[1], snap(line[0] + lift)))
    landing = (level.pads[0].x0, gate_bar[1], snap(level.pads[0].x0 + 1.0), line[1])
    cell.box(tech.METAL1, *landing)
    wiring.stack(cell, landing[0], line[0], landing[2], line[1], 1, 4)
    cell.box(tech.METAL4, cascode_bus[0], line[0], landing[2], line[1])
    wiring.vias(cell, tech.VIA3, cascode_bus[0], line[0], cascode_bus[1], line[1], enclosure=tech.VN_C)
    y_top = snap(max(y_top, line[1] + space))

    # ROW WIRING
    # XOUT leaves each row on a Metal2 track over it, to the XOUT bus on the right; the tie
    # under each row carries Metal2 too, to the VSS buses on both sides; the gate bars reach
    # the IREF bus on the left.
    for index, (tie, row, _) in enumerate(placed):
        track = (snap(row.y0 + TRACK_MARGIN), snap(row.y0 + w - TRACK_MARGIN))
        reference = [strip for strip in row.sd if strip.net == XREF]
        if reference:
            # the track parts around the reference drain's island (M2.f) meet again on
            # Metal3 above and below the XREF route
            strip = reference[0]
            left = (row.x0, snap(strip.x0 - tech.MN_F))
            right = (snap(strip.x1 + tech.MN_F), xout_bus[1])
            cell.box(tech.METAL2, left[0], track[0], left[1], track[1])
            cell.box(tech.METAL2, right[0], track[0], right[1], track[1])
            cell.box(tech.METAL2, strip.x0, track[0], strip.x1, track[1])
            _column_vias(cell, strip, *track)
            for y0, y1 in ((track[0], snap(track[0] + bridge)), (snap(track[1] - bridge), track[1])):
                cell.box(tech.METAL3, snap(left[1] - bridge), y0, snap(right[0] + bridge), y1)
                wiring.vias(cell, tech.VIA2, snap(left[1] - bridge), y0, left[1], y1)
                wiring.vias(cell, tech.VIA2, right[0], y0, snap(right[0] + bridge), y1)
        else:
            cell.box(tech.METAL2, row.x0, track[0], xout_bus[1], track[1])
        for strip in row.sd:
            if strip.net == XOUT:
                _column_vias(cell, strip, *track)
        wiring.vias(cell, tech.VIA2, xout_bus[0], track[0], xout_bus[1], track[1])

        for net, bar in _bars(row):
            cell.box(tech.METAL1, *bar)
        bars = _bars(row)
        first = bars[0][1]
        cell.box(tech.METAL1, iref_bus[0], first[1], first[0], first[3])
        pad = _landing(cell, iref_bus[0], iref_bus[1], first)
        wiring.stack(cell, *pad, 1, 3)
        if len(bars) > 1:
            # the finger held off beside the reference splits the bar: its pad rises to the
            # tie above, and Metal2 joins the IREF bars on either side of it
            (_, left), (_, off), (_, right) = bars
            cell.box(tech.METAL1, off[0], off[3], off[2], ties[index + 1][1])
            a = _landing(cell, snap(left[2] - 0.6), left[2], left)
            b = _landing(cell, right[0], snap(right[0] + 0.6), right)
            cell.box(tech.METAL2, a[0], a[1], b[2], a[3])
            wiring.vias(cell, tech.VIA1, *a)
            wiring.vias(cell, tech.VIA1, *b)

    for tie in ties:
        cell.box(tech.METAL2, left_vss[0], tie[1], right_vss[1], tie[3])
        for x0, x1 in (left_vss, right_vss):
            wiring.stack(cell, x0, tie[1], x1, tie[3], 1, 3)
        wiring.vias(cell, tech.VIA1, left_vss[1], tie[1], right_vss[0], tie[3])

    # REFERENCE CASCODE, one finger left of the buses, level with the middle row
    _, middle, _ = placed[layout.middle]
    route_height = snap(max(thin, tech.VN_A + 2 * tech.VN_C1))
    route_y = snap(middle.y0 + w / 2 - route_height / 2)
    ref_y0 = snap(route_y + route_height / 2 - rw / 2)
    ref = mos.draw_row(cell, "nmos", rw, cl, [CASCODE], [XREF, "IREF"], ref_x0, ref_y0)
    xref_strip, iref_strip = ref.sd

    # XREF: the reference drain's Metal2 island, up to Metal4, and across the buses
    reference = [strip for strip in middle.sd if strip.net == XREF][0]
    patch = (snap(reference.xc - 0.3), route_y, snap(reference.xc + 0.3), snap(route_y + route_height))
    cell.box(tech.METAL3, *patch)
    wiring.vias(cell, tech.VIA2, reference.x0, patch[1], reference.x1, patch[3], enclosure=tech.VN_C)
    wiring.vias(cell, tech.VIA3, *patch, enclosure=tech.VN_C)
    stack_pad = (snap(xref_strip.xc - 0.3), route_y, snap(xref_strip.xc + 0.3), patch[3])
    cell.box(tech.METAL2, *stack_pad)
    cell.box(tech.METAL3, *stack_pad)
    wiring.vias(cell, tech.VIA1, xref_strip.x0, route_y, xref_strip.x1, patch[3], enclosure=tech.VN_C)
    wiring.vias(cell, tech.VIA2, *stack_pad, enclosure=tech.VN_C)
    wiring.vias(cell, tech.VIA3, *stack_pad, enclosure=tech.VN_C)
    cell.box(tech.METAL4, stack_pad[0], route_y, patch[2], patch[3])

    # IREF drain and cascode gate of the reference, on Metal2 under the CASCODE bus
    iref_y = snap(route_y - space - route_height)
    cell.box(tech.METAL2, iref_strip.x0, iref_y, iref_bus[1], snap(iref_y + route_height))
    wiring.vias(cell, tech.VIA1, iref_strip.x0, iref_y, iref_strip.x1, snap(iref_y + route_height), enclosure=tech.VN_C)
    wiring.vias(cell, tech.VIA2, iref_bus[0], iref_y, iref_bus[1], snap(iref_y + route_height), enclosure=tech.VN_C)
    ref_pad = ref.pads[0]
    ref_landing = _landing(cell, ref_pad.x0, cascode_bus[1], (ref_pad.x0, ref_pad.y0, ref_pad.x1, ref_pad.y1))
    cell.box(tech.METAL1, *ref_landing)
    cell.box(tech.METAL2, *ref_landing)
    wiring.vias(cell, tech.VIA1, ref_pad.x0, ref_landing[1], ref_pad.x1, ref_landing[3], enclosure=tech.VN_C)
    wiring.vias(cell, tech.VIA2, cascode_bus[0], ref_landing[1], cascode_bus[1], ref_landing[3], enclosure=tech.VN_C)

    # BUSES, with Metal3 straps joining the two VSS buses under the array and above it
    y_bottom = snap(margin)
    for x0, x1 in (left_vss, iref_bus, cascode_bus, right_vss, xout_bus):
        cell.box(tech.METAL3, x0, y_bottom, x1, y_top)

    # GUARD RING
    inner = (inner_x0, 0.0, inner_x1, snap(y_top + margin))
    outer = guard_ring.draw(cell, inner, ring)

    # LABELS
    cell.label("VSS", tech.METAL3, left_vss[0], y_bottom, left_vss[1], snap(y_bottom + bus))
    cell.label("IREF", tech.METAL3, iref_bus[0], y_bottom, iref_bus[1], snap(y_bottom + bus))
    cell.label(CASCODE, tech.METAL3, cascode_bus[0], y_bottom, cascode_bus[1], snap(y_bottom + bus))
    sheet = sheets[0]
    middle_y = snap((sheet[1] + sheet[3]) / 2)
    cell.label("OUT", tech.METAL4, sheet[0], middle_y, sheet[2], snap(middle_y + bus))

    cell.vss_buses = [(x0, y_bottom, x1, y_top) for x0, x1 in (left_vss, right_vss)]

    # NETLIST
    ratio = int(params["ratio"])
    sub = cell.subckt
    sub.mos("REF", XREF, "IREF", "VSS", "VSS", tech.NMOS_LV, w, l, ng=1)
    sub.mos("OUT", XOUT, "IREF", "VSS", "VSS", tech.NMOS_LV, snap(ratio * w), l, ng=ratio)
    sub.mos("OFF", XREF, "VSS", "VSS", "VSS", tech.NMOS_LV, w, l, ng=1)
    sub.mos("CREF", "IREF", CASCODE, XREF, "VSS", tech.NMOS_LV, rw, cl, ng=1)
    sub.mos("COUT", "OUT", CASCODE, XOUT, "VSS", tech.NMOS_LV, snap(cascode_fingers * cw), cl, ng=cascode_fingers)
    dummies = 2 * layout.rows
    sub.mos("DUMMY", "VSS", "IREF", "VSS", "VSS", tech.NMOS_LV, snap(dummies * w), l, ng=dummies)
    return cell
