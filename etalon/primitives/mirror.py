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


@dataclass
class Plan:
    """Unit slots of both arrays: rows of units, each unit two fingers around a shared drain."""
    rows: int
    units: int                     # per row
    reference: list                # (row, slot) of every reference unit


def plan(params):
    ratio = int(params["ratio"])
    fingers = int(params["reference_fingers"])
    rows = int(params["rows"])
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{fingers} reference fingers: the mirror takes units of two fingers around a shared drain")
    if ratio < 1:
        raise ValueError(f"ratio {ratio} is under 1")
    reference = fingers // 2
    total = reference * (ratio + 1)
    if rows < reference or (rows - reference) % 2:
        raise ValueError(f"{reference} reference units cannot sit in the middle rows of {rows}")
    if total % rows:
        raise ValueError(f"{total} units of the mirror level do not fill {rows} equal rows")
    units = total // rows
    if units % 2 == 0:
        raise ValueError(f"{units} units per row leave no centre slot for the reference")
    first = (rows - reference) // 2
    return Plan(rows, units, [(first + k, units // 2) for k in range(reference)])


def check_currents(params):
    """Each conductor of the tail path against the kit's average current limits."""
    tail = float(params["tail_current"])
    rows = int(params["rows"])
    limits = [
        ("bus, both sides", tail, 2 * float(params["bus_width"]) * tech.J_METAL2_TO_4),
        ("OUT collector", tail, float(params["collector_height"]) * tech.J_METAL2_TO_4),
        ("row track, to both ends", tail / rows / 2, _track(float(params["w"])) * tech.J_METAL2_TO_4),
        ("cascode track, to both ends", tail / rows / 2,
         _track(float(params["cascode_w"]) / 2) * tech.J_METAL2_TO_4),
        ("tie strip, to both ends", tail / rows / 2, float(params["tie_width"]) * tech.J_METAL1),
    ]
    for name, current, limit in limits:
        if current > limit + 1e-9:
            raise ValueError(f"{name} carries {current:.3g} mA, over its limit of {limit:.3g} mA")


def _track(height):
    """Metal2 track over a diffusion of the given height."""
    return snap(height - 2 * TRACK_MARGIN)


def load(path="design/mirror.toml"):
    return tomllib.loads(Path(path).read_text())


def build(params=None, source="design/mirror.toml"):
    params = params if params is not None else load(source)
    mos.check_size(float(params["w"]), float(params["l"]))
    mos.check_size(float(params["cascode_w"]), float(params["cascode_l"]))
    layout = plan(params)
    check_currents(params)
    return draw(params, layout, source)


# DRAWING

def _strip_vias(cell, strip, y0, y1):
    """One Via1 column on a Metal1 strip, within the strip and the track above it."""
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


@dataclass
class _Placed:
    row: mos.Row
    tie: tuple               # Metal1 box of the substrate tie under the row
    bar: tuple               # Metal1 box over the gate contacts
    tracks: dict             # net: (y0, y1) of its Metal2 track
    top: float               # highest edge of the row's shapes


def _tie(cell, x0, x1, y0, width):
    """A p+ substrate strip with one row of contacts, Activ and Metal1 alike."""
    y1 = snap(y0 + width)
    cell.box(tech.ACTIV, x0, y0, x1, y1)
    cell.box(tech.METAL1, x0, y0, x1, y1)
    grow = tech.PSD_C1
    cell.box(tech.PSD, snap(x0 - grow), snap(y0 - grow), snap(x1 + grow), snap(y1 + grow))
    pitch = mos.CONT_PITCH
    count = int((x1 - x0 - 2 * tech.CNT_C + tech.CNT_B + 1e-9) // pitch)
    first = snap(x0 + (x1 - x0 - (count * pitch - tech.CNT_B)) / 2)
    yc = snap((y0 + y1) / 2 - tech.CNT_A / 2)
    for index in range(count):
        x = snap(first + index * pitch)
        cell.box(tech.CONT, x, yc, snap(x + tech.CNT_A), snap(yc + tech.CNT_A))
    return (x0, y0, x1, y1)


# Clearances of a device row above a substrate tie: pSD of the tie to the gate ends
# (pSD.j) and Metal1 of a wide tie to the drain strips (M1.e).
TIE_TO_DIFFUSION = snap(tech.PSD_C1 + tech.PSD_J + tech.GAT_C)
ROW_TO_TIE = snap(max(tech.PSD_J + tech.PSD_C1, tech.M1_E))


def _row(cell, base, x0, x_tie0, x_tie1, params, w, l, gates, diffusions, split):
    """Tie strip, then a device row above it with its Metal2 tracks and gate bar.

    split maps each drain net to its Metal2 track: one net fills the row, two share it
    lower and upper. Source strips on VSS run down to the tie on Metal1.
    """
    tie_width = float(params["tie_width"])
    tie = _tie(cell, x_tie0, x_tie1, base, tie_width)
    y0 = snap(tie[3] + TIE_TO_DIFFUSION)
    row = mos.draw_row(cell, "nmos", w, l, gates, diffusions, x0, y0)

    for strip in row.sd:
        if strip.net == "VSS":
            cell.box(tech.METAL1, strip.x0, tie[3], strip.x1, strip.y0)

    tracks = {}
    nets = list(split)
    if len(nets) == 1:
        tracks[nets[0]] = (snap(y0 + TRACK_MARGIN), snap(y0 + w - TRACK_MARGIN))
    else:
        middle = snap(y0 + w / 2)
        half = snap(tech.MN_E / 2 + 0.005)
        tracks[nets[0]] = (snap(y0 + TRACK_MARGIN), snap(middle - half))
        tracks[nets[1]] = (snap(middle + half), snap(y0 + w - TRACK_MARGIN))
    for strip in row.sd:
        if strip.net in tracks:
            _strip_vias(cell, strip, *tracks[strip.net])

    pads = row.pads
    bar = (min(p.x0 for p in pads), pads[0].y0, max(p.x1 for p in pads), pads[0].y1)
    cell.box(tech.METAL1, *bar)
    top = max(row.y1, bar[3])
    return _Placed(row, tie, bar, tracks, top)


def _units(units, drain_of, source):
    """Gate and diffusion nets of a row of two-finger units with a dummy at each end."""
    diffusions = [source, source]
    for slot in range(units):
        diffusions += [drain_of(slot), source]
    diffusions.append(source)
    return diffusions


def draw(params, layout, source):
    w, l = float(params["w"]), float(params["l"])
    cw, cl = float(params["cascode_w"]), float(params["cascode_l"])
    bus, thin = float(params["bus_width"]), float(params["signal_width"])
    space, margin, ring = float(params["space"]), float(params["ring_margin"]), float(params["ring_width"])
    tie_width = float(params["tie_width"])
    cell = Cell("mirror", PORTS, source)
    reference_slots = set(layout.reference)
    units = layout.units
    centre_slot = units // 2

    # Buses left of the arrays, outward: XOUT, VSS, IREF, CASCODE; right: XOUT, VSS
    def columns(start, widths, sign):
        placed, edge = {}, start
        for net, width in widths:
            if sign < 0:
                placed[net] = (snap(edge - width), edge)
                edge = snap(edge - width - space)
            else:
                placed[net] = (edge, snap(edge + width))
                edge = snap(edge + width + space)
        return placed, edge

    # Every row starts at x = 0; the mirror level is the wider one for l above cl
    main_width = snap(2 * mos.SD_END + (2 * units + 2) * l + (2 * units + 1) * mos.SD_INNER)
    cascode_width = snap(2 * mos.SD_END + (2 * units + 2) * cl + (2 * units + 1) * mos.SD_INNER)
    right = max(main_width, cascode_width)
    left_buses, left_edge = columns(snap(-space), [(XOUT, bus), ("VSS", bus), ("IREF", thin), (CASCODE, thin)], -1)
    right_buses, right_edge = columns(snap(right + space), [(XOUT, bus), ("VSS", bus)], 1)
    inner_x0 = snap(left_edge + space - margin)
    inner_x1 = snap(right_edge - space + margin)
    tie_x0, tie_x1 = inner_x0, inner_x1

    # MIRROR LEVEL
    rows = []
    base = snap(margin)
    for index in range(layout.rows):
        def drain(slot, index=index):
            return XREF if (index, slot) in reference_slots else XOUT
        diffusions = _units(units, drain, "VSS")
        gates = ["IREF"] * (len(diffusions) - 1)
        placed = _row(cell, base, 0.0, tie_x0, tie_x1, params, w, l, gates, diffusions, [XOUT])
        rows.append((index, placed))
        base = snap(placed.top + ROW_TO_TIE)

    # REFERENCE CASCODE, alone in the channel between the two levels
    reference = len(layout.reference)
    diffusions = _units(reference, lambda slot: "IREF", XREF)
    count = len(diffusions) - 1
    ref_width = snap(2 * mos.SD_END + count * cl + (count - 1) * mos.SD_INNER)
    ref_x0 = snap(main_width / 2 - ref_width / 2)
    channel = _row(cell, base, ref_x0, tie_x0, tie_x1, params, cw, cl, [CASCODE] * count,
                   diffusions, [XREF, "IREF"])
    base = snap(channel.top + ROW_TO_TIE)

    # CASCODE LEVEL; the slots of the reference hold shorted dummy units
    cascodes = []
    for index in range(layout.rows):
        def drain(slot, index=index):
            return XOUT if (index, slot) in reference_slots else "OUT"
        diffusions = _units(units, drain, XOUT)
        gates = [CASCODE] * (len(diffusions) - 1)
        placed = _row(cell, base, 0.0, tie_x0, tie_x1, params, cw, cl, gates, diffusions, [XOUT, "OUT"])
        cascodes.append(placed)
        base = snap(placed.top + ROW_TO_TIE)
    top_tie = _tie(cell, tie_x0, tie_x1, base, tie_width)

    # TRACKS OUT TO THE BUSES
    buses = {net: [span] for net, span in left_buses.items()}
    for net, span in right_buses.items():
        buses.setdefault(net, []).append(span)

    def track_to(net, y0, y1, x_from, x_to, side):
        """A Metal2 track from the row end to its bus on one side, with Via2 there."""
        for bx0, bx1 in buses[net]:
            if (side < 0 and bx1 <= x_from) or (side > 0 and bx0 >= x_to):
                if side < 0:
                    cell.box(tech.METAL2, bx0, y0, x_from, y1)
                else:
                    cell.box(tech.METAL2, x_to, y0, bx1, y1)
                wiring.vias(cell, tech.VIA2, bx0, y0, bx1, y1)

    def bar_to(net, bar):
        """Gate bar on Metal1 out to its bus on the left, stacked up to Metal3 there."""
        (bx0, bx1), = buses[net]
        cell.box(tech.METAL1, bx0, bar[1], bar[0], bar[3])
        # the bar is one contact pad high, so the landing grows to hold a via with its endcaps
        height = snap(tech.VN_A + 2 * tech.VN_C1)
        yc = snap((bar[1] + bar[3]) / 2)
        y0, y1 = snap(yc - height / 2), snap(yc - height / 2 + height)
        cell.box(tech.METAL1, bx0, y0, bx1, y1)
        wiring.stack(cell, bx0, y0, bx1, y1, 1, 3)

    def tie_to(tie):
        """Ties join the VSS buses through a via stack at each crossing."""
        for bx0, bx1 in buses["VSS"]:
            wiring.stack(cell, bx0, tie[1], bx1, tie[3], 1, 3)

    for index, placed in rows:
        y0, y1 = placed.tracks[XOUT]
        if any(r == index for r, _ in layout.reference):
            strip = placed.row.sd[2 + 2 * centre_slot]
            gap = snap(tech.MN_E)
            cell.box(tech.METAL2, placed.row.x0, y0, snap(strip.x0 - gap), y1)
            cell.box(tech.METAL2, snap(strip.x1 + gap), y0, placed.row.x1, y1)
            _strip_vias(cell, strip, y0, y1)
            cell.box(tech.METAL2, strip.x0, y0, strip.x1, y1)
        else:
            cell.box(tech.METAL2, placed.row.x0, y0, placed.row.x1, y1)
        track_to(XOUT, y0, y1, placed.row.x0, placed.row.x1, -1)
        track_to(XOUT, y0, y1, placed.row.x0, placed.row.x1, 1)
        bar_to("IREF", placed.bar)
        tie_to(placed.tie)

    for placed in cascodes:
        for net in (XOUT, "OUT"):
            y0, y1 = placed.tracks[net]
            cell.box(tech.METAL2, placed.row.x0, y0, placed.row.x1, y1)
        y0, y1 = placed.tracks[XOUT]
        track_to(XOUT, y0, y1, placed.row.x0, placed.row.x1, -1)
        track_to(XOUT, y0, y1, placed.row.x0, placed.row.x1, 1)
        bar_to(CASCODE, placed.bar)
        tie_to(placed.tie)

    # Reference cascode: its XREF track meets the reference drains below on Metal3, its
    # drain track runs to the IREF bus, and its gate bar to the CASCODE bus
    y0, y1 = channel.tracks[XREF]
    cell.box(tech.METAL2, channel.row.x0, y0, channel.row.x1, y1)
    y0, y1 = channel.tracks["IREF"]
    cell.box(tech.METAL2, channel.row.x0, y0, channel.row.x1, y1)
    track_to("IREF", y0, y1, channel.row.x0, channel.row.x1, -1)
    bar_to(CASCODE, channel.bar)
    tie_to(channel.tie)
    tie_to(top_tie)

    drains = [placed.row.sd[2 + 2 * centre_slot] for index, placed in rows
              if any(r == index for r, _ in layout.reference)]
    spans = [placed.tracks[XOUT] for index, placed in rows if any(r == index for r, _ in layout.reference)]
    xc = drains[0].xc
    half = snap(max(tech.MN_A, tech.VN_A + 2 * tech.VN_C) / 2 + 0.1)
    low = min(y0 for y0, _ in spans)
    y_ref = channel.tracks[XREF]
    cell.box(tech.METAL3, snap(xc - half), low, snap(xc + half), y_ref[1])
    for strip, (y0, y1) in zip(drains, spans):
        wiring.vias(cell, tech.VIA2, snap(strip.x0 + tech.VN_C), snap(y0 + tech.VN_C1),
                    snap(strip.x1 - tech.VN_C), snap(y1 - tech.VN_C1), enclosure=0)
    wiring.vias(cell, tech.VIA2, snap(xc - half + tech.VN_C), snap(y_ref[0] + tech.VN_C1),
                snap(xc + half - tech.VN_C), snap(y_ref[1] - tech.VN_C1), enclosure=0)

    # XOUT STRAPS AND OUT COLUMNS
    # The tail current would drop some 17 mV between OUT and the far cascodes on the row
    # tracks alone, which costs over 1 % of ratio at 0.3 V. Metal3 straps join the XOUT tracks
    # of both levels, and between them Metal3 patches lift every OUT track to Metal4 columns
    # that meet in a collector above the array.
    pitch, strap = float(params["strap_pitch"]), float(params["strap_width"])
    x_lo = max(rows[0][1].row.x0, cascodes[0].row.x0)
    x_hi = min(rows[0][1].row.x1, cascodes[0].row.x1)
    keep_out = (snap(xc - half - space - strap), snap(xc + half + space + strap))
    count = int((x_hi - x_lo) // pitch)
    first = snap(x_lo + (x_hi - x_lo - (count - 1) * pitch) / 2)
    strap_x = [snap(first + k * pitch) for k in range(count)]
    xout_tracks = [placed.tracks[XOUT] for _, placed in rows] + [placed.tracks[XOUT] for placed in cascodes]
    s0 = min(y0 for y0, _ in xout_tracks)
    s1 = max(y1 for _, y1 in xout_tracks)
    straps = []
    for x in strap_x:
        a, b = snap(x - strap / 2), snap(x + strap / 2)
        if b > keep_out[0] and a < keep_out[1]:
            continue
        cell.box(tech.METAL3, a, s0, b, s1)
        for y0, y1 in xout_tracks:
            wiring.vias(cell, tech.VIA2, snap(a + tech.VN_C), snap(y0 + tech.VN_C1), snap(b - tech.VN_C), snap(y1 - tech.VN_C1), enclosure=0)
        straps.append((a, b))
    edges = [x_lo] + [v for a, b in straps for v in (a, b)] + [x_hi]
    gaps = [(snap(edges[k] + space), snap(edges[k + 1] - space)) for k in range(0, len(edges), 2)]
    columns_out = [(a, b) for a, b in gaps if b - a >= tech.MN_A + 2 * tech.VN_C1]
    collector = (snap(top_tie[3] + space), snap(top_tie[3] + space + float(params["collector_height"])))
    out_tracks = [placed.tracks["OUT"] for placed in cascodes]
    for a, b in columns_out:
        for y0, y1 in out_tracks:
            cell.box(tech.METAL3, a, y0, b, y1)
            wiring.vias(cell, tech.VIA2, a, y0, b, y1)
            wiring.vias(cell, tech.VIA3, a, y0, b, y1)
        cell.box(tech.METAL4, a, out_tracks[0][0], b, collector[0])
    cell.box(tech.METAL4, columns_out[0][0], collector[0], columns_out[-1][1], collector[1])
    y_top = collector[1]

    # BUSES
    y_bottom = snap(margin)
    for net, spans in buses.items():
        for bx0, bx1 in spans:
            cell.box(tech.METAL3, bx0, y_bottom, bx1, top_tie[3])

    # GUARD RING
    inner = (inner_x0, 0.0, inner_x1, snap(y_top + margin))
    outer = guard_ring.draw(cell, inner, ring)

    # LABELS
    for net in ("IREF", CASCODE, "VSS"):
        bx0, bx1 = left_buses[net]
        cell.label(net, tech.METAL3, bx0, y_bottom, bx1, snap(y_bottom + bus))
    middle = snap((columns_out[0][0] + columns_out[-1][1]) / 2)
    cell.label("OUT", tech.METAL4, snap(middle - bus / 2), collector[0], snap(middle + bus / 2), collector[1])

    # NETLIST
    ratio = int(params["ratio"])
    fingers = int(params["reference_fingers"])
    sub = cell.subckt
    sub.mos("REF", XREF, "IREF", "VSS", "VSS", tech.NMOS_LV, snap(fingers * w), l, ng=fingers)
    sub.mos("OUT", XOUT, "IREF", "VSS", "VSS", tech.NMOS_LV, snap(ratio * fingers * w), l, ng=ratio * fingers)
    sub.mos("CREF", "IREF", CASCODE, XREF, "VSS", tech.NMOS_LV, snap(fingers * cw), cl, ng=fingers)
    sub.mos("COUT", "OUT", CASCODE, XOUT, "VSS", tech.NMOS_LV, snap(ratio * fingers * cw), cl, ng=ratio * fingers)
    dummies = 2 * layout.rows
    sub.mos("DUMMY", "VSS", "IREF", "VSS", "VSS", tech.NMOS_LV, snap(dummies * w), l, ng=dummies)
    cascode_dummies = 2 * layout.rows + 2 * len(layout.reference)
    sub.mos("CDUMMY", XOUT, CASCODE, XOUT, "VSS", tech.NMOS_LV, snap(cascode_dummies * cw), cl, ng=cascode_dummies)
    sub.mos("CRDUMMY", XREF, CASCODE, XREF, "VSS", tech.NMOS_LV, snap(2 * cw), cl, ng=2)
    return cell

