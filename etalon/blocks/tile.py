import tomllib
from pathlib import Path

import klayout.db as kdb

from etalon import tech
from etalon.blocks import doubler, rom
from etalon.cell import Cell
from etalon.primitives import guard_ring, mim, mirror, wiring
from etalon.tech import snap

_hold = doubler._hold     # a conductor at the 125 C derating, as the stage's tail path is checked

STAGE_PORTS = [port for port in doubler.PORTS if port not in ("VDD", "VSS")]
ROM_PORTS = [port for port in rom.PORTS if port not in ("VDD", "VSS")]
PORTS = STAGE_PORTS + ROM_PORTS + ["VDD", "VSS"]

# The stage's divider draws about 0.35 mA, and the ROM with its sequencer about 50 uA on average
# at 100 MHz (tile note, Rails). Each feed is checked at this bound.
FEED_CURRENT = 1.0        # mA


def load(path="design/tile.toml"):
    return tomllib.loads(Path(path).read_text())


def build(params=None, source="design/tile.toml"):
    """The stage and the ROM of tuning words side by side on one VDD and one VSS."""
    params = params if params is not None else load(source)
    layout, decap = params["layout"], params["decap"]
    tail = float(mirror.load()["tail_current"])
    stage_cell = doubler.build()
    rom_cell = rom.build("rom")

    cell = Cell("tile", PORTS, source)
    sub = cell.subckt
    sub.instance("STAGE", doubler._ports(stage_cell), list(doubler.PORTS))
    sub.instance("MEMORY", doubler._ports(rom_cell), list(rom.PORTS))
    _draw(cell, stage_cell, rom_cell, layout, decap, tail)
    return cell


def _draw(cell, stage_cell, rom_cell, layout, decap, tail):
    box = cell.box
    gap = float(layout["gap"])
    feed = float(layout["feed_width"])
    trunk_width = float(layout["trunk_width"])
    port_width = float(layout["port_width"])
    stack = float(layout["stack"])
    margin, ring = float(layout["ring_margin"]), float(layout["ring_width"])

    _hold("VSS trunk, Metal4", tail, trunk_width, tech.J_METAL2_TO_4)
    _hold("VDD feed, Metal4", FEED_CURRENT, feed, tech.J_METAL2_TO_4)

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

    # FEED OF THE ROM, Metal4 over its VDD track and out past its right side
    track, via2 = _track(rom_cell, memory, "VDD")
    right_x0 = snap(rx1 + gap)
    right_x1 = snap(right_x0 + feed)
    strip = (snap(track[2] - 20.0), snap(track[1] - 0.1), right_x1, snap(track[3] + 0.1))
    box(tech.METAL4, *strip)
    cuts = 0
    for x in _spots(track, via2, strip[0], track[2]):
        rom._cut(cell, tech.VIA3, x, snap((track[1] + track[3]) / 2))
        cuts += 1
    _hold("Via3 onto the ROM's VDD track", FEED_CURRENT, cuts, tech.I_VIA)
    right_stack = (snap(right_x0 - (stack - feed) / 2), strip_y0, snap(right_x1 + (stack - feed) / 2), snap(strip_y0 + stack))
    box(tech.METAL4, right_x0, strip[1], right_x1, right_stack[3])
    wiring.stack(cell, *right_stack, 4, 6)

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
        _hold(f"{name} of the trunk's foot", tail, placed, tech.I_VIA)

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
        rom._cut(cell, tech.VIA3, x, y)
        box(tech.METAL4, snap(x - half), snap(y - tech.VN_A / 2 - tech.VN_C1), snap(x + half), edge[3])
        cell.label(net, tech.METAL4, snap(x - half), inner[3], snap(x + half), edge[3])

    # SUPPLY PORTS
    # VDD on a TopMetal1 tab from the band over the ring, left of the outputs where the tank
    # would tap it; VSS on the ring's Metal1 at the trunk's foot.
    tab_x1 = snap(stage.port("OUTN")[0] - 20.0)
    tab_x0 = snap(tab_x1 - float(layout["vdd_tab"]))
    box(tech.TOPMETAL1, tab_x0, band[3] - 1.0, tab_x1, edge[3])
    cell.label("VDD", tech.TOPMETAL1, tab_x0, inner[3], tab_x1, edge[3])
    cell.label("VSS", tech.METAL1, trunk_x0, edge[1], trunk_x1, inner[1])


def _track(generated, part, net):
    """The Metal3 track under a placed cell's port label and the x centres of the Via2 on it,
    in the tile's coordinates."""
    track = doubler._under_label(generated, part, net)
    region = kdb.Region(generated.top.begin_shapes_rec(generated.layer(tech.VIA2)))
    region.transform(part.trans.to_itype(tech.DBU))
    probe = kdb.Region(doubler._dbox(track))
    centres = sorted(snap(shape.bbox().center().x * tech.DBU) for shape in (region & probe).each())
    return track, centres


def _spots(track, via2, x0, x1):
    """Centres for Via3 along a Metal3 track between x0 and x1, clear of its Via2 and of its ends."""
    end = snap(tech.VN_A / 2 + tech.VN_C1)
    clear = snap(tech.VN_A + 0.05)
    spots, x = [], snap(max(x0, track[0]) + end)
    while x <= min(x1, track[2]) - end + 1e-9:
        if all(abs(x - centre) >= clear - 1e-9 for centre in via2) and all(abs(x - spot) >= 1.0 for spot in spots):
            spots.append(x)
            x = snap(x + 1.0)
        else:
            x = snap(x + 0.01)
    if not spots:
        raise ValueError(f"no room for a Via3 on the track at {track}")
    return spots
