#!/usr/bin/env python3
"""Picture of a drawn block from its GDS, in the kit's layer colours."""
import os
import sys

import klayout.lay as lay


def main(gds, out, width=900):
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: {gds} does not exist")

    # Load the cell with the kit's layer table
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Write a picture of the whole cell at its own aspect
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(out, width, height)
    print(f"plot_layout: wrote {out} ({width} x {height} pixels, {os.path.getsize(out)} bytes)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
