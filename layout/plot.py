"""Render a drawn block to a small PNG for the documents."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# what a reader needs to see: devices, wells, the three metals and the Metal4 across a core
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (10, 25), (30, 25)}


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/grovix_core.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/grovix_core_layout.png")
    if not gds.is_file():
        sys.exit(f"plot: {gds} is missing, run make layout first")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = 900
    width = int(height * box.width() / box.height()) + 1
    view.save_image(str(png), width, height)
    print(f"plot: wrote {png} from {gds}")


if __name__ == "__main__":
    main()
