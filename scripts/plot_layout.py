"""Renders a GDS to PNG with the kit's layer colours.

Usage: $PYTHON_EXE scripts/plot_layout.py GDS PNG
"""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 700)


if __name__ == "__main__":
    main(*sys.argv[1:3])
