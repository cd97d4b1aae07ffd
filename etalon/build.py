import argparse
import sys
from functools import partial
from pathlib import Path

from etalon.blocks import doubler, rom, tile
from etalon.primitives import capbank, guard_ring, mim, mirror, quad, resistor

GENERATORS = {
    "quad": quad.build,
    "guard_ring": guard_ring.build,
    "rbias": resistor.build,
    "mim": partial(mim.build, "unit"),
    "mim_couple": partial(mim.build, "couple"),
    "mirror": mirror.build,
    "mim_tank": partial(mim.build, "tank"),
    "capbank": capbank.build,
    "bias": doubler.build_bias,
    "doubler": doubler.build,
    **{name: partial(rom.build, name) for name in rom.CELLS},
    "tile": tile.build,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.build",
                                     description="Write build/gds/CELL.gds and the SPICE and CDL netlists of every cell.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--gds", default="build/gds", help="folder for the layouts")
    parser.add_argument("--netlists", default="netlist", help="folder for the netlists (default: the committed views)")
    args = parser.parse_args(argv)

    names = args.cells or list(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        parser.error(f"unknown cell: {', '.join(unknown)}")
    for name in names:
        try:
            cell = GENERATORS[name]()
        except ValueError as error:
            print(f"etalon.build: {name}: {error}", file=sys.stderr)
            return 1
        if cell.drawn:
            cell.write_gds(Path(args.gds) / f"{name}.gds")
        cell.write_spice(Path(args.netlists) / f"{name}.spice")
        cell.write_cdl(Path(args.netlists) / f"{name}.cdl")
        views = f"{args.gds}/{name}.gds, " if cell.drawn else "netlist only, "
        print(f"{name}: {views}{args.netlists}/{name}.spice and .cdl")
    if any(name in rom.CELLS for name in names):
        words = Path(args.netlists) / "rom.words"
        words.write_text(rom.words_text(rom.load()))
        print(f"rom words: {words}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
