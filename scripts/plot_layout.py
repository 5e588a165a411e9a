"""Picture of a drawn cell, with the kit's own layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HEIGHT = 720


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    source, target = sys.argv[1:]
    if not LAYER_FILE.is_file():
        sys.exit(f"missing layer properties {LAYER_FILE}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(str(LAYER_FILE))
    view.max_hier()
    view.zoom_fit()

    # image width follows the cell's aspect, with room for the scale bar
    box = view.active_cellview().cell.dbbox()
    width = int(HEIGHT * box.width() / box.height() * 1.15) + 60
    view.save_image(target, width, HEIGHT)
    if not Path(target).is_file():
        sys.exit(f"no picture written to {target}")


if __name__ == "__main__":
    main()
