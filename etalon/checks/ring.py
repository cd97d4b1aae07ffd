import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from etalon import tech


class RingError(Exception):
    """The layout cannot be read, so the ring cannot be judged."""


@dataclass
class Result:
    rings: int = 0
    devices: int = 0
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


def _region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not a readable layout ({error})") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RingError(f"{path}: no cell {cell}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RingError(f"{path}: {len(tops)} top cells, expected one")
        top = tops[0]
    return layout, top


# Metals from the top down, each with the via layer to the metal below it
STACK = [(tech.TOPMETAL2, tech.TOPVIA2), (tech.TOPMETAL1, tech.TOPVIA1), (tech.METAL5, tech.VIA4),
         (tech.METAL4, tech.VIA3), (tech.METAL3, tech.VIA2), (tech.METAL2, tech.VIA1), (tech.METAL1, None)]


def _labelled_metal1(layout, top, net):
    """The Metal1 that a label of net reaches, on its own metal or down through the vias of the
    stack under it. A label placed higher follows only shapes below, so a via stack that is cut
    at any level leaves nothing."""
    reached = kdb.Region()
    for metal, via in STACK:
        shapes = _region(layout, top, metal).merged()
        if not reached.is_empty():
            reached = shapes.interacting(reached)
        index = layout.find_layer(*tech.TEXT_OF[metal])
        if index is not None:
            texts = top.begin_shapes_rec(index)
            while not texts.at_end():
                shape = texts.shape()
                if shape.is_text() and shape.text_string == net:
                    point = texts.trans() * kdb.Point(shape.text.x, shape.text.y)
                    reached += shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
                texts.next()
        if via is not None:
            reached = _region(layout, top, via).interacting(reached)
    return reached


def check(path, net="VSS", cell=None):
    """The p+ substrate ring is one closed loop around every gate, tied through contacts to
    the Metal1 that carries the label net, or that the label reaches through stacked vias."""
    layout, top = load(path, cell)
    activ = _region(layout, top, tech.ACTIV)
    pplus = (activ & _region(layout, top, tech.PSD)).merged()
    gates = activ & _region(layout, top, tech.GATPOLY)
    result = Result(devices=gates.count())

    closed = [polygon for polygon in pplus.each() if polygon.holes() > 0]
    result.rings = len(closed)
    if not closed:
        result.faults.append("no closed p+ ring: the substrate diffusion has no loop")
        return result

    if gates.is_empty():
        if len(closed) != 1:
            result.faults.append(f"{len(closed)} closed p+ rings, expected one")
            return result
        ring = closed[0]
    else:
        around = [polygon for polygon in closed
                  if (gates - kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))).is_empty()
                  and (gates & kdb.Region(polygon)).is_empty()]
        if not around:
            result.faults.append(f"no closed p+ ring encloses all {gates.count()} gates")
            return result
        ring = around[0]

    # TIE TO THE NET
    labelled = _labelled_metal1(layout, top, net)
    if labelled.is_empty():
        result.faults.append(f"no {net} label on a metal that reaches Metal1")
        return result
    contacts = _region(layout, top, tech.CONT) & kdb.Region(ring)
    if contacts.is_empty():
        result.faults.append("the ring holds no contact")
    elif contacts.interacting(labelled).is_empty():
        result.faults.append(f"no contact ties the ring to the Metal1 labelled {net}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.checks.ring",
                                     description="The substrate guard ring is closed, encloses the devices and is tied to its net.")
    parser.add_argument("gds")
    parser.add_argument("--net", default="VSS")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.net, args.cell)
    except RingError as error:
        print(f"ring: ERROR {error}")
        return 2
    for fault in result.faults:
        print(f"ring: {fault}")
    print(f"ring: {'PASS' if result.passed else 'FAIL'} {result.rings} closed ring(s), {result.devices} gate(s)")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
