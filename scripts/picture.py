#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def picture(gds, png, width=1600, height=1200, hide=()):
    """A PNG of the whole top cell of gds, drawn with the kit's layer colours."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer in hide:
            layer.visible = False
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draws a GDS cell as a PNG for a look at its layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, nargs=2, default=(1600, 1200))
    parser.add_argument("--hide", type=int, nargs="*", default=(), help="GDS layers left out")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"picture.py: {args.gds}: no such file")
    picture(args.gds, args.png, *args.size, hide=set(args.hide))
    return 0


if __name__ == "__main__":
    sys.exit(main())
