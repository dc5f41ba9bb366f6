#!/usr/bin/env python3
# Layout picture of the receiver core
# Generates doc/images/rx_core_layout.png, which is committed, from build/gds/rx_core.gds
# (make picture).

import os
import sys

import klayout.db as db
import klayout.lay as lay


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
    view.save_image(png, 1400, 560)
    print(f"picture: wrote {png} from {gds}")


if __name__ == "__main__":
    main()
