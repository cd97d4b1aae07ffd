from dataclasses import dataclass

from etalon import tech
from etalon.tech import snap


@dataclass(frozen=True)
class Strip:
    """Metal1 over one diffusion or one gate strap, for the caller to route."""
    net: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def xc(self):
        return snap((self.x0 + self.x1) / 2)


@dataclass
class Row:
    kind: str
    w: float
    l: float
    gates: list
    diffusions: list
    fingers: list          # left edge of every gate, um
    sd: list               # Strip over each diffusion
    pads: list             # Strip over each gate strap contact
    x0: float
    x1: float
    y0: float
    y1: float              # top of the gate straps


# GEOMETRY
SD_INNER = snap(tech.CNT_A + 2 * tech.CNT_F)               # shared diffusion between two gates
SD_END = snap(tech.CNT_C + tech.CNT_A + tech.CNT_F)        # diffusion at a row end
STRIP = snap(tech.CNT_A + 2 * tech.M1_C1)                  # Metal1 over a contact column
CONT_PITCH = snap(tech.CNT_A + tech.CNT_B)
HEAD = snap(tech.CNT_A + 2 * tech.CNT_D)                   # poly under one gate contact
MIN_W = snap(tech.CNT_A + 2 * tech.CNT_C)                  # a finger that still takes a contact


def check_size(w, l):
    if not (w >= tech.W_MIN_KIT - 1e-9):
        raise ValueError(f"finger width {w} um is under the kit's minimum of {tech.W_MIN_KIT} um")
    if not (w >= MIN_W - 1e-9):
        raise ValueError(f"finger width {w} um is under {MIN_W} um, the least that holds a source/drain contact")
    if not (l >= tech.GAT_A1 - 1e-9):
        raise ValueError(f"gate length {l} um is under the kit's minimum of {tech.GAT_A1} um")
    for name, value in (("finger width", w), ("gate length", l)):
        if not tech.on_grid(value):
            raise ValueError(f"{name} {value} um is off the {tech.GRID} um grid")


def contact_column(cell, x0, y0, y1):
    """Contacts of one column centred in [y0, y1] at x0; returns the span they cover."""
    count = int((y1 - y0 + tech.CNT_B + 1e-9) // CONT_PITCH)
    if count < 1:
        raise ValueError(f"no room for a contact between {y0} and {y1} um")
    span = count * CONT_PITCH - tech.CNT_B
    first = snap(y0 + (y1 - y0 - span) / 2)
    for index in range(count):
        y = snap(first + index * CONT_PITCH)
        cell.box(tech.CONT, x0, y, x0 + tech.CNT_A, y + tech.CNT_A)
    return first, snap(first + span)


def draw_row(cell, kind, w, l, gates, diffusions, x0=0.0, y0=0.0, strip=STRIP):
    """One row of fingers with shared diffusion.

    gates holds the gate net of every finger, dummies included; diffusions holds the
    net of every diffusion, one more than the fingers. Neighbouring fingers on one gate
    net share a poly strap above the row. strip is the width of the Metal1 over each
    diffusion's contacts.
    """
    check_size(w, l)
    if not (strip >= tech.CNT_A - 1e-9) or not tech.on_grid(strip):
        raise ValueError(f"a source/drain strip of {strip} um does not cover its {tech.CNT_A} um contacts on the grid")
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown device kind {kind!r}")
    if len(diffusions) != len(gates) + 1:
        raise ValueError(f"{len(gates)} fingers need {len(gates) + 1} diffusions, not {len(diffusions)}")
    if not gates:
        raise ValueError("a row needs at least one finger")

    pitch = snap(l + SD_INNER)
    fingers = [snap(x0 + SD_END + index * pitch) for index in range(len(gates))]
    x1 = snap(fingers[-1] + l + SD_END)
    top = snap(y0 + w)

    # ACTIVE AND IMPLANT
    cell.box(tech.ACTIV, x0, y0, x1, top)
    if kind == "pmos":
        grow = tech.PSD_I
        cell.box(tech.PSD, x0 - grow, y0 - grow, x1 + grow, top + grow)
        grow = tech.NW_C
        cell.box(tech.NWELL, x0 - grow, y0 - grow, x1 + grow, top + grow)

    # SOURCE AND DRAIN CONTACTS
    sd = []
    for index, net in enumerate(diffusions):
        if index == 0:
            left, right = x0, fingers[0]
        elif index == len(gates):
            left, right = fingers[-1] + l, x1
        else:
            left, right = fingers[index - 1] + l, fingers[index]
        xc = snap((left + right) / 2) if 0 < index < len(gates) else (
            snap(left + tech.CNT_C + tech.CNT_A / 2) if index == 0 else snap(right - tech.CNT_C - tech.CNT_A / 2))
        cx = snap(xc - tech.CNT_A / 2)
        low, high = contact_column(cell, cx, y0 + tech.CNT_C, top - tech.CNT_C)
        line = Strip(net, snap(xc - strip / 2), snap(low - tech.M1_C1), snap(xc + strip / 2), snap(high + tech.M1_C1))
        cell.box(tech.METAL1, line.x0, line.y0, line.x1, line.y1)
        sd.append(line)

    # GATE FINGERS AND STRAPS
    strip_top = max(strip.y1 for strip in sd)
    cont_y0 = snap(max(strip_top + tech.M1_B + tech.M1_C1, top + tech.CNT_E))
    pad_y0 = snap(cont_y0 - tech.M1_C1)
    strap_y0 = snap(cont_y0 - tech.CNT_D)
    strap_y1 = snap(strap_y0 + HEAD)

    for x in fingers:
        cell.box(tech.GATPOLY, x, y0 - tech.GAT_C, x + l, strap_y0)

    pads = []
    start = 0
    while start < len(gates):
        end = start
        while end + 1 < len(gates) and gates[end + 1] == gates[start]:
            end += 1
        net = gates[start]
        if end == start:
            # a lone finger's strap is at least as wide as the finger, so the poly keeps its
            # end cap past Activ across the whole finger (Gat.c)
            left = snap(fingers[start] + min(0.0, (l - HEAD) / 2))
            right = snap(left + max(HEAD, l))
            spots = [snap(fingers[start] + l / 2)]
        else:
            left, right = fingers[start], snap(fingers[end] + l)
            spots = [sd[index].xc for index in range(start + 1, end + 1)]
        cell.box(tech.GATPOLY, left, strap_y0, right, strap_y1)
        for xc in spots:
            cx = snap(xc - tech.CNT_A / 2)
            cell.box(tech.CONT, cx, cont_y0, cx + tech.CNT_A, cont_y0 + tech.CNT_A)
            pad = Strip(net, snap(xc - STRIP / 2), pad_y0, snap(xc + STRIP / 2), snap(cont_y0 + tech.CNT_A + tech.M1_C1))
            cell.box(tech.METAL1, pad.x0, pad.y0, pad.x1, pad.y1)
            pads.append(pad)
        start = end + 1

    return Row(kind, w, l, list(gates), list(diffusions), fingers, sd, pads, x0, x1, y0, strap_y1)
