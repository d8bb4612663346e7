#!/usr/bin/env python3
# Layout pictures for the documents

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")
WIDTH = 900


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.path.isfile(LAYERS):
        sys.exit("layout_png: no layer properties at %s" % LAYERS)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, WIDTH, height)
    print("layout_png: wrote %s (%d x %d)" % (png, WIDTH, height))


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        sys.exit("usage: layout_png.py GDS PNG [GDS PNG ...]")
    for gds, png in zip(argv[0::2], argv[1::2]):
        if not os.path.isfile(gds):
            sys.exit("layout_png: %s is missing, run make layout first" % gds)
        render(gds, png)


if __name__ == "__main__":
    main(sys.argv[1:])
