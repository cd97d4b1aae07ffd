import tomllib
from dataclasses import dataclass
from pathlib import Path

from etalon import tech
from etalon.cell import Cell
from etalon.primitives import guard_ring
from etalon.tech import snap


@dataclass(frozen=True)
class Drawn:
    box: tuple             # x0, y0, x1, y1 of every layer drawn, um
    plus: tuple            # Metal1 over the first head
    minus: tuple           # Metal1 over the last head


# GEOMETRY
SIDE = snap(max(tech.RPPD_B, tech.RPPD_D, tech.SAL_C))          # pSD, EXTBlock and SalBlock beside the poly
END = snap(max(tech.RPPD_B, tech.RPPD_D))                        # pSD and EXTBlock past the end of the poly
HEAD = snap(tech.CNT_D + tech.CNT_A + tech.RPPD_C)               # poly from the SalBlock edge to the end
SPACE = snap(max(tech.GAT_B, tech.M1_B))                         # between neighbouring segments
CONT_PITCH = snap(tech.CNT_A + tech.CNT_B)
MIN_W = snap(max(tech.RPPD_A, tech.CNT_A + 2 * tech.CNT_D))
MIN_L = snap(max(tech.RPPD_E, tech.SAL_A))
RING_MARGIN = snap(tech.EXTB_C + tech.PSD_C1)                   # EXTBlock to the ring's pSD


def check_size(w, l, segments):
    if isinstance(segments, bool) or not isinstance(segments, int):
        raise ValueError(f"segment count {segments!r} is not a whole number")
    if segments < 1:
        raise ValueError(f"{segments} segments: a resistor needs at least one")
    if not (w >= MIN_W - 1e-9):
        raise ValueError(f"rppd width {w} um is under {MIN_W} um (rule Rppd.a)")
    if not (l >= MIN_L - 1e-9):
        raise ValueError(f"rppd length {l} um is under {MIN_L} um (rule Rppd.e)")
    for label, value in (("width", w), ("length", l)):
        if not tech.on_grid(value):
            raise ValueError(f"rppd {label} {value} um is off the {tech.GRID} um grid")


def size(w, l, segments):
    """Width and height of the drawn box."""
    return (snap(2 * SIDE + segments * w + (segments - 1) * SPACE), snap(2 * (END + HEAD) + l))


def _head(cell, x, y_cont, w):
    """Contacts across one head and the Metal1 over them; returns the Metal1 box."""
    count = int((w - 2 * tech.CNT_D + tech.CNT_B + 1e-9) // CONT_PITCH)
    span = count * CONT_PITCH - tech.CNT_B
    first = snap(x + (w - span) / 2)
    for index in range(count):
        cx = snap(first + index * CONT_PITCH)
        cell.box(tech.CONT, cx, y_cont, cx + tech.CNT_A, y_cont + tech.CNT_A)
    return cell.box(tech.METAL1, x, snap(y_cont - tech.M1_C1), snap(x + w), snap(y_cont + tech.CNT_A + tech.M1_C1))


def draw(cell, x0, y0, w, l, segments, plus, minus, body="VSS", name="R"):
    """Straight rppd segments side by side, in series through Metal1 at alternate ends.

    The lower-left corner of the pSD and EXTBlock box is at (x0, y0). The first segment runs
    from plus at its lower head, the last ends on minus. No substrate tie is drawn.
    """
    check_size(w, l, segments)
    if not name:
        raise ValueError("a resistor needs a name")
    width, height = size(w, l, segments)
    x1, y1 = snap(x0 + width), snap(y0 + height)

    # IMPLANT, BLOCKS AND BODIES
    cell.box(tech.PSD, x0, y0, x1, y1)
    cell.box(tech.EXTBLOCK, x0, y0, x1, y1)
    body_y0 = snap(y0 + END + HEAD)
    body_y1 = snap(body_y0 + l)
    cell.box(tech.SALBLOCK, x0, body_y0, x1, body_y1)
    lefts = [snap(x0 + SIDE + index * (w + SPACE)) for index in range(segments)]
    for x in lefts:
        cell.box(tech.GATPOLY, x, snap(y0 + END), snap(x + w), snap(y1 - END))

    # The kit's LVS takes each PolyRes shape as one device and measures it from the edges
    # where the heads leave it, so every segment gets its own marker over the body alone.
    for x in lefts:
        cell.box(tech.POLYRES, x, body_y0, snap(x + w), body_y1)

    # HEADS
    low_cont = snap(body_y0 - tech.RPPD_C - tech.CNT_A)
    high_cont = snap(body_y1 + tech.RPPD_C)
    low = [_head(cell, x, low_cont, w) for x in lefts]
    high = [_head(cell, x, high_cont, w) for x in lefts]

    # SERIES LINKS
    # Segment i enters at its lower head when i is even and at its upper head when i is odd.
    for index in range(segments - 1):
        heads = high if index % 2 == 0 else low
        a, b = heads[index], heads[index + 1]
        cell.box(tech.METAL1, a[0], a[1], b[2], b[3])
    last = segments - 1
    end = high[last] if last % 2 == 0 else low[last]

    # NETLIST
    nodes = [plus, *[f"{name}_{index}" for index in range(1, segments)], minus]
    for index in range(segments):
        cell.subckt.resistor(f"{name}{index}", nodes[index], nodes[index + 1], body, tech.RPPD, w, l)

    return Drawn((x0, y0, x1, y1), low[0], end)


def load(path="design/rbias.toml"):
    return tomllib.loads(Path(path).read_text())


def build(params=None, source="design/rbias.toml"):
    params = params if params is not None else load(source)
    w, l = float(params["w"]), float(params["l"])
    segments = params["segments"]
    margin, ring = float(params["ring_margin"]), float(params["ring_width"])
    if not (margin >= RING_MARGIN - 1e-9):
        raise ValueError(f"ring margin {margin} um is under {RING_MARGIN} um (rules EXTB.c and pSD.c1)")
    if not tech.on_grid(margin):
        raise ValueError(f"ring margin {margin} um is off the {tech.GRID} um grid")

    cell = Cell("rbias", ["PLUS", "MINUS", "VSS"], source)
    drawn = draw(cell, 0.0, 0.0, w, l, segments, "PLUS", "MINUS")
    x0, y0, x1, y1 = drawn.box
    outer = guard_ring.draw(cell, (snap(x0 - margin), snap(y0 - margin), snap(x1 + margin), snap(y1 + margin)), ring)

    cell.label("PLUS", tech.METAL1, *drawn.plus)
    cell.label("MINUS", tech.METAL1, *drawn.minus)
    cell.label("VSS", tech.METAL1, outer[0], outer[1], snap(outer[0] + ring), snap(outer[1] + ring))
    return cell
