#!/usr/bin/env python3
"""Renders a GDS top cell to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--layers", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        sys.exit(f"layout_png: no layout at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    if args.layers.is_file():
        view.load_layer_props(str(args.layers))
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
