"""Picture of the drawn core for the documents (make layout-png).

    $PYTHON_EXE scripts/layout_png.py build/layout/core.gds doc/img/core_layout.png

Generates doc/img/core_layout.png from the GDS that `make layout` writes.
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1600
HEIGHT = 520


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])
