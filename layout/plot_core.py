#!/usr/bin/env python3
# ==============================================================================
# plot_core.py  render the drawn core from its GDS
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1600

# Wells, diffusion, poly and metals 1 to 4 show the rows and the wiring
# without the implant and marker layers drowning them.
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py GDS PNG")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"plot_core.py: no GDS at {gds}")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, round(WIDTH * box.height() / box.width() * 1.1))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), WIDTH, height)
    if not png.is_file():
        sys.exit(f"plot_core.py: no image written to {png}")
    print(f"plot_core.py: wrote {png}")


if __name__ == "__main__":
    main()
