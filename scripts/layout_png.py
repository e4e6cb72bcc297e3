# ------------------------------------------------------------------------------
# layout_png.py: picture of the drawn core, KLayout's renderer
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds OUT.png
# Draws every level of the hierarchy with the kit's layer colours.

import os
import sys

import klayout.db as db
import klayout.lay as lay

# ---- settings ----
WIDTH = 1400
HEIGHT = 560
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing")
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"layout_png: {LAYER_PROPERTIES} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    # a margin of 2% round the cell
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    view.save_image(png, WIDTH, HEIGHT)
    size = os.path.getsize(png)
    if size > 400_000:
        sys.exit(f"layout_png: {png} is {size} bytes, over 400 kB")
    print(f"layout_png: wrote {png}, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
