import tomllib
from pathlib import Path

import klayout.db as kdb

from etalon import tech
from etalon.blocks import doubler, rom
from etalon.cell import Cell
from etalon.primitives import guard_ring, mim, mirror, resistor, wiring
from etalon.tech import snap

_hold = doubler._hold     # a conductor at the 125 C derating, as the stage's tail path is checked

STAGE_PORTS = [port for port in doubler.PORTS if port not in ("VDD", "VSS")]
ROM_PORTS = [port for port in rom.PORTS if port not in ("VDD", "VSS")]
PORTS = STAGE_PORTS + ROM_PORTS + ["VDD", "VSS"]

# The stage's divider draws at most about 0.35 mA, and the ROM with its sequencer about 50 uA on
# average at 100 MHz (tile note, Rails). Each feed is checked at this bound.
FEED_CURRENT = 1.0        # mA
IREF_MAX = 0.0525         # mA, the top of the reference's 5 %
SLIT_WIDTH = 30.0         # um, widest TopMetal1 off a MIM without slits (Slt.c.TM1)


def vss_current(tail):
    """Everything that leaves the tile by its VSS port, in mA: the stage's tail, both feeds at the
    bound that each is checked at, and IREF at its greatest."""
    return tail + 2 * FEED_CURRENT + IREF_MAX


def load(path="design/tile.toml"):
    return tomllib.loads(Path(path).read_text())


def build(params=None, source="design/tile.toml"):
    """The stage and the ROM of tuning words side by side on one VDD and one VSS."""
    params = params if params is not None else load(source)
    tail = float(mirror.load()["tail_current"])
    stage_cell = doubler.build()
    rom_cell = rom.build("rom")

    cell = Cell("tile", PORTS, source)
    sub = cell.subckt
    sub.instance("STAGE", doubler._ports(stage_cell), list(doubler.PORTS))
    sub.instance("MEMORY", doubler._ports(rom_cell), ["VDD_ROM" if port == "VDD" else port for port in rom.PORTS])
    _draw(cell, stage_cell, rom_cell, params, tail)
    return cell


