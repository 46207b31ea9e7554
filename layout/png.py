"""Generates doc/CELL_layout.png from build/layout/CELL.gds, for the preamplifier and the core.

Run with $PYTHON_EXE layout/png.py CELL after make layout.
"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
# picture sizes in pixels, each near its cell's aspect ratio
SIZES = {"preamp": (560, 1500), "core": (560, 1100)}
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# implants, wells and markers hide the devices at this size
HIDDEN = {(64, 20), (64, 16), (64, 5), (65, 44), (93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (236, 0), (122, 16)}


def main(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"error: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), *SIZES[cell])
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in SIZES:
        sys.exit("usage: layout/png.py " + "|".join(SIZES))
    main(sys.argv[1])
