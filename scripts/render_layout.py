#!/usr/bin/env python3
# =============================================================================
# render_layout.py - PNG of a built GDS with the kit's layer colours
# =============================================================================
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--layers", type=pathlib.Path, required=True, help="KLayout .lyp file")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=1200)
    args = parser.parse_args()

    for path in (args.gds, args.layers):
        if not path.is_file():
            sys.exit(f"render_layout: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    view.load_layer_props(str(args.layers))
    view.max_hier()

    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"render_layout: {args.gds} holds no top cell")
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, args.height)
    print(f"render_layout: wrote {args.png}")


if __name__ == "__main__":
    main()
