#!/usr/bin/env python3

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LARGEST = 1000


def main():
    parser = argparse.ArgumentParser(description="Render a GDS into a PNG with the kit's layer colours.")
    parser.add_argument("gds", nargs="?", default="build/layout/ota1.gds")
    parser.add_argument("png", nargs="?", help="default: the GDS name with .png")
    parser.add_argument("--size", type=int, default=LARGEST, help=f"pixels along the longer side, at most {LARGEST}")
    parser.add_argument("--top", help="cell to draw when the file has several top cells")
    arguments = parser.parse_args()

    png = arguments.png or os.path.splitext(arguments.gds)[0] + ".png"
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("picture: PDK_ROOT is not set", file=sys.stderr)
        return 2
    properties = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(properties):
        print(f"picture: no layer properties at {properties}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    try:
        index = view.load_layout(arguments.gds, False)
    except Exception as error:
        print(f"picture: cannot read {arguments.gds}: {error}".strip(), file=sys.stderr)
        return 2
    view.load_layer_props(properties)

    layout = view.cellview(index).layout()
    if arguments.top:
        if not layout.has_cell(arguments.top):
            print(f"picture: {arguments.gds} has no cell {arguments.top}", file=sys.stderr)
            return 2
        view.cellview(index).cell = layout.cell(arguments.top)
    elif len(layout.top_cells()) != 1:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        print(f"picture: {arguments.gds} needs --top, its top cells are: {names}", file=sys.stderr)
        return 2

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # the longer side gets the given size
    box = view.cellview(index).cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        print(f"picture: {arguments.gds} has nothing to draw", file=sys.stderr)
        return 2
    largest = max(1, min(arguments.size, LARGEST))
    scale = largest / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.save_image(png, width, height)
    print(f"picture: wrote {png} ({width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