def _draw(cell, stage_cell, rom_cell, params, tail):
    layout, decap = params["layout"], params["decap"]
    box = cell.box
    gap = float(layout["gap"])
    feed = float(layout["feed_width"])
    trunk_width = float(layout["trunk_width"])
    port_width = float(layout["port_width"])
    stack = float(layout["stack"])
    margin, ring = float(layout["ring_margin"]), float(layout["ring_width"])

    whole = vss_current(tail)
    _hold("VSS trunk, Metal4", whole, trunk_width, tech.J_METAL2_TO_4)
    _hold("VDD feed, Metal4", FEED_CURRENT, feed, tech.J_METAL2_TO_4)
    _hold("ROM's VDD and VSS straps, Metal4", FEED_CURRENT, float(layout["rom_strap"]), tech.J_METAL2_TO_4)

    # STAGE, in its own coordinates
    stage = doubler.Part(cell, stage_cell)
    sx0, sy0, sx1, sy1 = stage.outline

    # DECAP ROW AND VDD BAND above the stage
    # Each MIM's bottom plate reaches south onto one Metal5 strip on VSS, which the trunk meets
    # by Via4 clear of the MIMs; the top plates lie under the TopMetal1 band on VDD.
    count, w, l = int(decap["count"]), float(decap["w"]), float(decap["l"])
    space = float(decap["space"])
    if count < 1:
        raise ValueError("the tile needs at least one decoupling MIM")
    mim.check_size(w, l)
    if space < tech.MIM_B + 2 * tech.MIM_C - 1e-9:
        raise ValueError(f"decap space {space} um is under {tech.MIM_B + 2 * tech.MIM_C} um between bottom plates")
    strip_y0 = snap(sy1 + gap)
    mim_y0 = snap(strip_y0 + mim.BOTTOM_REACH)
    band_y1 = snap(mim_y0 + l + tech.MIM_C)

    # FEED OF THE STAGE'S DIVIDER, left of the stage
    divider = stage.port("VDD")
    left_x1 = snap(sx0 - gap)
    left_x0 = snap(left_x1 - feed)
    box(tech.METAL4, left_x0, divider[1], divider[0], divider[3])
    left_stack = (snap(left_x0 - (stack - feed) / 2), strip_y0, snap(left_x1 + (stack - feed) / 2), snap(strip_y0 + stack))
    box(tech.METAL4, left_x0, divider[1], left_x1, left_stack[3])
    wiring.stack(cell, *left_stack, 4, 6)

    # VSS TRUNK right of the stage, from the tile's ring to the decap strip
    trunk_x0 = snap(sx1 + gap)
    trunk_x1 = snap(trunk_x0 + trunk_width)

    # ROM right of the trunk, its top under the strip
    rom_outline = doubler._outline(rom_cell)
    rom_x, rom_y = doubler._at(rom_cell, 0, False, snap(trunk_x1 + gap), snap(strip_y0 - gap - (rom_outline[3] - rom_outline[1])))
    memory = doubler.Part(cell, rom_cell, 0, False, rom_x, rom_y)
    rx0, ry0, rx1, ry1 = memory.outline
    if ry0 < stage.port("IREF")[3] + gap:
        raise ValueError("the ROM comes down over the stage's IREF line")

    # SUPPLY OF THE ROM
    right_stack, straps = _rom_supply(cell, rom_cell, memory, layout, params["rom_supply"], params["rom_decap"],
                                      (trunk_x0, trunk_x1), stage.port("IREF")[3], strip_y0)

    # DECAP ROW between the two stacks
    row_x0 = snap(left_stack[2] + gap)
    row_x1 = snap(right_stack[0] - gap)
    pitch = snap(w + space)
    length = snap(count * w + (count - 1) * space)
    if length > row_x1 - row_x0 - 2 * tech.MIM_C + 1e-9:
        raise ValueError(f"{count} decap MIMs of {w} um take {length} um, over the {row_x1 - row_x0 - 2 * tech.MIM_C:.2f} um of the band")
    first = snap((row_x0 + row_x1) / 2 - length / 2)
    bottoms = []
    for index in range(count):
        drawn = mim.draw(cell, snap(first + index * pitch), mim_y0, w, l, "VDD", "VSS", name=f"DECAP{index}")
        bottoms.append(drawn.bottom)
    box(tech.METAL5, bottoms[0][0], bottoms[0][1], bottoms[-1][2], snap(mim_y0 - tech.MIM_C))
    band = (left_stack[0], strip_y0, right_stack[2], band_y1)
    box(tech.TOPMETAL1, *band)
    _hold("VDD band, TopMetal1", tail, band[3] - band[1], tech.J_TOPMETAL1)
    if not (bottoms[0][0] <= trunk_x0 and trunk_x1 <= bottoms[-1][2]):
        raise ValueError("the VSS trunk misses the decap strip")

    # TILE RING
    content = cell.top.dbbox()
    inner = (snap(content.left - margin), snap(content.bottom - margin), snap(content.right + margin),
             snap(content.top + margin))
    edge = guard_ring.draw(cell, inner, ring)

    # TRUNK, from the ring's lower band up to the strip
    box(tech.METAL4, trunk_x0, edge[1], trunk_x1, snap(mim_y0 - tech.MIM_C))
    # one row of Via4, MIM.i below the MIMs and an endcap above the strip's lower edge
    via_y0 = snap(strip_y0 + tech.VN_C1)
    if via_y0 + tech.VN_A > mim_y0 - tech.MIM_I + 1e-9:
        raise ValueError("no room for Via4 between the decap strip's edge and the MIMs")
    via_pitch = snap(tech.VN_A + tech.VN_B)
    x = snap(trunk_x0 + tech.VN_C1)
    while x + tech.VN_A <= trunk_x1 - tech.VN_C1 + 1e-9:
        box(tech.VIA4, x, via_y0, snap(x + tech.VN_A), snap(via_y0 + tech.VN_A))
        x = snap(x + via_pitch)
    foot = (trunk_x0, edge[1], trunk_x1, snap(edge[1] + float(layout["foot_height"])))
    for name, placed in zip(("Via1", "Via2", "Via3"), wiring.stack(cell, *foot, 1, 4)):
        _hold(f"{name} of the trunk's foot", whole, placed, tech.I_VIA)

    # The stage's VSS sheets at its right edge run on into the trunk
    sheets = [shape.dbbox() for shape in stage_cell.top.shapes(stage_cell.layer(tech.METAL4)).each()
              if abs(shape.dbbox().right - stage.port("VSS")[2]) < 1e-6]
    if not sheets:
        raise ValueError("no Metal4 VSS sheet at the stage's right edge")
    for sheet in sheets:
        box(tech.METAL4, snap(sheet.right), snap(sheet.bottom), trunk_x0, snap(sheet.top))
    _hold("stage's VSS sheets into the trunk, Metal4", tail, sum(sheet.height() for sheet in sheets), tech.J_METAL2_TO_4)

    # The ROM's ring reaches the trunk on Metal1, with a stack onto the trunk
    rom_ring = memory.port("VSS")
    join = (snap(trunk_x1 - 4.0), snap(ry0 + 4.0), snap(rom_ring[0] + 0.6), snap(ry0 + 8.0))
    box(tech.METAL1, *join)
    wiring.stack(cell, snap(trunk_x1 - 4.0), join[1], snap(trunk_x1 - 1.0), join[3], 1, 4)

    # PORTS OF THE STAGE
    for phase in (0, 90, 180, 270):
        tab = stage.port(f"IN{phase}")
        box(tech.METAL5, tab[0], edge[1], tab[2], tab[3])
        cell.label(f"IN{phase}", tech.METAL5, tab[0], edge[1], tab[2], inner[1])
    for net in ("OUTP", "OUTN"):
        line = stage.port(net)
        box(tech.TOPMETAL2, line[0], line[1], line[2], edge[3])
        cell.label(net, tech.TOPMETAL2, line[0], inner[3], line[2], edge[3])
    for bit in range(4):
        line = stage.port(f"TUNE{bit}")
        box(tech.METAL2, line[0], line[1], line[2], edge[3])
        cell.label(f"TUNE{bit}", tech.METAL2, line[0], inner[3], line[2], edge[3])
    iref = stage.port("IREF")
    box(tech.METAL2, iref[0], iref[1], edge[2], iref[3])
    cell.label("IREF", tech.METAL2, inner[2], iref[1], edge[2], iref[3])

    # PORTS OF THE ROM, Metal4 from each track up to the top edge
    half = snap(port_width / 2)
    for net in ROM_PORTS:
        track, via2 = _track(rom_cell, memory, net)
        x = _spots(track, via2, track[0], track[2])[0]
        y = snap((track[1] + track[3]) / 2)
        line = (snap(x - half), snap(y - tech.VN_A / 2 - tech.VN_C1), snap(x + half), edge[3])
        for strap in straps:
            if line[0] < strap[2] + tech.MN_B and line[2] > strap[0] - tech.MN_B and line[1] < strap[3] + tech.MN_B - 1e-9:
                raise ValueError(f"the port line of {net} comes down over a strap of the ROM's supply")
        rom._cut(cell, tech.VIA3, x, y)
        box(tech.METAL4, *line)
        cell.label(net, tech.METAL4, snap(x - half), inner[3], snap(x + half), edge[3])

    # SUPPLY PORTS
    # VDD on a TopMetal1 tab from the band over the ring, left of the outputs where the tank
    # would tap it; VSS on the trunk's Metal4 where it crosses the ring at the lower edge, since
    # the tile's whole VSS current leaves there and the ring's Metal1 could not carry it (DR-32).
    tab_x1 = snap(stage.port("OUTN")[0] - 20.0)
    tab_x0 = snap(tab_x1 - float(layout["vdd_tab"]))
    box(tech.TOPMETAL1, tab_x0, band[3] - 1.0, tab_x1, edge[3])
    cell.label("VDD", tech.TOPMETAL1, tab_x0, inner[3], tab_x1, edge[3])
    port = (trunk_x0, edge[1], trunk_x1, inner[1])
    cell.label("VSS", tech.METAL4, *port)
    check_port(cell, "VSS port, Metal4", tech.METAL4, port, whole, tech.J_METAL2_TO_4)


