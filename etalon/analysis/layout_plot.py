import argparse
import os
import shlex
import struct
import sys
import zlib
from pathlib import Path

import klayout
import klayout.db as kdb
import klayout.lay as lay

KIT_LAYERS = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SIDE = 1200                     # longer side of the image by default, pixels
SHORTEST = 300
MARGIN = 16                     # pixels round the cell
RULER = 40                      # pixels below the cell, where KLayout draws its scale bar
OVERSAMPLING = 2


class PlotError(Exception):
    """The layout or the layer properties cannot be read, so nothing is drawn."""


def kit_layers(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise PlotError("PDK_ROOT is not set, so the kit's layer properties cannot be found (or give --layers)")
    return Path(root) / KIT_LAYERS


def frame(box, width=None, height=None):
    """Image size in pixels; a side not given follows the cell's aspect ratio."""
    aspect = box.width() / box.height() if box.height() > 0 else 1.0
    across, up = 2 * MARGIN, MARGIN + RULER
    if width is None and height is None:
        if aspect >= 1:
            width = SIDE
        else:
            height = SIDE
    if height is None:
        height = max(SHORTEST, round((width - across) / aspect) + up)
    elif width is None:
        width = max(SHORTEST, round((height - up) * aspect) + across)
    return width, height


def target(box, width, height):
    """The layout window that puts the cell inside the margins, clear of the scale bar."""
    scale = max(box.width() / max(1, width - 2 * MARGIN), box.height() / max(1, height - MARGIN - RULER))
    centre = box.center()
    left = centre.x - width / 2 * scale
    bottom = centre.y - (RULER + height - MARGIN) / 2 * scale
    return kdb.DBox(left, bottom, left + width * scale, bottom + height * scale)


def open_view(gds, layers):
    gds, layers = Path(gds), Path(layers)
    if not gds.is_file():
        raise PlotError(f"{gds}: no such layout")
    if not layers.is_file():
        raise PlotError(f"{layers}: no such layer properties file")

    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PlotError(f"{gds}: not a readable layout ({error})") from None
    tops = list(view.cellview(0).layout().top_cells())
    if len(tops) != 1:
        raise PlotError(f"{gds}: {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise PlotError(f"{gds}: top cell {tops[0].name} holds no shapes")
    try:
        view.load_layer_props(str(layers))
    except RuntimeError as error:
        raise PlotError(f"{layers}: not readable layer properties ({error})") from None

    # KLayout's own grid dots only clutter a still picture; its scale bar stays
    view.set_config("background-color", "#ffffff")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.max_hier()
    return view, tops[0]


def text_chunk(keyword, text):
    data = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", "replace")
    body = b"tEXt" + data
    return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))


def plot(gds, png, layers=None, width=None, height=None, note=""):
    """Draw the cell with the kit's layer properties, every hierarchy level, zoomed to fit.
    Returns the top cell name and the image size."""
    layers = kit_layers() if layers is None else layers
    view, top = open_view(gds, layers)
    box = top.dbbox()
    width, height = frame(box, width, height)
    pixels = view.get_pixels_with_options(width, height, 0, OVERSAMPLING, 0, target(box, width, height))
    data = pixels.to_png_data()

    # tEXt goes right behind IHDR: 8 bytes of signature, then 25 of the IHDR chunk
    head = 8 + 25
    chunks = text_chunk("Software", f"KLayout {klayout.__version__}")
    if note:
        chunks += text_chunk("Description", note)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    png.write_bytes(data[:head] + chunks + data[head:])
    return top.name, (width, height)


def positive(text):
    value = int(text)
    if value <= 0 or value > 4 * SIDE:
        raise argparse.ArgumentTypeError(f"{text}: pixels must lie in 1..{4 * SIDE}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etalon.analysis.layout_plot",
                                     description="Draw a layout as a PNG with KLayout and the kit's layer properties.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=positive, help=f"pixels (default: {SIDE} on the longer side)")
    parser.add_argument("--height", type=positive)
    parser.add_argument("--layers", help="layer properties (default: $PDK_ROOT/" + str(KIT_LAYERS) + ")")
    args = parser.parse_args(argv)

    command = ["python", "-m", "etalon.analysis.layout_plot", args.gds, args.png]
    for option in ("width", "height", "layers"):
        if getattr(args, option) is not None:
            command += [f"--{option}", str(getattr(args, option))]
    command = shlex.join(command)
    try:
        layers = kit_layers() if args.layers is None else args.layers
        top, (width, height) = plot(args.gds, args.png, layers, args.width, args.height,
                                    note=f"{command} (KLayout {klayout.__version__}, layers {layers})")
    except PlotError as error:
        print(f"layout_plot: ERROR {error}", file=sys.stderr)
        return 2

    size = Path(args.png).stat().st_size / 1000
    print(f"layout_plot: {args.png}, cell {top} of {args.gds}, {width}x{height} px, {size:.0f} kB, "
          f"KLayout {klayout.__version__}, layers {layers}: {command}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
