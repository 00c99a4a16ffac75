#!/usr/bin/env python3
"""A small PNG of a drawn cell for the docs, with the kit's layer colours.

    $PYTHON_EXE layout/png.py build/gds/CELL.gds doc/img/CELL_layout.png

Renders the whole cell (all levels) on a white ground at 900 x 500 pixels.
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds) or not os.path.isfile(LAYER_PROPERTIES):
        raise SystemExit(f"png: no {gds if not os.path.isfile(gds) else LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 500)


if __name__ == "__main__":
    main(sys.argv)
