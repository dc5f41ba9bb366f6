#!/usr/bin/env python3
# Layout pictures of the drawn blocks
# Generates doc/images/BLOCK_layout.png, which is committed, from build/gds/BLOCK.gds
# (make picture).

import math
import os
import sys

import klayout.lay as lay

PIXELS = 600000


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))

    # Hide the marker layers, which only clutter the picture
    for properties in view.each_layer():
        if properties.source_layer in (51, 52, 63, 128):
            properties.visible = False
    view.max_hier()
    view.zoom_fit()

    # Keep the block's own proportions in a fixed number of pixels
    outline = view.cellview(0).cell.dbbox()
    aspect = outline.width() / max(outline.height(), 1e-3)
    width = int(math.sqrt(PIXELS * aspect))
    height = int(width / aspect)
    view.save_image(png, width, height)
    print(f"picture: wrote {png} ({width} x {height}) from {gds}")


if __name__ == "__main__":
    main()
