#!/usr/bin/env python3
"""Draws doc/layout.png from build/gds/krestel_bias.gds with the kit's KLayout layer colours."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(gds, png):
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                           "sky130A.lyp")
    if not os.path.exists(gds):
        sys.exit(f"error: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main(os.path.join(ROOT, "build", "gds", "krestel_bias.gds"), os.path.join(ROOT, "doc", "layout.png"))
