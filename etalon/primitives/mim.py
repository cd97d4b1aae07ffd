import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from etalon import tech
from etalon.cell import Cell
from etalon.tech import snap, snap_up

VIA_PITCH = snap(tech.TV1_A + tech.TV1_B)

# The south side of the bottom plate holds a Via4 landing of the caller's, clear of the MIM by
# MIM_I. The other three sides keep the plain MIM.c enclosure.
BOTTOM_REACH = snap_up(tech.MIM_I + tech.VN_A + tech.MN_C1)


@dataclass(frozen=True)
class Drawn:
    box: tuple          # every drawn shape
    top: tuple          # TopMetal1 top plate
    bottom: tuple       # Metal5 bottom plate
    mim: tuple          # MIM, the device's w by l


def check_size(w, l):
    for name, value in (("width", w), ("length", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"MIM {name} {value!r} is not a length in um")
        if value < tech.MIM_A - 1e-9:
            raise ValueError(f"MIM {name} {value} um is under the minimum of {tech.MIM_A} um (MIM.a)")
        if not tech.on_grid(value):
            raise ValueError(f"MIM {name} {value} um is off the {tech.GRID} um grid")
    area = w * l
    if area < tech.MIM_F - 1e-9:
        raise ValueError(f"MIM area {area:.4f} um2 is under the minimum of {tech.MIM_F} um2 (MIM.f)")
    if area > tech.MIM_G + 1e-9:
        raise ValueError(f"MIM area {area:.4f} um2 is over the maximum of {tech.MIM_G} um2 (MIM.g)")


def capacitance(w, l):
    """Hand value in fF from the kit's typical density and fringe."""
    return tech.CMIM_AREA * w * l + tech.CMIM_PERIMETER * 2 * (w + l)


def _via_row(start, length):
    """Left edges of a centred row of Vmim across one side of the MIM."""
    count = int((length - 2 * tech.MIM_D + tech.TV1_B + 1e-9) // VIA_PITCH)
    span = count * VIA_PITCH - tech.TV1_B
    first = snap(start + (length - span) / 2)
    return [snap(first + index * VIA_PITCH) for index in range(count)]


def _widen(low, high, least):
    if high - low >= least - 1e-9:
        return low, high
    centre = (low + high) / 2
    return snap(centre - least / 2), snap(centre + least / 2)


def draw(cell, x0, y0, w, l, plus, minus, name="C", reach="south", reach_length=BOTTOM_REACH):
    """One cap_cmim of w by l um whose MIM has its lower-left corner at (x0, y0).

    Draws into cell.top and adds XC<name> to the subcircuit with the top plate (plus) first.
    W runs along x and L along y. The bottom plate reaches BOTTOM_REACH below the MIM for the
    caller's connection to minus, and MIM.c past the other three sides; reach="north" puts that
    strip above the MIM instead.
    """
    check_size(w, l)
    x0, y0 = snap(x0), snap(y0)
    x1, y1 = snap(x0 + w), snap(y0 + l)
    box = cell.box

    # PLATES AND DIELECTRIC
    mim = box(tech.MIM, x0, y0, x1, y1)
    if reach not in ("south", "north"):
        raise ValueError(f"a bottom plate reaches south or north, not {reach!r}")
    if reach_length < BOTTOM_REACH - 1e-9:
        raise ValueError(f"a bottom plate reach of {reach_length} um is under {BOTTOM_REACH} um")
    below, above = (reach_length, tech.MIM_C) if reach == "south" else (tech.MIM_C, reach_length)
    bottom = box(tech.METAL5, snap(x0 - tech.MIM_C), snap(y0 - below), snap(x1 + tech.MIM_C), snap(y1 + above))

    # VMIM ARRAY
    columns = _via_row(x0, w)
    rows = _via_row(y0, l)
    for vy in rows:
        for vx in columns:
            box(tech.VMIM, vx, vy, snap(vx + tech.TV1_A), snap(vy + tech.TV1_A))

    # TOP PLATE
    # TV1.d asks for 0.06 um more than MIM.d, so the top plate can pass the MIM edge by that
    # much, and a narrow MIM gets a top plate widened to TM1.a. Both stay inside MIM.c.
    tx0, tx1 = _widen(snap(columns[0] - tech.TV1_D), snap(columns[-1] + tech.TV1_A + tech.TV1_D), tech.TM1_A)
    ty0, ty1 = _widen(snap(rows[0] - tech.TV1_D), snap(rows[-1] + tech.TV1_A + tech.TV1_D), tech.TM1_A)
    top = box(tech.TOPMETAL1, tx0, ty0, tx1, ty1)

    cell.subckt.capacitor(name, plus, minus, tech.CMIM, w, l)
    outline = (min(bottom[0], top[0]), min(bottom[1], top[1]), max(bottom[2], top[2]), max(bottom[3], top[3]))
    return Drawn(box=outline, top=top, bottom=bottom, mim=mim)


def load(path="design/mim.toml"):
    return tomllib.loads(Path(path).read_text())


def build(size="unit", params=None, source="design/mim.toml"):
    """The cell mim for the unit size, mim_<size> for the others, with ports PLUS and MINUS."""
    if params is None:
        tables = load(source)
        if size not in tables:
            raise ValueError(f"{source} has no table [{size}]")
        params = tables[size]
    try:
        w, l = float(params["w"]), float(params["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"MIM [{size}] needs w and l in um: {error}") from None

    name = "mim" if size == "unit" else f"mim_{size}"
    cell = Cell(name, ["PLUS", "MINUS"], f"{source} [{size}]")
    drawn = draw(cell, tech.MIM_C, BOTTOM_REACH, w, l, "PLUS", "MINUS", name="1")

    cell.label("PLUS", tech.TOPMETAL1, *drawn.top)
    x0, y0, x1, _ = drawn.bottom
    cell.label("MINUS", tech.METAL5, x0, y0, x1, snap(drawn.mim[1] - tech.MIM_C))
    return cell
