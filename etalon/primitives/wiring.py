from etalon import tech
from etalon.tech import snap

VIA_PITCH = snap(tech.VN_A + tech.VN_B)
ARRAY_PITCH = snap(tech.VN_A + tech.VN_B1)          # Via1 to Via4 in an array past 3 by 3
METALS = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5, tech.TOPMETAL1, tech.TOPMETAL2]
CUTS = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4, tech.TOPVIA1, tech.TOPVIA2]
MIN_WIDTH = [tech.M1_A, tech.MN_A, tech.MN_A, tech.MN_A, tech.MN_A, tech.TM1_A, tech.TM2_A]

# Cut size, space and the larger of the two metals' enclosures, from Via1 up
CUT_RULES = [
    (tech.V1_A, tech.V1_B, tech.V1_C1),
    (tech.VN_A, tech.VN_B, tech.VN_C1),
    (tech.VN_A, tech.VN_B, tech.VN_C1),
    (tech.VN_A, tech.VN_B, tech.VN_C1),
    (tech.TV1_A, tech.TV1_B, tech.TV1_D),
    (tech.TV2_A, tech.TV2_B, max(tech.TV2_C, tech.TV2_D)),
]


def vias(cell, spec, x0, y0, x1, y1, enclosure=tech.VN_C1):
    """As many Via1 to Via4 as fit in the box with the given enclosure, centred in it."""
    def count(length, pitch):
        return int((length - 2 * enclosure - tech.VN_A + 1e-9) // pitch) + 1
    pitch = VIA_PITCH
    columns, rows = count(x1 - x0, pitch), count(y1 - y0, pitch)
    if columns > 3 and rows > 3:
        pitch = ARRAY_PITCH
        columns, rows = count(x1 - x0, pitch), count(y1 - y0, pitch)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a via in ({x0}, {y0}) to ({x1}, {y1})")
    first_x = snap((x0 + x1) / 2 - ((columns - 1) * pitch + tech.VN_A) / 2)
    first_y = snap((y0 + y1) / 2 - ((rows - 1) * pitch + tech.VN_A) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = snap(first_x + column * pitch), snap(first_y + row * pitch)
            cell.box(spec, x, y, snap(x + tech.VN_A), snap(y + tech.VN_A))
    return columns * rows


def cuts(cell, level, x0, y0, x1, y1, margins=None):
    """Cuts from metal level (1 to 6) to the one above, as many as fit in the box; returns the count.

    margins = (x, y) keeps TopVia1 and TopVia2 that far from the box's edges in place of the
    larger enclosure, where the metal on one side runs on past the box."""
    if level < 5:
        return vias(cell, CUTS[level - 1], x0, y0, x1, y1)
    size, space, enclosure = CUT_RULES[level - 1]
    along, across = margins if margins is not None else (enclosure, enclosure)
    pitch = snap(size + space)

    def positions(low, high, margin):
        number = int((high - low - 2 * margin - size + 1e-9) // pitch) + 1
        if number < 1:
            raise ValueError(f"no room for a cut of {size} um between {low} and {high} um")
        first = snap((low + high) / 2 - ((number - 1) * pitch + size) / 2)
        return [snap(first + index * pitch) for index in range(number)]

    placed = 0
    for x in positions(x0, x1, along):
        for y in positions(y0, y1, across):
            cell.box(CUTS[level - 1], x, y, snap(x + size), snap(y + size))
            placed += 1
    return placed


def stack(cell, x0, y0, x1, y1, low, high):
    """Metal and cuts from metal low up to metal high (1 to 7, TopMetal2 being 7) over one box."""
    for level in range(low, high + 1):
        least = MIN_WIDTH[level - 1]
        bx0, bx1 = _widen(x0, x1, least)
        by0, by1 = _widen(y0, y1, least)
        cell.box(METALS[level - 1], bx0, by0, bx1, by1)
    return [cuts(cell, level, x0, y0, x1, y1) for level in range(low, high)]


def _widen(low, high, least):
    if high - low >= least - 1e-9:
        return low, high
    centre = (low + high) / 2
    return snap(centre - least / 2), snap(centre + least / 2)
