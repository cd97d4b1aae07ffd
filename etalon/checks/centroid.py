import argparse
import math
import sys
from dataclasses import dataclass

from etalon import tech
from etalon.checks.gdsnets import GdsError, Nets, read_top


@dataclass
class Centroid:
    net: str
    x: float
    y: float
    offset: float        # um from the array centre


@dataclass
class Result:
    centre: tuple
    centroids: dict
    worst: Centroid
    limit: float

    @property
    def passed(self):
        return self.worst.offset <= self.limit + 1e-9


def measure(fingers, nets, limit=tech.GRID):
    """Gate centroid of each device net against the centre of the whole gate array, dummies included."""
    if not fingers:
        raise GdsError("the layout holds no gate")
    x0 = min(f.box[0] for f in fingers)
    y0 = min(f.box[1] for f in fingers)
    x1 = max(f.box[2] for f in fingers)
    y1 = max(f.box[3] for f in fingers)
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)

    centroids = {}
    for net in nets:
        own = [f for f in fingers if f.net == net]
        if not own:
            raise GdsError(f"no gate of {net} in the layout")
        area = sum(f.area for f in own)
        cx = sum(f.x * f.area for f in own) / area
        cy = sum(f.y * f.area for f in own) / area
        centroids[net] = Centroid(net, cx, cy, math.hypot(cx - centre[0], cy - centre[1]))
    worst = max(centroids.values(), key=lambda c: c.offset)
    return Result(centre, centroids, worst, limit)


def check(path, nets, cell=None, limit=tech.GRID):
    nets_found = Nets(read_top(path, cell))
    if nets_found.shorts:
        raise GdsError(f"labels shorted together: {nets_found.shorts}")
    return measure(nets_found.fingers(), nets, limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.checks.centroid",
                                     description="Gate centroid of each device against the array centre.")
    parser.add_argument("gds")
    parser.add_argument("--nets", nargs="+", required=True, help="gate nets of the devices")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.nets, args.cell)
    except GdsError as error:
        print(f"centroid: ERROR {error}")
        return 2
    cx, cy = result.centre
    print(f"array centre ({cx:.4f}, {cy:.4f}) um, limit {result.limit * 1000:.1f} nm")
    for centroid in result.centroids.values():
        print(f"{centroid.net:6s} offset {centroid.offset * 1000:8.2f} nm")
    verdict = "PASS" if result.passed else "FAIL"
    print(f"centroid: {verdict} worst {result.worst.net} {result.worst.offset * 1000:.2f} nm")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
