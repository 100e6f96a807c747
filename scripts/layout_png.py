#!/usr/bin/env python3
"""Render a GDS cell to a small PNG with the kit's layer colours (needs the klayout module)."""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args()

    # load the kit's layer properties
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    layers = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(args.gds) or not os.path.exists(layers):
        sys.exit(f"layout_png: missing {args.gds if not os.path.exists(args.gds) else layers}")

    # draw every level of the hierarchy, fitted to the image
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    print(f"layout_png: {args.gds} -> {args.png}")
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
