from dataclasses import dataclass
from pathlib import Path

import gdstk

from etalon import tech


class GdsError(Exception):
    """The layout cannot be read or traced, so no figure can be taken from it."""


# Conductors and the cuts between them, up to Metal4
LAYER = {"poly": tech.GATPOLY, "m1": tech.METAL1, "m2": tech.METAL2, "m3": tech.METAL3, "m4": tech.METAL4}
CUTS = (
    (tech.CONT, ("poly", "diff"), "m1"),
    (tech.VIA1, ("m1",), "m2"),
    (tech.VIA2, ("m2",), "m3"),
    (tech.VIA3, ("m3",), "m4"),
)
TEXTS = {tech.METAL1_TEXT: "m1", tech.METAL2_TEXT: "m2", tech.METAL3_TEXT: "m3", tech.METAL4_TEXT: "m4"}
EPS = 1e-6
GROW = 1e-4                      # um, well under the grid
PRECISION = 1e-5                 # gdstk's default of 1e-3 um would round GROW away


@dataclass(frozen=True)
class Finger:
    net: str
    x: float            # centre of the gate, um
    y: float
    w: float
    l: float
    area: float
    box: tuple


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


def _boxes_meet(a, b):
    return a[0] < b[2] - EPS and b[0] < a[2] - EPS and a[1] < b[3] - EPS and b[1] < a[3] - EPS


def _overlap(a, b):
    if not _boxes_meet(_box(a), _box(b)):
        return False
    return any(p.area() > EPS * EPS for p in gdstk.boolean(a, b, "and", precision=PRECISION))


def _touch(a, b):
    """Shapes of one layer that overlap or share an edge; gdstk's union leaves the latter apart."""
    box_a, box_b = _box(a), _box(b)
    if not (box_a[0] <= box_b[2] + EPS and box_b[0] <= box_a[2] + EPS
            and box_a[1] <= box_b[3] + EPS and box_b[1] <= box_a[3] + EPS):
        return False
    grown = gdstk.offset(a, GROW, precision=PRECISION)
    return any(p.area() > GROW * GROW for p in gdstk.boolean(grown, b, "and", precision=PRECISION))


def read_top(path, cell=None):
    """The named cell, or the single top cell, of a GDS file, flattened."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such layout")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:                     # gdstk raises several kinds on a bad stream
        raise GdsError(f"{path}: not a readable GDS file ({error})") from None
    if cell is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise GdsError(f"{path}: {len(tops)} top cells, expected one")
        top = tops[0]
    else:
        found = [c for c in library.cells if c.name == cell]
        if not found:
            raise GdsError(f"{path}: no cell {cell}")
        top = found[0]
    return top.copy(top.name, deep_copy=True).flatten()


class Nets:
    """Nets of a flattened layout, traced through poly, diffusion, Metal1 to Metal4 and their cuts."""

    def __init__(self, top):
        by_layer = {}
        for polygon in top.polygons:
            by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        activ = by_layer.get(tech.ACTIV, [])
        poly = by_layer.get(tech.GATPOLY, [])

        self.shapes = {key: list(by_layer.get(LAYER[key], [])) for key in LAYER}
        self.shapes["diff"] = gdstk.boolean(activ, poly, "not", precision=PRECISION) if activ else []
        self.gates = gdstk.boolean(activ, poly, "and", precision=PRECISION) if activ and poly else []

        self._parent = {}
        for key, shapes in self.shapes.items():
            for i, a in enumerate(shapes):
                for j in range(i + 1, len(shapes)):
                    if _touch(a, shapes[j]):
                        self._join((key, i), (key, j))
        for cut, lowers, upper in CUTS:
            for via in by_layer.get(cut, []):
                touched = [(key, index) for key in (*lowers, upper)
                           for index, shape in enumerate(self.shapes[key]) if _overlap(via, shape)]
                for node in touched[1:]:
                    self._join(touched[0], node)

        self.names = {}
        self.shorts = []
        for label in top.labels:
            key = TEXTS.get((label.layer, label.texttype))
            if key is None:
                continue
            node = self._at(key, label.origin)
            if node is None:
                raise GdsError(f"label {label.text} at {label.origin} lies on no {key} shape")
            root = self._find(node)
            named = self.names.setdefault(root, label.text)
            if named != label.text:
                self.shorts.append((named, label.text))

    def _find(self, node):
        while self._parent.get(node, node) != node:
            self._parent[node] = self._parent.get(self._parent[node], self._parent[node])
            node = self._parent[node]
        return node

    def _join(self, a, b):
        a, b = self._find(a), self._find(b)
        if a != b:
            self._parent[b] = a

    def _at(self, key, point):
        for index, shape in enumerate(self.shapes[key]):
            if gdstk.inside([point], shape)[0]:
                return (key, index)
        return None

    def net(self, key, index):
        return self.names.get(self._find((key, index)))

    def root(self, key, index):
        """One node that stands for the whole net of a shape, labelled or not."""
        return self._find((key, index))

    def fingers(self):
        """Every gate, with the net of its poly and its width and length read off the drawing."""
        found = []
        for gate in self.gates:
            box = _box(gate)
            owner = [index for index, shape in enumerate(self.shapes["poly"]) if _overlap(gate, shape)]
            if not owner:
                raise GdsError(f"gate at {box} lies on no poly shape")
            roots = {self._find(("poly", index)) for index in owner}
            if len(roots) != 1:
                raise GdsError(f"gate at {box} lies on poly of {len(roots)} nets")
            net = self.net("poly", owner[0])
            if net is None:
                raise GdsError(f"gate at {box} is on a poly net with no label")
            polys = [_box(self.shapes["poly"][index]) for index in owner]
            vertical = any(p[1] < box[1] - EPS or p[3] > box[3] + EPS for p in polys)
            width, height = box[2] - box[0], box[3] - box[1]
            w, l = (height, width) if vertical else (width, height)
            found.append(Finger(net, round((box[0] + box[2]) / 2, 6), round((box[1] + box[3]) / 2, 6),
                                round(w, 6), round(l, 6), gate.area(), box))
        return found
