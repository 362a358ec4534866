# ============================================================================
# picture.py    PNG of a layout's top cell in kit colours
# ============================================================================

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from overtrim import checks
from overtrim.layout import kit

WIDTH   = 800
MARGIN  = 0.02
TALLEST = 2.0


class PictureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Layout and outline
# ---------------------------------------------------------------------------
def read(gds):
    """The layout of a GDS and its single top cell."""
    return checks.read_top(gds, PictureError)


def outline(gds):
    """Name, corners, width, height and area of the top cell's bounding box, in um."""
    _, top = read(gds)
    box = top.dbbox()
    return {"cell": top.name, "left": box.left, "bottom": box.bottom, "right": box.right,
            "top": box.top, "width": box.width(), "height": box.height(), "area": box.area()}


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------
def layer_properties(given=None):
    """The layer properties file given, or the kit's."""
    if not given:
        try:
            return kit.layer_table()
        except kit.KitError as error:
            raise PictureError(str(error)) from None
    if not Path(given).is_file():
        raise PictureError(f"no layer properties file at {given}")
    return Path(given)


def frame(box, width):
    """The drawn box with a margin, and the image height that keeps its aspect."""
    box = box.enlarged(MARGIN * max(box.width(), box.height()))

    # A very tall cell is widened so that the image stays at most TALLEST times as high as wide.
    if box.height() > TALLEST * box.width():
        box = box.enlarged((box.height() / TALLEST - box.width()) / 2, 0)
    return box, max(1, round(width * box.height() / box.width()))


def render(gds, png, width=WIDTH, layers=None):
    """Write the top cell, every level drawn, as a PNG; return its outline and size in pixels."""
    if width < 100:
        raise PictureError(f"width {width} px is too small for a picture")
    found = outline(gds)
    properties = layer_properties(layers)
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "false")):
        view.set_config(key, value)
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties), index, True)
    cellview = view.cellview(index)
    cellview.cell = cellview.layout().top_cells()[0]
    view.max_hier()

    box, height = frame(cellview.cell.dbbox(), width)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    if not Path(png).is_file():
        raise PictureError(f"{png}: KLayout wrote no image")
    return dict(found, pixels=(width, height), bytes=Path(png).stat().st_size)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a layout's top cell in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    parser.add_argument("--layers", help="layer properties file (default: the kit's sg13g2.lyp)")
    args = parser.parse_args(argv)
    try:
        found = render(args.gds, args.png, args.width, args.layers)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {found['pixels'][0]} x {found['pixels'][1]} px, {found['bytes'] // 1024} kB, "
          f"{found['cell']} {found['width']:.2f} x {found['height']:.2f} um, {found['area']:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
