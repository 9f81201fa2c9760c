#!/usr/bin/env python3
"""Generates the layout pictures of doc/ (PNG) from built GDS files.

    python doc/picture.py build/gds/centroid_array.gds doc/centroid_array.png
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def picture(gds, png, width=1600, height=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    colours = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if colours.is_file():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="PNG picture of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"no GDS at {args.gds}: run make gds first")
    picture(args.gds, args.png)


if __name__ == "__main__":
    main()
