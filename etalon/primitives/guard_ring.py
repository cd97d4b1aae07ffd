import tomllib
from pathlib import Path

from etalon import tech
from etalon.cell import Cell
from etalon.tech import snap

MIN_WIDTH = snap(tech.CNT_A + 2 * max(tech.CNT_C, tech.M1_C1))
CONT_PITCH = snap(tech.CNT_A + tech.CNT_B)

# Contacts along every substrate tie: rings, the bank's rails and the mirror's tie strips. A tie
# carries no current of its own, and each contact is a node of Magic's extracted substrate
# network, which at the least pitch held most of the stage's VSS resistors (DR-28).
TIE_PITCH = 5.0


def check_pitch(pitch):
    if not (pitch >= CONT_PITCH - 1e-9) or not tech.on_grid(pitch):
        raise ValueError(f"contact pitch {pitch} um is under {CONT_PITCH} um or off the grid")


def check_width(width):
    if not (width >= MIN_WIDTH - 1e-9):
        raise ValueError(f"guard ring width {width} um is under {MIN_WIDTH} um")
    if not tech.on_grid(width):
        raise ValueError(f"guard ring width {width} um is off the {tech.GRID} um grid")


def _contacts_along(draw, x0, y0, x1, y1, horizontal, pitch=TIE_PITCH):
    """One row of contacts centred in the band, spread evenly along it."""
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - tech.CNT_A + 1e-9) // pitch) + 1
    if length < tech.CNT_A - 1e-9:
        return
    span = (count - 1) * pitch + tech.CNT_A
    first = snap(((x0 if horizontal else y0)) + (length - span) / 2)
    across = snap(((y0 + y1) if horizontal else (x0 + x1)) / 2 - tech.CNT_A / 2)
    for index in range(count):
        along = snap(first + index * pitch)
        if horizontal:
            draw(tech.CONT, along, across, along + tech.CNT_A, across + tech.CNT_A)
        else:
            draw(tech.CONT, across, along, across + tech.CNT_A, along + tech.CNT_A)


def draw(cell, inner, width, pitch=TIE_PITCH):
    """A p+ substrate ring around inner = (x0, y0, x1, y1), drawn into the top cell.

    Returns the outer box. pitch spaces the contacts along the bands. The ring is four bands on
    Activ, pSD and Metal1 that overlap at the corners; contacts sit in the middle of each band,
    clear of the corners.
    """
    check_width(width)
    check_pitch(pitch)
    x0, y0, x1, y1 = inner
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"guard ring around an empty box {inner}")
    X0, Y0, X1, Y1 = snap(x0 - width), snap(y0 - width), snap(x1 + width), snap(y1 + width)

    box = cell.box
    bands = [
        (X0, Y0, X1, y0, True),      # bottom
        (X0, y1, X1, Y1, True),      # top
        (X0, y0, x0, y1, False),     # left
        (x1, y0, X1, y1, False),     # right
    ]
    for a, b, c, d, _ in bands:
        box(tech.ACTIV, a, b, c, d)
        box(tech.METAL1, a, b, c, d)
    grow = tech.PSD_C1
    for a, b, c, d, _ in bands:
        box(tech.PSD, a - grow, b - grow, c + grow, d + grow)

    # Side bands stop short of the corners so that no two contacts crowd there.
    clear = snap(tech.CNT_B)
    for a, b, c, d, horizontal in bands:
        if horizontal:
            _contacts_along(box, a + clear, b, c - clear, d, True, pitch)
        else:
            _contacts_along(box, a, b + clear, c, d - clear, False, pitch)
    return (X0, Y0, X1, Y1)


def load(path="design/guard_ring.toml"):
    return tomllib.loads(Path(path).read_text())


def mark_tie(cell, inner, outer, name="TIE"):
    """Mark a ring drawn by draw as one ptap1 for the kit's LVS, and list it in the CDL view.

    Substrate over the ring's Activ and a sub! text inside it are what the kit's ptap1 PCell
    draws. The deck then extracts the whole ring as one tie from VSS to the substrate, with
    the area and perimeter of the ring's Activ."""
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = outer
    for band in ((X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)):
        cell.box(tech.SUBSTRATE, *band)
    cell.text(tech.TEXT, "sub!", snap((X0 + X1) / 2), snap((Y0 + y0) / 2))
    area = (X1 - X0) * (Y1 - Y0) - (x1 - x0) * (y1 - y0)
    perimeter = 2 * (X1 - X0 + Y1 - Y0) + 2 * (x1 - x0 + y1 - y0)
    cell.subckt.tap(name, "VSS", "sub!", tech.PTAP, area, perimeter)


def build(params=None, source="design/guard_ring.toml"):
    params = params if params is not None else load(source)
    width = float(params["width"])
    inner = (0.0, 0.0, snap(float(params["inner_width"])), snap(float(params["inner_height"])))
    cell = Cell("guard_ring", ["VSS"], source)
    outer = draw(cell, inner, width)

    # The lone ring holds no other device, and the kit's LVS fails a cell with none.
    mark_tie(cell, inner, outer)

    x0, y0, _, _ = outer
    cell.label("VSS", tech.METAL1, x0, y0, snap(x0 + width), snap(y0 + width))
    return cell
