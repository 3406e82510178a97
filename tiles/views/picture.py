import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from tiles import tech as technology
from tiles.checks.layout import CheckError, read

WIDTH = 800         # px
NARROWEST = 16      # px
TALLEST = 3         # height over width, taller blocks are shrunk to fit
MARGIN = 0.02       # of the longer side, on every side
BACKGROUND = "#ffffff"

# LAYER STYLES
# Drawn in this order, later layers on top. A layer the kit does not have is
# skipped, and a layer that shares its GDS pair with one already drawn (diff and
# tap on ihp-sg13g2) is drawn once, in the first style. Solid fills get a darker
# frame, hatched ones a frame in their own colour.
SOLID = 0           # KLayout's dither pattern numbers
LEFT_HATCH = 5
RIGHT_HATCH = 9

STYLES = {
    "nwell": (0xe4e4e4, SOLID),             # light grey
    "diff": (0x9fdf9f, SOLID),              # light green
    "tap": (0xe6e68a, SOLID),               # pale yellow
    "poly": (0xff9090, SOLID),              # light red
    "mim": (0xdcc0a0, SOLID),               # tan
    "metal1": (0x4080ff, LEFT_HATCH),       # blue
    "metal2": (0xa050e0, RIGHT_HATCH),      # purple
    "metal3": (0xf09020, LEFT_HATCH),       # orange
    "metal4": (0x10b0b0, RIGHT_HATCH),      # teal
    "metal5": (0xe040a0, LEFT_HATCH),       # magenta
    "topmetal1": (0x707070, RIGHT_HATCH),   # dark grey
}


class PictureError(Exception):
    pass


def darker(colour):
    return sum(((colour >> shift & 0xff) * 3 // 5) << shift for shift in (0, 8, 16))


def drawn_layers(tech):
    """(name, GDS pair, colour, pattern) in drawing order."""
    layers, pairs = [], set()
    for name, (colour, pattern) in STYLES.items():
        if name == "tap":
            name = tech.TAP_LAYER
        pair = tech.LAYERS.get(name)
        if pair is None or pair in pairs:
            continue
        pairs.add(pair)
        layers.append((name, pair, colour, pattern))
    return layers


def extent(layout, layers):
    """Bounding box in um of the drawn layers, None when they are all empty."""
    top = layout.top_cell()
    box = kdb.DBox()
    for _, pair, _, _ in layers:
        index = layout.find_layer(kdb.LayerInfo(*pair))
        if index is not None:
            box += top.dbbox_per_layer(index)
    return None if box.empty() else box


def frame(box, width):
    """The target box around the drawing and the image height for it."""
    grow = MARGIN * max(box.width(), box.height())
    box = box.enlarged(grow, grow)
    height = max(1, round(width * box.height() / box.width()))
    if height > TALLEST * width:
        height = TALLEST * width
        spread = (box.height() / TALLEST - box.width()) / 2
        box = box.enlarged(spread, 0)
    else:
        spread = (box.width() * height / width - box.height()) / 2
        box = box.enlarged(0, spread)
    return box, height


# PNG TEXT
# The image carries its origin in tEXt chunks after the header. Only the GDS file
# name goes in, never its directory or a time, so the same GDS gives the same bytes.

def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def with_text(png, texts):
    header_end = 8 + 12 + struct.unpack(">I", png[8:12])[0]
    extra = b"".join(chunk(b"tEXt", key.encode("latin-1") + b"\0" + value.encode("latin-1", "replace"))
                     for key, value in texts)
    return png[:header_end] + extra + png[header_end:]


# DRAWING

def render(layout, layers, box, width, height):
    view = klay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, "", False, False)
    view.clear_layers()

    # A transparent layer is combined bitwise with what lies below it, not
    # blended. On a white background that darkens every overlap, which is why
    # the solid fills are pale and the metals are hatched.
    for name, (number, datatype), colour, pattern in layers:
        properties = klay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = darker(colour) if pattern == SOLID else colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, box)
    return pixels.to_png_data()


def draw(gds_path, png_path, kit, width=WIDTH):
    """Writes a PNG of the GDS's top cell, width px wide; returns the height."""
    tech = technology.load(kit)
    if width < NARROWEST:
        raise PictureError(f"width {width} px is under {NARROWEST} px")
    layout = read(gds_path)
    layers = drawn_layers(tech)
    box = extent(layout, layers)
    if box is None:
        names = ", ".join(name for name, _, _, _ in layers)
        raise PictureError(f"{gds_path}: no shape on any layer drawn for {kit} ({names})")
    box, height = frame(box, width)

    png = render(layout, layers, box, width, height)
    png = with_text(png, [
        ("Software", "tiles.views.picture"),
        ("Comment", f"generated from {Path(gds_path).name} ({kit}) by python -m tiles.views.picture"),
    ])

    # write beside the target and rename, so a failure leaves no partial picture
    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    scratch = png_path.with_name(png_path.name + ".part")
    scratch.write_bytes(png)
    os.replace(scratch, png_path)
    return height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a PNG picture of a block's layout")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--kit", required=True, help="sky130 or ihp-sg13g2")
    parser.add_argument("--out", required=True, type=Path, help="PNG file")
    parser.add_argument("--width", default=WIDTH, type=int, help=f"px (default {WIDTH})")
    args = parser.parse_args(argv)
    try:
        height = draw(args.gds, args.out, args.kit, args.width)
    except (technology.KitError, CheckError, PictureError, OSError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} ({args.width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
