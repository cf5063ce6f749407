#!/usr/bin/env python3
# Picture of a drawn block

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000


def plot(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: {gds}: no such file")
    table = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(table)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Keep the block's aspect with a small margin
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(WIDTH_PX * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image_with_options(png, WIDTH_PX, height, 0, 0, 0, box, False)
    print(f"plot_layout: wrote {png} ({os.path.getsize(png)} bytes)")


def main():
    arguments = sys.argv[1:]
    if not arguments or len(arguments) % 2:
        raise SystemExit("usage: plot_layout.py GDS PNG [GDS PNG ...]")
    for gds, png in zip(arguments[::2], arguments[1::2]):
        plot(gds, png)


if __name__ == "__main__":
    main()
