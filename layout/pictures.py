# ------------------------------------------------------------------------------
# pictures.py  layout pictures for the datasheet
# ------------------------------------------------------------------------------
"""Renders build/layout/CELL.gds to doc/layout/CELL.png with the PDK's layer
colours. The pictures in doc/layout/ were made by this script."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
WIDTH = 800


def picture(cell):
    source = os.path.join("build", "layout", cell + ".gds")
    target = os.path.join("doc", "layout", cell + ".png")
    if not os.path.isfile(source):
        sys.exit("pictures: %s is missing, run make layout first" % source)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio, WIDTH pixels across.
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(target, WIDTH, min(height, 2000))
    print("pictures: wrote %s" % target)


def main(cells):
    if not cells:
        sys.exit("pictures: name at least one cell")
    os.makedirs(os.path.join("doc", "layout"), exist_ok=True)
    for cell in cells:
        picture(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