def _rom_supply(cell, rom_cell, memory, layout, supply, decap, trunk, floor, strip_y0):
    """The ROM's own rail VDD_ROM: Metal4 straps over the ROM's VDD and VSS tracks, an rppd from
    the band's feed, and a decap under the ROM whose top plates reach the VDD strap through a
    TopMetal1 sheet. Returns the stack that takes the feed up to the band, and the two straps."""
    box = cell.box
    gap, feed, stack = float(layout["gap"]), float(layout["feed_width"]), float(layout["stack"])
    strap_height = float(layout["rom_strap"])
    pitch = float(supply["via_pitch"])
    rx0, ry0, rx1, ry1 = memory.outline
    trunk_x0, trunk_x1 = trunk

    # VSS STRAP over the ROM's VSS track, out of the trunk, a Via3 every pitch
    track, via2 = _track_box(rom_cell, memory, rom_cell.tracks["VSS"])
    middle = snap((track[1] + track[3]) / 2)
    vss_strap = (snap(trunk_x1 - 1.0), snap(middle - strap_height / 2), track[2], snap(middle + strap_height / 2))
    cuts = _strap(cell, track, via2, vss_strap, pitch)
    _hold("Via3 onto the ROM's VSS track", FEED_CURRENT, cuts, tech.I_VIA)

    # RPPD right of the ROM, its lower head on the VDD strap and its upper one on the band's feed
    # The ROM draws no Metal4, and its port lines leave their tracks upward from above the VDD
    # track, so the VDD strap grows downward over the channel.
    track, via2 = _track(rom_cell, memory, "VDD")
    strap_y0, strap_y1 = snap(track[3] + 0.1 - strap_height), snap(track[3] + 0.1)
    w, l = float(supply["w"]), float(supply["l"])
    _hold("ROM's supply rppd", FEED_CURRENT, w, tech.J_RPPD)
    drawn = resistor.draw(cell, snap(rx1 + gap), strap_y1, w, l, 1, "VDD_ROM", "VDD", name="ROM")
    low, high = drawn.plus, drawn.minus
    box(tech.METAL1, low[0], strap_y0, low[2], low[3])
    upper = (high[0], high[3], high[2], snap(high[3] + stack))
    box(tech.METAL1, high[0], high[1], high[2], upper[3])
    for name, pad in (("lower", (low[0], strap_y0, low[2], strap_y1)), ("upper", upper)):
        for level, placed in zip(("Via1", "Via2", "Via3"), wiring.stack(cell, *pad, 1, 4)):
            _hold(f"{level} on the rppd's {name} head", FEED_CURRENT, placed, tech.I_VIA)

    # VDD STRAP over the ROM's whole VDD track, on to the lower head
    cuts = _strap(cell, track, via2, (track[0], strap_y0, low[2], strap_y1), pitch)
    _hold("Via3 onto the ROM's VDD track", FEED_CURRENT, cuts, tech.I_VIA)

    # FEED from the upper head up to the band
    feed_x1 = snap(high[0] + feed)
    right_stack = (snap(high[0] - (stack - feed) / 2), strip_y0, snap(feed_x1 + (stack - feed) / 2), snap(strip_y0 + stack))
    box(tech.METAL4, high[0], upper[1], feed_x1, right_stack[3])
    wiring.stack(cell, *right_stack, 4, 6)

    # DECAP under the ROM, its bottom plates on one Metal5 sheet that reaches over the trunk
    columns, rows = int(decap["columns"]), int(decap["rows"])
    dw, dl, space = float(decap["w"]), float(decap["l"]), float(decap["space"])
    if columns < 1 or rows < 1:
        raise ValueError("the ROM's decap needs at least one MIM")
    mim.check_size(dw, dl)
    if space < tech.MIM_B + 2 * tech.MIM_C - 1e-9:
        raise ValueError(f"ROM decap space {space} um is under {tech.MIM_B + 2 * tech.MIM_C} um between bottom plates")
    width = snap(columns * dw + (columns - 1) * space)
    length = snap(rows * dl + (rows - 1) * space)
    room = (snap(rx0 + tech.MIM_C), snap(floor + gap + tech.MIM_C), snap(rx1 - tech.MIM_C), snap(ry0 - gap - tech.MIM_C))
    if width > room[2] - room[0] + 1e-9 or length > room[3] - room[1] + 1e-9:
        raise ValueError(f"the ROM's decap of {columns} by {rows} MIMs takes {width} by {length} um, over the "
                         f"{room[2] - room[0]:.2f} by {room[3] - room[1]:.2f} um under the ROM")
    mx0, my0 = room[0], snap(room[3] - length)
    for row in range(rows):
        for column in range(columns):
            x, y = snap(mx0 + column * (dw + space)), snap(my0 + row * (dl + space))
            mim.draw(cell, x, y, dw, dl, "VDD_ROM", "VSS", name=f"DECAP_ROM{row * columns + column}")
    sheet = (snap(trunk_x0 + 1.0), snap(my0 - tech.MIM_C), snap(mx0 + width + tech.MIM_C), snap(room[3] + tech.MIM_C))
    box(tech.METAL5, *sheet)
    # one patch of Via4 onto the trunk, since every Via4 splits the extracted VSS further
    patch = float(supply["landing"])
    landing = wiring.vias(cell, tech.VIA4, sheet[0], snap(sheet[3] - patch), snap(trunk_x1 - 1.0), sheet[3])
    _hold("Via4 from the ROM's decap to the trunk", FEED_CURRENT, landing, tech.I_VIA)

    # TOP PLATES to the VDD strap: a TopMetal1 sheet over the decap, and fingers from it up over
    # the ROM to stacks on the strap. Off the MIMs TopMetal1 wider than 30 um needs slits
    # (Slt.c.TM1), so the fingers stay narrow.
    top = snap(room[3] + tech.MIM_C)
    box(tech.TOPMETAL1, snap(mx0 - tech.MIM_C), snap(my0 - tech.MIM_C), snap(mx0 + width + tech.MIM_C), top)
    spots = int(supply["sheet_stacks"])
    if spots < 2:
        raise ValueError("the decap's sheet needs at least two stacks onto the VDD strap")
    finger = float(supply["finger"])
    if finger < tech.TM1_A - 1e-9 or finger > SLIT_WIDTH + 1e-9:
        raise ValueError(f"a TopMetal1 finger of {finger} um is outside {tech.TM1_A} to {SLIT_WIDTH} um")
    along = snap((low[0] - stack) - track[0])
    topvias = 0
    for index in range(spots):
        x = snap(track[0] + index * along / (spots - 1))
        centre = snap(x + stack / 2)
        box(tech.TOPMETAL1, snap(centre - finger / 2), snap(top - tech.MIM_C), snap(centre + finger / 2), snap(strap_y1 + 1.0))
        topvias += wiring.stack(cell, x, strap_y0, snap(x + stack), strap_y1, 4, 6)[1]
    _hold("TopVia1 from the VDD strap to the decap's sheet", FEED_CURRENT, topvias, tech.I_TOPVIA1)
    return right_stack, [vss_strap, (track[0], strap_y0, low[2], strap_y1)]


