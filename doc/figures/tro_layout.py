#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tro_layout.py  PNG of the TRO layout from the built GDS
# ------------------------------------------------------------------------------
# $PYTHON_EXE doc/figures/tro_layout.py GDS PNG [WIDTH]
#
# Draws the top cell of GDS, all levels of hierarchy, with the kit's KLayout
# layer properties, into a PNG WIDTH pixels wide (2400 by default), and prints
# the cell's width, height and area in um. PDK_ROOT must name the folder that
# holds ihp-sg13g2. A missing GDS, layer file or top cell is an error.
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: tro_layout.py GDS PNG [WIDTH]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 2400
    root = os.environ.get("PDK_ROOT", "")
    lyp = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"tro_layout.py: no file {path}")

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"tro_layout.py: {gds} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    print(f"{top.name}: {box.width():.3f} x {box.height():.3f} um, "
          f"{box.width() * box.height():.1f} um2")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = max(1, int(width * (box.height() + 2.0) / (box.width() + 2.0)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
