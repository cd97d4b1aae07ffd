from etalon import tech
from etalon.tech import snap

VIA_PITCH = snap(tech.VN_A + tech.VN_B)
ARRAY_PITCH = snap(tech.VN_A + tech.VN_B1)          # Via1 to Via4 in an array past 3 by 3
METALS = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5]
CUTS = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4]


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


def stack(cell, x0, y0, x1, y1, low, high):
    """Metal and vias from metal low up to metal high (1 to 5) over one box."""
    for level in range(low, high + 1):
        cell.box(METALS[level - 1], x0, y0, x1, y1)
    for level in range(low, high):
        vias(cell, CUTS[level - 1], x0, y0, x1, y1)