def _strap(cell, track, via2, strap, pitch):
    """A Metal4 strap over a Metal3 track with a Via3 every pitch along it; returns the count."""
    cell.box(tech.METAL4, *strap)
    cuts = 0
    for x in _spots(track, via2, max(track[0], strap[0]), min(track[2], strap[2]), pitch):
        rom._cut(cell, tech.VIA3, x, snap((track[1] + track[3]) / 2))
        cuts += 1
    return cuts


def check_port(cell, name, metal, port, current, per_um):
    """A port on the lower edge against its current at the 125 C derating, on the metal drawn
    under it."""
    _hold(name, current, _crossing(cell, metal, port), per_um)


def _crossing(cell, metal, port):
    """Least total width of the drawn metal under a port on the lower edge, over every height of
    the port, in um."""
    region = kdb.Region(cell.top.begin_shapes_rec(cell.layer(metal))).merged() & kdb.Region(doubler._dbox(port))
    if region.is_empty():
        raise ValueError(f"no metal under the port at {port}")
    edges = sorted({y for box in region.decompose_trapezoids_to_region().each() for y in (box.bbox().bottom, box.bbox().top)})
    span = region.bbox()
    widths = []
    for low, high in zip(edges, edges[1:]):
        line = region & kdb.Region(kdb.Box(span.left, (low + high) // 2, span.right, (low + high) // 2 + 1))
        widths.append(sum(box.bbox().width() for box in line.each()))
    return min(widths) * tech.DBU


def _track(generated, part, net):
    """The Metal3 track under a placed cell's port label and the x centres of the Via2 on it,
    in the tile's coordinates."""
    return _via2_on(generated, part, doubler._under_label(generated, part, net))


def _track_box(generated, part, box):
    """A Metal3 track given in the placed cell's coordinates, with the x centres of its Via2."""
    return _via2_on(generated, part, part.box(*box))


def _via2_on(generated, part, track):
    region = kdb.Region(generated.top.begin_shapes_rec(generated.layer(tech.VIA2)))
    region.transform(part.trans.to_itype(tech.DBU))
    probe = kdb.Region(doubler._dbox(track))
    centres = sorted(snap(shape.bbox().center().x * tech.DBU) for shape in (region & probe).each())
    return track, centres


def _spots(track, via2, x0, x1, pitch=1.0):
    """Centres for Via3 along a Metal3 track between x0 and x1, clear of its Via2 and of its ends,
    at least pitch apart."""
    end = snap(tech.VN_A / 2 + tech.VN_C1)
    clear = snap(tech.VN_A + 0.05)
    spots, x = [], snap(max(x0, track[0]) + end)
    while x <= min(x1, track[2]) - end + 1e-9:
        if all(abs(x - centre) >= clear - 1e-9 for centre in via2) and all(abs(x - spot) >= pitch - 1e-9 for spot in spots):
            spots.append(x)
            x = snap(x + pitch)
        else:
            x = snap(x + 0.01)
    if not spots:
        raise ValueError(f"no room for a Via3 on the track at {track}")
    return spots
