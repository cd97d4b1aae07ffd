import argparse
import sys
from dataclasses import dataclass

import gdstk
import numpy as np
from scipy.optimize import linear_sum_assignment

from etalon import netlist, tech
from etalon.checks.gdsnets import PRECISION, GdsError, read_top

TOLERANCE = 0.0025               # um, half a grid step
PROBE = 0.001                    # um, depth of the strip tested for poly beyond each side of a body
EPS = 1e-6


class NetlistError(Exception):
    """The netlist cannot be read, or holds an rppd whose size cannot be compared."""


@dataclass(frozen=True)
class Body:
    w: float
    l: float
    box: tuple


@dataclass(frozen=True)
class Instance:
    name: str
    w: float
    l: float


@dataclass(frozen=True)
class Pair:
    body: Body
    instance: Instance

    @property
    def error(self):
        return max(abs(self.body.w - self.instance.w), abs(self.body.l - self.instance.l))


@dataclass
class Result:
    drawn: int
    wanted: int
    pairs: list
    tolerance: float

    @property
    def worst(self):
        return max(self.pairs, key=lambda pair: pair.error) if self.pairs else None

    @property
    def passed(self):
        return self.drawn == self.wanted and all(pair.error <= self.tolerance + EPS for pair in self.pairs)


class Mismatch(Exception):
    def __init__(self, result):
        self.result = result
        worst = result.worst
        if result.drawn != result.wanted:
            text = f"{result.drawn} rppd bodies drawn for {result.wanted} in the netlist"
        else:
            text = f"{worst.instance.name} is {worst.error * 1000:.2f} nm off, over {result.tolerance * 1000:.1f} nm"
        super().__init__(text)


# LAYOUT

def _polygons(top, layer):
    return [p for p in top.polygons if (p.layer, p.datatype) == layer]


def _area(polygons):
    return sum(p.area() for p in polygons)


def _covered(strip, poly):
    return _area(gdstk.boolean(strip, poly, "and", precision=PRECISION)) >= strip.area() * (1 - 1e-3)


def bodies(top):
    """Every rppd body of a flattened cell: GatPoly under SalBlock and pSD, with W and L read off the drawing.

    Current is taken to flow towards the two opposite sides where the poly goes on past the body.
    """
    poly = _polygons(top, tech.GATPOLY)
    block = _polygons(top, tech.SALBLOCK)
    implant = _polygons(top, tech.PSD)
    if not (poly and block and implant):
        return []
    poly = gdstk.boolean(poly, [], "or", precision=PRECISION)
    blocked = gdstk.boolean(poly, block, "and", precision=PRECISION)
    found = []
    for shape in gdstk.boolean(blocked, implant, "and", precision=PRECISION):
        (x0, y0), (x1, y1) = shape.bounding_box()
        box = (round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6))
        if abs(shape.area() - (x1 - x0) * (y1 - y0)) > EPS or len(shape.points) != 4:
            raise GdsError(f"rppd body at {box} is not a rectangle, so its W and L cannot be read")
        sides = {
            "bottom": gdstk.rectangle((x0, y0 - PROBE), (x1, y0)),
            "top": gdstk.rectangle((x0, y1), (x1, y1 + PROBE)),
            "left": gdstk.rectangle((x0 - PROBE, y0), (x0, y1)),
            "right": gdstk.rectangle((x1, y0), (x1 + PROBE, y1)),
        }
        ends = {side for side, strip in sides.items() if _covered(strip, poly)}
        if ends == {"bottom", "top"}:
            w, l = x1 - x0, y1 - y0
        elif ends == {"left", "right"}:
            w, l = y1 - y0, x1 - x0
        else:
            where = ", ".join(sorted(ends)) or "no side"
            raise GdsError(f"rppd body at {box} has poly going on at {where}, not at two opposite ends")
        found.append(Body(round(w, 6), round(l, 6), box))
    return found


# NETLIST

def instances(path, cell):
    """The rppd instances of a subcircuit, through the subcircuits of the same file that it holds."""
    try:
        subckts = netlist.read(path)
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except (OSError, ValueError, IndexError) as error:
        raise NetlistError(f"{path}: not a readable netlist ({error})") from None
    if cell not in subckts:
        raise NetlistError(f"{path}: no subcircuit {cell}")

    found = []

    def walk(subckt, prefix, seen):
        for element in subckt.elements:
            name = prefix + element.name
            if element.model.lower() == tech.RPPD:
                found.append(_instance(path, name, element))
            elif element.model in subckts:
                if element.model in seen:
                    raise NetlistError(f"{path}: {element.model} holds itself")
                walk(subckts[element.model], name + ".", seen | {element.model})

    walk(subckts[cell], "", {cell})
    return found


def _instance(path, name, element):
    params = {key.lower(): value for key, value in element.params.items()}
    if "m" in params:
        raise NetlistError(f"{path}: {name} carries m={params['m']}; repeat the instance")
    if params.get("b", "0") not in ("0", "0.0"):
        raise NetlistError(f"{path}: {name} is bent (b={params['b']}), so its drawn body has no single W and L")
    try:
        w = netlist.spice_number(params["w"]) * 1e6
        l = netlist.spice_number(params["l"]) * 1e6
    except KeyError as missing:
        raise NetlistError(f"{path}: {name} has no {missing.args[0]}") from None
    except ValueError as error:
        raise NetlistError(f"{path}: {name}: {error}") from None
    return Instance(name, round(w, 6), round(l, 6))


# COMPARISON

def compare(drawn, wanted, tolerance=TOLERANCE):
    """Pair drawn bodies with netlist instances so that the summed size errors are least."""
    pairs = []
    if drawn and wanted:
        cost = np.array([[Pair(body, instance).error for instance in wanted] for body in drawn])
        rows, columns = linear_sum_assignment(cost)
        pairs = [Pair(drawn[row], wanted[column]) for row, column in zip(rows, columns)]
    return Result(len(drawn), len(wanted), pairs, tolerance)


def check(gds, spice, cell=None, tolerance=TOLERANCE):
    """Compare the bodies of a GDS with the rppd instances of its netlist; raise Mismatch on any difference."""
    top = read_top(gds, cell)
    wanted = instances(spice, cell or top.name)
    if not wanted:
        raise NetlistError(f"{spice}: {cell or top.name} holds no rppd")
    result = compare(bodies(top), wanted, tolerance)
    if not result.passed:
        raise Mismatch(result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.checks.rbody",
                                     description="W and L of every rppd body in a GDS against its netlist.")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.netlist, args.cell)
        verdict = "PASS"
    except (GdsError, NetlistError) as error:
        print(f"rbody: ERROR {error}")
        return 2
    except Mismatch as mismatch:
        result = mismatch.result
        verdict = "FAIL"
        print(f"rbody: {mismatch}")

    print(f"{result.drawn} rppd bodies drawn, {result.wanted} in the netlist, tolerance {result.tolerance * 1000:.1f} nm")
    for pair in sorted(result.pairs, key=lambda pair: pair.instance.name):
        body, instance = pair.body, pair.instance
        print(f"{instance.name:12s} drawn w {body.w:.4f} l {body.l:.4f}, netlist w {instance.w:.4f} l {instance.l:.4f} um, "
              f"off {pair.error * 1000:.2f} nm")
    worst = result.worst
    if worst is None:
        print(f"rbody: {verdict} nothing to pair")
    else:
        print(f"rbody: {verdict} worst {worst.instance.name} {worst.error * 1000:.2f} nm")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
