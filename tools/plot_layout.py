"""A small PNG of a drawn layout, rendered by KLayout's LayoutView with the kit's layer colours.

Usage: python3 tools/plot_layout.py GDS PNG [--cell NAME] [--width PIXELS] [--box x0,y0,x1,y1]

The committed docs/int1_layout.png is made by
    python3 tools/plot_layout.py build/layout/int1.gds docs/int1_layout.png
after `python3 layout/int1.py` has written the GDS.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, cell=None, width=900, box=None):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no layout {gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"plot_layout: no layer properties {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"plot_layout: no cell {cell} in {gds}")
    view.cellview(0).cell = top
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    area = db.DBox(*box) if box else top.dbbox()
    height = max(1, int(width * area.height() / area.width()))
    view.zoom_box(area)
    view.save_image_with_options(png, width, height, 0, 0, 0, area, False)
    return width, height


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--box", help="x0,y0,x1,y1 in um")
    args = parser.parse_args(argv)
    box = [float(v) for v in args.box.split(",")] if args.box else None
    w, h = render(args.gds, args.png, args.cell, args.width, box)
    print(f"{args.png}: {w} x {h} px, {os.path.getsize(args.png) / 1024:.0f} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
