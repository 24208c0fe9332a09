# ----------------------------------------------------------------------------
# layout_png.py   picture of the routed control logic
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH      = 900
HEIGHT     = 900
METAL      = re.compile(r"\b(M[1-7]) drawing$")
COLOURS    = {"M1": 0x4060ff, "M2": 0xff4040, "M3": 0x40c040, "M4": 0xe0c020,
              "M5": 0xd040d0, "M6": 0x40d0d0, "M7": 0xff9020}


def main(gds, png):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms/asap7/KLayout"
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(platform / "asap7.lyp"))
    view.max_hier()

    # the routing metals only, since the cells' own layers hide them
    for layer in view.each_layer():
        metal = METAL.search(layer.name)
        layer.visible = bool(metal)
        if metal:
            layer.fill_color = layer.frame_color = COLOURS[metal[1]]
            layer.dither_pattern = 0

    view.zoom_fit()
    view.save_image_with_options(str(png), WIDTH, HEIGHT, 0, 0, 0, view.box(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py FINAL.gds OUT.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
